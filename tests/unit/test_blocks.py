# ------------------------------------------------------------------------------
# test_blocks.py  Order of the model bench's block runs
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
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
    names = set(blocks.model_runs())
    waves = blocks.schedule(sorted(names), blocks.NEEDS)
    assert sum(len(wave) for wave in waves) == len(names)
    position = {name: k for k, wave in enumerate(waves) for name in wave}
    assert position["spur"] > position["balance"] and position["spur"] > position["ring"]
    assert position["shift"] > position["balance"] > position["calibration"]
    for name in ("ring", "converter", "loop_int", "ostrim", "vref", "cf_trim", "level_trim"):
        assert position["calibration"] > position[name]
    assert position["level_trim"] > position["packet_scale"]
    assert position["lockrange"] > position["packet_scale"]
    assert set(blocks.MODEL_FIRST) <= names and set(blocks.MODEL_CHAIN) <= names


def test_run_order_puts_the_chain_first():
    order = blocks.run_order(["ota", "spur", "lockrange", "ring", "divider"],
                             chain=("ring", "spur"), first=("lockrange",))
    assert order == ["ring", "spur", "lockrange", "ota", "divider"]


def tuning():
    """32 bands, each 4.0 to 5.6 GHz shifted down 0.2 GHz a code, linear in V_CTRL."""
    return {band: [(0.15, 9.0e9 - 0.2e9 * band), (0.55, 10.6e9 - 0.2e9 * band)]
            for band in range(32)}


CANNED = {
    "ring": {"_tuning": tuning(), "ring_band_4g75": 24.0, "ring_vctrl_4g75_v": 0.3,
             "ring_kvco_max_ghz_per_v": 4.0, "ring_kvco_4g75_ghz_per_v": 4.0},
    "loop_int": {"_li_igain_gains": [1.07 ** (code - 8) for code in range(16)],
                 "li_tau2_ns": 15.0},
    "ostrim": {"_ota1_offset_mv_by_code": [(code - 32.5) * 1.9 for code in range(64)]},
    "vref": {"_vref_taps_v": [0.35 + (tap - 7.5) * 0.00667 for tap in range(16)]},
    "converter": {"conv_vx_mv": 350.0, "conv_qt_pc": 0.34, "conv_qd_pc": 3.78,
                  "conv_vt_mv": 358.0, "_spur_vtlock_v": 0.36, "_spur_ripple_v": 1e-4,
                  "spur_fv_dbc": -40.0},
    "cf_trim": {"conv_ratio_cf0": 0.94, "conv_ratio_cf16": 1.0, "conv_ratio_cf31": 1.06},
    "ota2": {"ota2_vctrl_low_v": 0.15, "ota2_vctrl_high_v": 0.505},
}


def fake_model_bench(monkeypatch, tmp_path, calls, options, scales):
    """Every run of the model bench replaced by canned figures, but for the
    level trim and lock range, whose packet runs alone are replaced."""
    import lockrange

    def fake(name):
        def run(corner, folder, **given):
            calls.append(name)
            options[name] = given
            figures = dict(CANNED.get(name, {}))
            if name == "balance":
                figures.update({"conv_balance_vt_mv": 352.0, "conv_vt_slope_fc_per_mv": 1.5,
                                "_balance_runs": []})
            return figures
        return run

    table = [(name, fake(name), options_of, run)
             for name, _, options_of, run in blocks.BLOCK_RUNS]
    monkeypatch.setattr(blocks, "BLOCK_RUNS", table)
    for module, name, label in ((blocks.ring_div, "measure_ring", "ring"),
                                (blocks.inner, "measure_converter", "converter"),
                                (blocks.trims, "measure_ostrim", "ostrim"),
                                (blocks.inner, "measure_balance", "balance"),
                                (blocks.inner, "measure_shift", "shift"),
                                (blocks.spur, "measure_spur", "spur")):
        monkeypatch.setattr(module, name, fake(label))

    def scale(corner, folder, threads=2):
        calls.append("packet_scale")
        scales.append(folder)
        sample = tmp_path / "sample.sp"
        sample.write_text("* sample\n")
        return {"q_div_c": 3.5e-12, "c_t_f": 0.3e-12, "ostrim": 32, "suffix": "_s0",
                "sample": sample, "tap_v": 0.3533, "nominal": {"q_net_c": 0.0}}

    def lock_run(corner, folder, name, suffix, sample, vt_v, ostrim, cf, scale=None, ref_on=True,
                 level=8):
        calls.append(f"lock_run level {level}")
        return {"ratio": 1.0 - 0.053 * (level - 8)}

    def seed_run(corner, folder, seed, texts, scale, table):
        calls.append("seed")
        options.setdefault("seeds", []).append((scale["q_div_c"], table[31]))
        return {"seed": seed, "margin_mv": 40.0, "margin16_mv": 10.0, "margin_level_mv": 20.0,
                "level": 8, "cf": 16, "osc_flips": 1, "vt_lock_run": True}

    monkeypatch.setattr(lockrange, "packet_scale", scale)
    monkeypatch.setattr(lockrange, "_lock_run", lock_run)
    monkeypatch.setattr(lockrange, "run_seed", seed_run)
    fitted = {}
    monkeypatch.setattr(blocks, "fit_model", lambda corner, figures: fitted.update(figures))
    monkeypatch.setattr(blocks.model_report, "rows", lambda params: {})
    return fitted


