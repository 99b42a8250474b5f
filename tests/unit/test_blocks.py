# ------------------------------------------------------------------------------
# test_blocks.py  Order of the model bench's block runs
# ------------------------------------------------------------------------------
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
import blocks  # noqa: E402


def test_schedule_puts_each_run_after_its_needs():
    waves = blocks.schedule(["spur", "ota", "shift", "ring"], {"spur": ("ring", "shift")})
    assert waves == [["ota", "shift", "ring"], ["spur"]]


def test_schedule_chain_in_either_listing_order():
    needs = {"b": ("a",), "c": ("b",)}
    assert blocks.schedule(["a", "b", "c"], needs) == [["a"], ["b"], ["c"]]
    assert blocks.schedule(["c", "b", "a"], needs) == [["a"], ["b"], ["c"]]


def test_schedule_refuses_a_circle_and_a_missing_run():
    with pytest.raises(KeyError):
        blocks.schedule(["a", "b"], {"a": ("b",), "b": ("a",)})
    with pytest.raises(KeyError):
        blocks.schedule(["spur"], {"spur": ("ring",)})


def test_model_bench_needs_name_its_runs():
    names = ({"ring", "converter", "conv_spur", "balance"}
             | {name for name, *_ in blocks.BLOCK_RUNS})
    waves = blocks.schedule(sorted(names), blocks.NEEDS)
    assert sum(len(wave) for wave in waves) == len(names)
    position = {name: k for k, wave in enumerate(waves) for name in wave}
    # the spur rows come from the converter and vt_ripple runs, not the core's spur run
    assert "spur" not in names
    assert position["conv_spur"] > position["ring"] and position["vt_ripple"] > position["ring"]
    assert position["conv_spur"] > position["converter"]
    # the balance runs at the calibration's codes: after every run the calibration reads
    for name in ("ring", "converter", "loop_int", "ostrim", "vref", "cf_trim", "level_trim"):
        assert position["balance"] > position[name], name
    assert position["conv_spur"] <= position["balance"]   # the spur does not hold the balance
    assert position["shift"] > position["balance"]
    assert position["lockrange"] > position["packet_scale"]
    assert position["lockrange"] > position["cf_trim"]
    assert set(blocks.MODEL_FIRST) <= names


def test_measure_all_runs_every_block_once_and_fails_on_a_failed_run(monkeypatch, tmp_path):
    calls, given = [], {}

    def fake(name):
        def run(corner, folder, **options):
            calls.append(name)
            given[name] = options
            if name == "divider" and fail:
                raise RuntimeError("divider run failed")
            if name == "ota2":
                return {"ota2_vctrl_low_v": 0.15, "ota2_vctrl_high_v": 0.505}
            return {}
        return run

    fail = False
    table = [(name, fake(name), options, run) for name, _, options, run in blocks.BLOCK_RUNS]
    monkeypatch.setattr(blocks, "BLOCK_RUNS", table)
    monkeypatch.setattr(blocks.ring_div, "measure_ring", fake("ring"))
    monkeypatch.setattr(blocks.inner, "measure_converter", fake("converter"))
    monkeypatch.setattr(blocks.inner, "measure_converter_spur", fake("conv_spur"))
    monkeypatch.setattr(blocks.inner, "measure_balance", fake("balance"))
    monkeypatch.setattr(blocks.loop, "code_levels", lambda codes, controls: {})
    monkeypatch.setattr(blocks, "spur_option", lambda figures: {})
    monkeypatch.setattr(blocks, "shift_option", lambda figures: {})
    monkeypatch.setattr(blocks, "balance_option", lambda figures: {})
    codes = {"band": 8, "igain": 8, "vt_lock_v": 0.35}
    monkeypatch.setattr(blocks, "calibration_codes", lambda *a: (dict(codes), "test"))
    monkeypatch.setattr(blocks, "at_codes", lambda figures, codes: figures)
    monkeypatch.setattr(blocks, "fit_model", lambda *a: None)
    monkeypatch.setattr(blocks.model_report, "rows", lambda params, figures: {})
    table = [(name, function, (lambda f: {}) if options else None, run)
             for name, function, options, run in table]
    monkeypatch.setattr(blocks, "BLOCK_RUNS", table)
    printed = []
    blocks.measure_all(None, tmp_path, lambda figures, run: printed.append((run, figures)))
    assert sorted(calls) == sorted({"ring", "converter", "conv_spur", "balance"}
                                   | {n for n, *_ in table})
    assert "spur" not in calls
    assert calls.index("shift") > calls.index("balance")
    for name in ("ring", "converter", "cf_trim", "level_trim", "ostrim", "vref", "loop_int"):
        assert calls.index("balance") > calls.index(name), name
    # the codes printed are those the balance ran at
    cal = [figures for run, figures in printed if run.startswith("calibration:")]
    assert cal == [{"cal_band": 8, "cal_igain": 8, "cal_vt_lock_v": 0.35}]
    # the ring's range rows over OTA2's reach: the ring runs after it, with its figures
    assert calls.index("ring") > calls.index("ota2")
    assert given["ring"] == {"vctrl_range": (0.15, 0.505)}
    fail, calls[:] = True, []
    with pytest.raises(RuntimeError):
        blocks.measure_all(None, tmp_path, lambda figures, run: None)
    # every run passes but the calibration cannot run: the bench fails, no balance at
    # nominal codes and no model
    fail, calls[:] = False, []
    monkeypatch.setattr(blocks, "calibration_codes", lambda *a: (None, "the calibration lacks x"))
    with pytest.raises(RuntimeError, match="calibration lacks x"):
        blocks.measure_all(None, tmp_path, lambda figures, run: None)
    assert "balance" not in calls and "shift" not in calls