def test_measure_all_calibrates_and_runs_the_core_at_its_codes(monkeypatch, tmp_path):
    import corner as corners
    calls, options, scales, printed = [], {}, [], []
    fitted = fake_model_bench(monkeypatch, tmp_path, calls, options, scales)
    figures = blocks.measure_all(corners.current("tt_0p70v_25c"), tmp_path,
                                 lambda figures, run: printed.append(figures))
    # one packet scale, shared; the level trim runs codes 0 and 15 alone
    assert calls.count("packet_scale") == 1 and scales == [tmp_path / "packet_scale"]
    assert sorted(c for c in calls if c.startswith("lock_run")) == ["lock_run level 0",
                                                                    "lock_run level 15"]
    assert calls.count("seed") == 16
    assert all(q == 3.5e-12 and step == pytest.approx(0.06) for q, step in options["seeds"])
    # the ring's range rows over OTA2's reach: the ring runs after it, with its figures
    assert calls.index("ring") > calls.index("ota2")
    assert options["ring"] == {"vctrl_range": (0.15, 0.505)}
    codes = figures["_cal_codes"]
    assert any("cal_igain" in p for p in printed) and any("cal_band" in p for p in printed)
    # the core's runs at the calibration's codes, after it
    for name in ("balance", "shift", "spur"):
        assert calls.index(name) > calls.index("lock_run level 15")
    levels = options["shift"]["levels"]
    assert [levels[f"IG{i}"] for i in range(4)] == [(codes["igain"] >> i) & 1 for i in range(4)]
    assert [levels[f"CF{i}"] for i in range(5)] == [(codes["cf"] >> i) & 1 for i in range(5)]
    assert [levels[f"L{i}"] for i in range(4)] == [(codes["level"] >> i) & 1 for i in range(4)]
    assert options["balance"]["levels"] == levels
    assert options["balance"]["vt_guess"] == pytest.approx(codes["vt_lock_v"] - 2e-3)
    assert options["shift"]["balance"]["conv_balance_vt_mv"] == 352.0
    spur_levels = options["spur"]["levels"]
    assert [spur_levels[f"OS{i}"] for i in range(6)] == [(codes["ostrim"] >> i) & 1
                                                         for i in range(6)]
    assert options["spur"]["vt_v"] == pytest.approx(0.352)
    # the model at the picked igain and band
    scale = 1.07 ** (codes["igain"] - 8)
    assert codes["igain"] != 8
    assert fitted["li_tau2_ns"] == pytest.approx(15.0 / scale)
    band = codes["band"]
    assert fitted["ring_kvco_4g75_ghz_per_v"] == pytest.approx(4.0)
    vstar = 0.15 + 0.4 * (4.75e9 - (9.0e9 - 0.2e9 * band)) / 1.6e9
    assert fitted["ring_vctrl_4g75_v"] == pytest.approx(vstar)
    assert figures["li_tau2_ns"] == 15.0
    # the converter's own spur figure from its ripple and the ring's largest gain
    spurs = [p["conv_spur_fv_dbc"] for p in printed if "conv_spur_fv_dbc" in p]
    assert spurs == [pytest.approx(20 * np.log10(4e9 * 1e-4 / 5e8))]
    assert not any("spur_fv_dbc" in p for p in printed)


def test_measure_all_fails_without_the_calibration(monkeypatch, tmp_path):
    import corner as corners
    calls, options, scales = [], {}, []
    fake_model_bench(monkeypatch, tmp_path, calls, options, scales)
    monkeypatch.setattr(blocks, "calibration_codes", lambda *a: (None, "no taps"))
    with pytest.raises(RuntimeError, match="no taps"):
        blocks.measure_all(corners.current("tt_0p70v_25c"), tmp_path, lambda figures, run: None)
    assert not {"balance", "shift", "spur"} & set(calls)


def test_measure_all_fails_on_a_failed_run(monkeypatch, tmp_path):
    import corner as corners
    calls, options, scales = [], {}, []
    fake_model_bench(monkeypatch, tmp_path, calls, options, scales)

    def broken(corner, folder, **given):
        raise RuntimeError("divider run failed")

    table = [(name, broken if name == "divider" else function, options_of, run)
             for name, function, options_of, run in blocks.BLOCK_RUNS]
    monkeypatch.setattr(blocks, "BLOCK_RUNS", table)
    with pytest.raises(RuntimeError, match="divider"):
        blocks.measure_all(corners.current("tt_0p70v_25c"), tmp_path, lambda figures, run: None)


def test_at_codes_takes_the_band_and_gain_picked():
    figures = {"_tuning": tuning(), "_li_igain_gains": [1.07 ** (c - 8) for c in range(16)],
               "li_tau2_ns": 15.0, "ring_kvco_4g75_ghz_per_v": 9.0, "ring_vctrl_4g75_v": 0.5}
    tuned = {**figures["_tuning"], 20: [(0.15, 4.0e9), (0.35, 5.0e9), (0.55, 5.5e9)]}
    out = blocks.at_codes({**figures, "_tuning": tuned}, {"band": 20, "igain": 2})
    # the quadratic through band 20's points, at its 4.75 GHz crossing
    vstar = 0.15 + 0.2 * 0.75
    slope = np.polyder(np.polyfit([0.15, 0.35, 0.55], [4.0e9, 5.0e9, 5.5e9], 2))
    assert out["ring_vctrl_4g75_v"] == pytest.approx(vstar)
    assert out["ring_kvco_4g75_ghz_per_v"] == pytest.approx(np.polyval(slope, vstar) / 1e9)
    assert out["li_tau2_ns"] == pytest.approx(15.0 * 1.07 ** 6)
    with pytest.raises(RuntimeError):
        blocks.at_codes(figures, {"band": 40, "igain": 8})