def test_measure_all_starts_a_ready_long_run_before_queued_short_ones(monkeypatch, tmp_path):
    """One worker: once packet_scale and the two trims end, the lock range runs
    next, ahead of the short runs listed after it."""
    calls = []

    def fake(name):
        def run(corner, folder, **options):
            calls.append(name)
            return {}
        return run

    table = [(name, fake(name), (lambda f: {}) if options else None, run)
             for name, _, options, run in blocks.BLOCK_RUNS]
    monkeypatch.setattr(blocks, "BLOCK_RUNS", table)
    monkeypatch.setattr(blocks.ring_div, "measure_ring", fake("ring"))
    monkeypatch.setattr(blocks.inner, "measure_converter", fake("converter"))
    monkeypatch.setattr(blocks.inner, "measure_converter_spur", fake("conv_spur"))
    monkeypatch.setattr(blocks, "calibration_codes",
                        lambda *a: ({"band": 8, "igain": 8, "vt_lock_v": 0.35}, "test"))
    monkeypatch.setattr(blocks.loop, "code_levels", lambda codes, controls: {})
    monkeypatch.setattr(blocks, "at_codes", lambda figures, codes: figures)
    monkeypatch.setattr(blocks, "fit_model", lambda *a: None)
    monkeypatch.setattr(blocks.model_report, "rows", lambda params, figures: {})
    monkeypatch.setattr(blocks, "spur_option", lambda figures: {})
    monkeypatch.setattr(blocks.inner, "measure_balance", fake("balance"))
    monkeypatch.setattr(blocks, "shift_option", lambda figures: {})
    monkeypatch.setattr(blocks, "ota2_range_option", lambda figures: {})
    monkeypatch.setattr(blocks, "MODEL_FIRST", ("packet_scale", "cf_trim", "level_trim",
                                                "lockrange", "ota2", "ring", "converter",
                                                "loop_int", "ostrim", "vref", "balance"))
    blocks.measure_all(None, tmp_path, lambda figures, run: None, workers=1)
    assert calls[:11] == ["packet_scale", "cf_trim", "level_trim", "lockrange", "ota2", "ring",
                          "converter", "loop_int", "ostrim", "vref", "balance"]
    assert len(calls) == len(set(calls))


def test_shift_option_passes_the_balance_run_on():
    runs = [{"charge": 1e-15, "vt": 0.35}, {"charge": -1e-15, "vt": 0.354}]
    figures = {"conv_balance_vt_mv": 352.0, "conv_vt_slope_fc_per_mv": -0.5, "_balance_runs": runs,
               "ring_band_4g75": 8.0}
    with pytest.raises(KeyError):     # no codes: the staircase would run at nominal ones
        blocks.shift_option(figures)
    figures["_cal_levels"] = {"CF4": 1, "EN": 1}
    given = blocks.shift_option(figures)
    option = given["balance"]
    assert option["conv_balance_vt_mv"] == 352.0 and option["_balance_runs"] is runs
    assert "ring_band_4g75" not in option
    assert given["levels"] == {"CF4": 1, "EN": 1}
    with pytest.raises(KeyError):
        blocks.shift_option({"conv_balance_vt_mv": 352.0, "_cal_levels": {}})


def test_lockrange_option_waits_for_the_cf_trim():
    import threading
    figures = {"_packet_scale": {"q_div_c": 1e-12}}
    done = threading.Event()
    option = blocks.lockrange_option(figures, done)
    assert option["scale"] is figures["_packet_scale"]
    got = []
    reader = threading.Thread(target=lambda: got.append(option["cf_dratio_by_code"]()))
    reader.start()
    reader.join(0.2)
    assert reader.is_alive() and not got          # no table before the C_F trim ends
    figures.update({"conv_ratio_cf0": 0.94, "conv_ratio_cf16": 1.0, "conv_ratio_cf31": 1.05})
    done.set()
    reader.join(2)
    assert got[0] == pytest.approx({0: -0.06, 16: 0.0, 31: 0.05})
    # a C_F trim that failed leaves no table: the lock range fails, not waits
    failed_done = threading.Event()
    failed = blocks.lockrange_option({"_packet_scale": {}}, failed_done)
    failed_done.set()
    with pytest.raises(KeyError):
        failed["cf_dratio_by_code"]()


def test_lockrange_option_waits_for_the_level_trim():
    import threading
    figures = {"_packet_scale": {"q_div_c": 1e-12}}
    done = threading.Event()
    option = blocks.lockrange_option(figures, None, done)
    got = []
    reader = threading.Thread(target=lambda: got.append(option["level_step"]()))
    reader.start()
    reader.join(0.2)
    assert reader.is_alive() and not got          # no step before the level trim ends
    figures["level_step_pct"] = -5.3
    done.set()
    reader.join(2)
    assert got[0] == pytest.approx(-0.053)
    # a level trim that failed leaves no step: the lock range fails, not waits
    failed_done = threading.Event()
    failed = blocks.lockrange_option({"_packet_scale": {}}, None, failed_done)
    failed_done.set()
    with pytest.raises(RuntimeError):
        failed["level_step"]()


def test_at_codes_scales_tau2_and_reads_the_picked_band():
    """igain 10 at 1.2 of code 8's gain: tau_2 / 1.2; code 6 at 0.8: tau_2 / 0.8.
    The picked band 3, not the ring run's 4, takes K_o and V_CTRL from the table."""
    gains = [1.0] * 16
    gains[10], gains[6] = 1.2, 0.8
    tuning = {3: [(0.2, 4.0e9), (0.35, 4.75e9), (0.5, 5.5e9)],
              4: [(0.2, 3.6e9), (0.35, 4.2e9), (0.5, 4.8e9)]}
    figures = {"li_tau2_ns": 24.0, "_li_igain_gains": gains, "ring_band_4g75": 4.0,
               "ring_kvco_4g75_ghz_per_v": 4.0, "ring_vctrl_4g75_v": 0.45, "_tuning": tuning}
    same = blocks.at_codes(figures, {"band": 4, "igain": 10})
    assert same["li_tau2_ns"] == pytest.approx(20.0)
    assert same["ring_kvco_4g75_ghz_per_v"] == 4.0 and same["ring_vctrl_4g75_v"] == 0.45
    assert blocks.at_codes(figures, {"band": 4, "igain": 6})["li_tau2_ns"] == pytest.approx(30.0)
    other = blocks.at_codes(figures, {"band": 3, "igain": 8})
    assert other["li_tau2_ns"] == 24.0
    assert other["ring_kvco_4g75_ghz_per_v"] == pytest.approx(5.0)
    assert other["ring_vctrl_4g75_v"] == pytest.approx(0.35)
    assert figures["li_tau2_ns"] == 24.0            # the run's own figures are left as they were
    with pytest.raises(KeyError):
        blocks.at_codes({k: v for k, v in figures.items() if k != "_tuning"},
                        {"band": 3, "igain": 8})


def test_balance_at_codes_runs_at_the_picked_levels_and_fails_without_a_calibration(
        monkeypatch, tmp_path):
    seen = {}

    def balance(corner, folder, vt_guess=None, levels=None):
        seen.update(vt_guess=vt_guess, levels=levels)
        return {"conv_balance_vt_mv": 351.0}

    monkeypatch.setattr(blocks.inner, "measure_balance", balance)
    codes = {"band": 8, "igain": 8, "cf": 19, "level": 6, "vtrim": 7, "ostrim": 30,
             "vt_lock_v": 0.352}
    monkeypatch.setattr(blocks, "calibration_codes", lambda *a: (dict(codes), "test"))
    result = blocks.balance_at_codes(None, tmp_path, {})
    # started half a V_T step under the predicted lock V_T, at the codes' levels
    assert seen["vt_guess"] == pytest.approx(0.352 - blocks.inner.SHIFT_VT_STEP_V / 2)
    assert seen["levels"] == blocks.loop.code_levels(codes, blocks.inner.SHIFT_CONTROLS)
    assert seen["levels"] != dict(blocks.inner.SHIFT_CONTROLS)
    assert result["_cal_codes"] == codes and result["_cal_levels"] == seen["levels"]
    monkeypatch.setattr(blocks, "calibration_codes", lambda *a: (None, "the calibration lacks y"))
    with pytest.raises(RuntimeError, match="lacks y"):
        blocks.balance_at_codes(None, tmp_path, {})


def test_converter_spur_refuses_a_lock_vt_outside_the_supply(tmp_path):
    class Corner:
        vdd = 0.7
    for bad in (float("nan"), -0.1, 0.8):
        with pytest.raises(RuntimeError, match="lock V_T"):
            blocks.inner.measure_converter_spur(Corner(), tmp_path, 4e9, bad)


def test_fit_model_refuses_figures_without_the_damping_pump():
    corner = SimpleNamespace(res_scale=1.0, cap_scale=1.0, temp=25.0)
    with pytest.raises(RuntimeError, match="damping pump"):
        blocks.fit_model(corner, {"dp_up_ua": 5.9})
