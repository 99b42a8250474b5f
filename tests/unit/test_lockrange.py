# ------------------------------------------------------------------------------
# test_lockrange.py  Known-answer tests for the lock-range bench's readings
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))

import lockrange  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]


def texts():
    vbuf = (ROOT / "spice" / "vbuf.sp").read_text()
    vref = (ROOT / "spice" / "vref.sp").read_text()
    conv = ".subckt fv_conv VDD VSS A\nNa A A VSS VSS nmos_lvt nfin=1 l=20n\n.ends fv_conv\n"
    ota1 = ".subckt ota1 VDD VSS B\nNb B B VSS VSS nmos_lvt nfin=1 l=20n\n.ends ota1\n"
    return {"fv_conv": conv, "ota1": ota1, "vref": vref, "vbuf": vbuf}


def test_code_sources():
    text = lockrange.code_sources("os", 6, 37, 0.7)
    levels = [float(line.split()[-1]) for line in text.splitlines()]
    assert levels == [0.7, 0, 0.7, 0, 0, 0.7]          # 37 = 100101, bit 0 first
    with pytest.raises(lockrange.BenchError):
        lockrange.code_sources("cf", 5, 32, 0.7)


def test_sample_copies_and_rewires():
    suffix, text = lockrange.sample_text(3, 0.015, texts())
    assert suffix == "_s3"
    for name in ("fv_conv_s3", "ota1_s3", "vref_s3", "vbuf_s3x", "vbuf_s3"):
        assert f".subckt {name} " in text
    # vref's V_X buffer is its own mismatched copy
    xbx = [line for line in text.splitlines() if line.startswith("Xbx")]
    assert len(xbx) == 1 and xbx[0].split()[6] == "vbuf_s3x"
    # every device carries an offset; a second call with the same seed is the same
    assert all("delvtrand=" in line for line in text.splitlines() if line[:1] == "N")
    assert lockrange.sample_text(3, 0.015, texts())[1] == text
    assert lockrange.sample_text(4, 0.015, texts())[1] != text


def test_sample_refuses_vref_without_buffer():
    broken = texts()
    broken["vref"] = broken["vref"].replace(" vbuf\n", " vbuf2\n")
    with pytest.raises(lockrange.BenchError):
        lockrange.sample_text(1, 0.015, broken)


def test_osc_and_sar_known():
    # output high from code 41 up: OSC = 0 below, the SAR keeps bits below 41 -> 40
    codes = np.arange(64)
    out = np.where(codes >= 41, 0.65, 0.05)
    osc = lockrange.osc_by_code(codes, out, np.full(64, 0.35))
    assert osc[40] is False and osc[41] is True
    assert lockrange.ostrim_from_decisions(osc) == 40
    # a trim running the wrong way (high up to code 9) drives the SAR to the top
    osc = lockrange.osc_by_code(codes, np.where(codes <= 9, 0.65, 0.05), np.full(64, 0.35))
    assert lockrange.ostrim_from_decisions(osc) == 63


def test_osc_garbled():
    codes = np.arange(64)
    out = np.full(64, 0.65)
    out[7] = np.nan
    with pytest.raises(lockrange.BenchError):
        lockrange.osc_by_code(codes, out, np.full(64, 0.35))
    with pytest.raises(lockrange.BenchError):
        lockrange.osc_by_code(codes[:63], out[:63], np.full(63, 0.35))
    with pytest.raises(lockrange.BenchError):
        lockrange.ostrim_from_decisions([True] * 10)


def test_balance_vt_sign_and_offset():
    # 28 fC a cycle too much at C_T = 2.8 pF: V_TB 10 mV lower
    assert lockrange.balance_vt(28e-15, 0.35, 0.35, 2.8e-12) == pytest.approx(0.34)
    assert lockrange.balance_vt(-28e-15, 0.35, 0.35, 2.8e-12) == pytest.approx(0.36)
    # a buffer 5 mV high: V_T lower by 5 mV for the same V_TB
    assert lockrange.balance_vt(0.0, 0.355, 0.35, 2.8e-12) == pytest.approx(0.35)
    assert lockrange.balance_vt(28e-15, 0.355, 0.35, 2.8e-12) == pytest.approx(0.34)
    with pytest.raises(lockrange.BenchError):
        lockrange.balance_vt(0.0, 0.35, 0.35, 0.0)


def test_margins_summary_both_orders():
    assert lockrange.margins_summary([1, 2, 3], [40.0, 12.0, 30.0]) == (12.0, 2)
    assert lockrange.margins_summary([3, 2, 1], [30.0, 12.0, 40.0]) == (12.0, 2)
    assert lockrange.margins_summary([5, 6], [-3.0, 8.0]) == (-3.0, 5)
    with pytest.raises(lockrange.BenchError):
        lockrange.margins_summary([1, 2], [10.0])
    with pytest.raises(lockrange.BenchError):
        lockrange.margins_summary([1, 2], [10.0, float("nan")])
    with pytest.raises(lockrange.BenchError):
        lockrange.margins_summary([], [])


def test_cf_table_known():
    ratios = {0: 1.0 - 16 * 0.0039, 16: 1.0, 31: 1.0 + 15 * 0.0039}
    table, slope = lockrange.cf_table(ratios)
    assert slope == pytest.approx(0.0039)
    assert table[0] == pytest.approx(-16 * 0.0039)
    assert table[16] == 0.0
    # twice the step, and a table that falls with the code
    assert lockrange.cf_table({0: 1.0 - 32 * 0.0039, 16: 1.0})[1] == pytest.approx(0.0078)
    with pytest.raises(lockrange.BenchError):
        lockrange.cf_table({0: 1.05, 16: 1.0, 31: 0.95})


def test_cf_table_missing_or_garbled():
    with pytest.raises(lockrange.BenchError):
        lockrange.cf_table({0: 0.95, 31: 1.05})
    with pytest.raises(lockrange.BenchError):
        lockrange.cf_table({0: float("nan"), 16: 1.0})


def test_blocks_draw_from_their_own_streams():
    # a device added to fv_conv leaves every other block's offsets as they were
    base = texts()
    grown = dict(base)
    grown["fv_conv"] = base["fv_conv"].replace(".ends fv_conv",
                                               "Nz A A VSS VSS nmos_lvt nfin=1 l=20n\n.ends fv_conv")
    _, one = lockrange.sample_text(5, 0.015, base)
    _, two = lockrange.sample_text(5, 0.015, grown)
    rest = lambda text: text[text.index(".subckt ota1_s5"):]   # noqa: E731
    assert rest(one) == rest(two)
    assert one != two


def div_only_run(packet, cycles=6, saturate_after=None, v1_ramp=0.0):
    """A DIV-only run with SUM held: the holding source gives each packet as a
    0.5 ns current pulse just after each edge (its current, + on SUM, is
    negative while it gives charge); v1 ramps by v1_ramp a cycle."""
    edges = 1e-9 + 4e-9 * np.arange(cycles)
    time = np.linspace(0, edges[-1] + 2e-9, 40001)
    current = np.zeros_like(time)
    for k, edge in enumerate(edges):
        size = packet * (0.3 if saturate_after is not None and k >= saturate_after else 1.0)
        current -= size / 0.5e-9 * ((time > edge + 0.2e-9) & (time < edge + 0.7e-9))
    v1 = 0.35 + v1_ramp * (time - time[0]) / 4e-9
    return time, current, v1, edges


def test_packet_per_cycle_known():
    time, current, v1, edges = div_only_run(3.3e-12)
    q = lockrange.packet_per_cycle(time, current, v1, edges, 40e-12)
    assert q == pytest.approx(3.3e-12, rel=2e-3)
    # OTA1's output rising 10 mV a cycle pushes 0.4 pC a cycle into SUM through C_I1
    time, current, v1, edges = div_only_run(3.3e-12, v1_ramp=0.01)
    assert lockrange.packet_per_cycle(time, current, v1, edges, 40e-12) == pytest.approx(3.7e-12, rel=2e-3)
    assert lockrange.packet_per_cycle(time, current, v1, edges, 80e-12) == pytest.approx(4.1e-12, rel=2e-3)


def test_packet_per_cycle_refuses_spread_sign_and_short_runs():
    time, current, v1, edges = div_only_run(3.3e-12, saturate_after=2)
    with pytest.raises(lockrange.BenchError):
        lockrange.packet_per_cycle(time, current, v1, edges, 40e-12)
    time, current, v1, edges = div_only_run(-3.3e-12)
    with pytest.raises(lockrange.BenchError):
        lockrange.packet_per_cycle(time, current, v1, edges, 40e-12)
    time, current, v1, edges = div_only_run(3.3e-12)
    with pytest.raises(lockrange.BenchError):
        lockrange.packet_per_cycle(time, current, v1, edges[:4], 40e-12)
    with pytest.raises(lockrange.BenchError):
        lockrange.packet_per_cycle(time, current, v1[:-1], edges, 40e-12)


def test_level_table_known():
    ratios = {0: 1.0 + 8 * 0.053, 8: 1.0, 15: 1.0 - 7 * 0.053}
    table, slope = lockrange.level_table(ratios)
    assert slope == pytest.approx(-0.053)
    assert table[0] == pytest.approx(8 * 0.053)
    assert table[15] == pytest.approx(-7 * 0.053)
    assert table[8] == 0.0
    # twice the step
    assert lockrange.level_table({0: 1.0 + 16 * 0.053, 8: 1.0})[1] == pytest.approx(-0.106)


def test_level_table_missing_or_garbled():
    with pytest.raises(lockrange.BenchError):
        lockrange.level_table({0: 1.4, 15: 0.6})                  # no code 8
    with pytest.raises(lockrange.BenchError):
        lockrange.level_table({0: 0.6, 8: 1.0, 15: 1.4})          # rises: wrong sign
    with pytest.raises(lockrange.BenchError):
        lockrange.level_table({0: float("nan"), 8: 1.0})


def test_predicted_lock_vt_known():
    # 2 fC left at code 16; C_F code moves the ratio by +0.78 %, 27.3 fC of a 3.5 pC
    # packet; 29.3 fC over C_T 0.3 pF lowers V_TB by 97.67 mV; the buffer's 2 mV offset
    counted = {"q_net_c": 2e-15, "vtb_v": 0.36, "vt_v": 0.358}
    vt = lockrange.predicted_lock_vt(counted, 0.0078, 3.5e-12, 0.3e-12)
    assert vt == pytest.approx(0.36 - 29.3e-15 / 0.3e-12 - 0.002, abs=1e-6)
    # the code change's sign and size both count: a slip of either fails
    down = lockrange.predicted_lock_vt(counted, -0.0078, 3.5e-12, 0.3e-12)
    assert down == pytest.approx(0.36 - (2e-15 - 27.3e-15) / 0.3e-12 - 0.002, abs=1e-6)
    double = lockrange.predicted_lock_vt(counted, 0.0156, 3.5e-12, 0.3e-12)
    assert double == pytest.approx(0.36 - 56.6e-15 / 0.3e-12 - 0.002, abs=1e-6)
    assert abs(double - vt) > 0.09 and abs(down - vt) > 0.18
    # no code change leaves the counted run's own balance
    same = lockrange.predicted_lock_vt(counted, 0.0, 3.5e-12, 0.3e-12)
    assert same == pytest.approx(lockrange.balance_vt(2e-15, 0.36, 0.358, 0.3e-12))


def test_predicted_lock_vt_refuses_missing_or_garbled():
    counted = {"q_net_c": 2e-15, "vtb_v": 0.36, "vt_v": 0.358}
    for broken in ({"vtb_v": 0.36, "vt_v": 0.358}, {**counted, "vt_v": float("nan")},
                   {**counted, "q_net_c": "x"}, None):
        with pytest.raises(lockrange.BenchError):
            lockrange.predicted_lock_vt(broken, 0.0078, 3.5e-12, 0.3e-12)
    with pytest.raises(lockrange.BenchError):
        lockrange.predicted_lock_vt(counted, float("nan"), 3.5e-12, 0.3e-12)
    with pytest.raises(lockrange.BenchError):
        lockrange.predicted_lock_vt(counted, 0.0078, -3.5e-12, 0.3e-12)
    with pytest.raises(lockrange.BenchError):
        lockrange.predicted_lock_vt(counted, 0.0078, 3.5e-12, 0.0)


def fake_scale(tmp_path, q_nominal=7e-15):
    sample = tmp_path / "sample.sp"
    sample.write_text("* sample\n")
    return {"q_div_c": 3.5e-12, "c_t_f": 0.3e-12, "ostrim": 32, "suffix": "_s0",
            "sample": sample, "tap_v": 0.3533, "nominal": {"q_net_c": q_nominal}}


def fake_lock_runs(monkeypatch, calls, step=-0.05):
    """_lock_run replaced: the ratio falls by step a level code below and above 8."""
    def run(corner, folder, name, suffix, sample, vt_v, ostrim, cf, scale=None, ref_on=True,
            level=lockrange.LEVEL_NOMINAL_CODE):
        calls.append((name, cf, level))
        return {"ratio": 1.002 + step * (level - 8) + 0.004 * (cf - 16)}
    monkeypatch.setattr(lockrange, "_lock_run", run)


def test_level_ratio_takes_code_8_from_the_scale(monkeypatch, tmp_path):
    calls = []
    fake_lock_runs(monkeypatch, calls)
    monkeypatch.setattr(lockrange, "packet_scale", lambda *a, **k: pytest.fail("scale made twice"))
    out = lockrange.measure_level_ratio(None, tmp_path, threads=2,
                                        scale=fake_scale(tmp_path, q_nominal=14e-15))
    assert sorted(level for _, _, level in calls) == [0, 15]
    # code 8's ratio is the scale's nominal run, 1 + 14 fC / 3.5 pC, not a run's 1.002
    assert out["level_ratio8_pct"] == pytest.approx(0.4)
    assert out["_level_dratio_by_code"][0] == pytest.approx(1.402 - 1.004)
    calls.clear()
    out = lockrange.measure_cf_ratio(None, tmp_path, threads=2, scale=fake_scale(tmp_path))
    assert sorted(cf for _, cf, _ in calls) == [0, 31]
    assert out["cf_ratio16_pct"] == pytest.approx(0.2)


def fake_scale_runs(monkeypatch, tmp_path, calls):
    """packet_scale's runs replaced: DIV packet 3.5 pC, net charge 2 fC at the tap
    and 2 fC + 0.3 pF x 40 mV at the tap + 40 mV."""
    monkeypatch.setattr(lockrange, "SPICE", tmp_path)
    for name in lockrange.BLOCKS:
        (tmp_path / f"{name}.sp").write_text(texts()[name])
    monkeypatch.setattr(lockrange, "_offset_sweep",
                        lambda *a: ([False] * 32 + [True] * 32, 0.35))

    def run(corner, folder, name, suffix, sample, vt_v, ostrim, cf, scale=None, ref_on=True,
            level=lockrange.LEVEL_NOMINAL_CODE):
        calls.append(name)
        if not ref_on:
            return {"q_net_c": -3.5e-12, "vtb_v": vt_v, "vt_v": vt_v}
        return {"q_net_c": 2e-15 + 0.3e-12 * (vt_v - 0.35), "vtb_v": vt_v, "vt_v": vt_v}
    monkeypatch.setattr(lockrange, "_lock_run", run)


def test_packet_scale_without_slope_leaves_out_the_vt_step(monkeypatch, tmp_path):
    calls = []
    fake_scale_runs(monkeypatch, tmp_path, calls)
    corner = type("C", (), {"vdd": 0.7, "vth_sigma": 0.015, "cap_scale": 1.0})()
    full = lockrange.packet_scale(corner, tmp_path / "a", threads=1)
    assert sorted(calls) == ["trim_scale_div", "trim_scale_high", "trim_scale_low"]
    assert full["q_div_c"] == pytest.approx(3.5e-12) and full["c_t_f"] == pytest.approx(0.3e-12)
    calls.clear()
    ratios = lockrange.packet_scale(corner, tmp_path / "b", threads=1, slope=False)
    assert sorted(calls) == ["trim_scale_div", "trim_scale_low"]
    assert "c_t_f" not in ratios and ratios["q_div_c"] == pytest.approx(3.5e-12)
    assert lockrange.nominal_ratio(ratios) == pytest.approx(lockrange.nominal_ratio(full))
    # a scale without the slope cannot stand in for the lock range's
    with pytest.raises(lockrange.BenchError):
        lockrange.checked_scale(ratios)


def test_shared_scale_refused_when_garbled(monkeypatch, tmp_path):
    fake_lock_runs(monkeypatch, [])
    scale = fake_scale(tmp_path)
    for broken in ({k: v for k, v in scale.items() if k != "nominal"},
                   {**scale, "c_t_f": float("nan")}, {**scale, "q_div_c": -1e-12},
                   {**scale, "sample": tmp_path / "absent.sp"}, "scale"):
        with pytest.raises(lockrange.BenchError):
            lockrange.measure_level_ratio(None, tmp_path, threads=2, scale=broken)


class Corner:
    vdd = 0.7
    vth_sigma = 0.015


def test_lockrange_uses_the_scale_given_and_needs_the_cf_table(monkeypatch, tmp_path):
    seen = []

    def seed_run(corner, folder, seed, texts, scale, table, level_step):
        seen.append((seed, scale["q_div_c"], table[31]))
        return {"seed": seed, "margin_mv": 30.0 + seed, "margin16_mv": 10.0 - seed,
                "margin_level_mv": 20.0, "level": 8, "osc_flips": 1, "vt_lock_run": True,
                "cf": 16}

    monkeypatch.setattr(lockrange, "run_seed", seed_run)
    monkeypatch.setattr(lockrange, "packet_scale", lambda *a, **k: pytest.fail("scale made twice"))
    table = {0: -0.0624, 16: 0.0, 31: 0.0585}
    out = lockrange.measure_lockrange(Corner(), tmp_path, table, seeds=(3, 1, 2), threads=2,
                                      scale=fake_scale(tmp_path), level_step=-0.053)
    assert sorted(seen) == [(1, 3.5e-12, 0.0585), (2, 3.5e-12, 0.0585), (3, 3.5e-12, 0.0585)]
    assert out["lockrange_margin_min_mv"] == 31.0 and out["lockrange_worst_seed"] == 1.0
    assert out["lockrange_cf16_margin_min_mv"] == 7.0
    with pytest.raises(lockrange.BenchError):
        lockrange.measure_lockrange(Corner(), tmp_path, None, seeds=(1,), threads=2,
                                    scale=fake_scale(tmp_path), level_step=-0.053)
    with pytest.raises(Exception):
        lockrange.measure_lockrange(Corner(), tmp_path, {0: -0.06, 31: 0.06}, seeds=(1,),
                                    threads=2, scale=fake_scale(tmp_path), level_step=-0.053)


def seed_row(seed, margin_mv, run=False, cf=10, predicted_v=None):
    vt = 0.26 + margin_mv * 1e-3
    return {"seed": seed, "suffix": f"_s{seed}", "ostrim": 32, "level": 9, "cf": cf,
            "vt_lock_v": vt, "vt_predicted_v": vt if predicted_v is None else predicted_v,
            "vt_lock_run": run, "margin_mv": margin_mv, "margin16_mv": 0.0,
            "margin_level_mv": 0.0, "osc_flips": 1}


def test_to_confirm_picks_the_seeds_near_the_worst_in_either_order():
    rows = [seed_row(1, 90.0), seed_row(2, 80.0), seed_row(3, 84.0), seed_row(4, 81.0, run=True)]
    for listing in (rows, rows[::-1]):
        picked = lockrange.to_confirm(listing, guard_mv=6.0, batch=3)
        assert [r["seed"] for r in picked] == [2, 3]
    # once seed 2's run reads 76 mV, seed 3 lies 8 mV above it: nothing left
    done = [seed_row(2, 76.0, run=True) if r["seed"] == 2 else r for r in rows]
    assert lockrange.to_confirm(done, guard_mv=6.0) == []
    assert [r["seed"] for r in lockrange.to_confirm(done, guard_mv=6.0, every=True)] == [3, 1]
    assert [r["seed"] for r in lockrange.to_confirm(rows, guard_mv=20.0, batch=1)] == [2]
    with pytest.raises(lockrange.BenchError):
        lockrange.to_confirm([])


def fake_confirm_runs(monkeypatch, calls, real_vt):
    def run(corner, folder, name, suffix, sample, vt_v, ostrim, cf, scale=None, ref_on=True,
            level=lockrange.LEVEL_NOMINAL_CODE):
        seed = int(suffix[2:])
        calls.append(seed)
        return {"vt_lock_v": real_vt[seed], "vx_v": 0.35}
    monkeypatch.setattr(lockrange, "_lock_run", run)


def test_lockrange_runs_the_worst_seeds_and_reports_the_miss(monkeypatch, tmp_path):
    rows = {1: seed_row(1, 90.0), 2: seed_row(2, 80.0), 3: seed_row(3, 84.0),
            4: seed_row(4, 82.0, cf=16, run=True)}
    monkeypatch.setattr(lockrange, "run_seed", lambda c, f, seed, t, s, table, step: rows[seed])
    calls = []
    # seed 2 runs 3 mV lower than predicted, seed 3 2 mV lower
    fake_confirm_runs(monkeypatch, calls, {2: 0.337, 3: 0.342, 1: 0.35})
    out = lockrange.measure_lockrange(Corner(), tmp_path, {0: -0.06, 16: 0.0, 31: 0.06},
                                      seeds=(1, 2, 3, 4), threads=2, scale=fake_scale(tmp_path),
                                      level_step=-0.053)
    assert sorted(calls) == [2, 3]
    assert out["lockrange_margin_min_mv"] == pytest.approx(77.0)
    assert out["lockrange_worst_seed"] == 2.0
    assert out["lockrange_confirmed_seeds"] == 2.0
    assert out["lockrange_prediction_error_max_mv"] == pytest.approx(3.0)


def test_lockrange_runs_every_seed_when_a_prediction_misses(monkeypatch, tmp_path):
    rows = {1: seed_row(1, 90.0), 2: seed_row(2, 80.0), 3: seed_row(3, 95.0)}
    monkeypatch.setattr(lockrange, "run_seed", lambda c, f, seed, t, s, table, step: rows[seed])
    calls = []
    # seed 2 runs 10 mV above its prediction: the guard does not hold
    fake_confirm_runs(monkeypatch, calls, {2: 0.35, 1: 0.33, 3: 0.355})
    out = lockrange.measure_lockrange(Corner(), tmp_path, {0: -0.06, 16: 0.0, 31: 0.06},
                                      seeds=(1, 2, 3), threads=1, scale=fake_scale(tmp_path),
                                      level_step=-0.053)
    assert sorted(calls) == [1, 2, 3]
    assert out["lockrange_margin_min_mv"] == pytest.approx(70.0)
    assert out["lockrange_worst_seed"] == 1.0
    assert out["lockrange_prediction_error_max_mv"] == pytest.approx(20.0)


def test_confirm_worst_sends_every_seed_left_at_once_after_a_miss(monkeypatch, tmp_path):
    rows = [seed_row(seed, 80.0 + seed) for seed in range(1, 7)]
    asked = []
    real = lockrange.to_confirm

    def recording(results, batch=lockrange.CONFIRM_BATCH, every=False, **kw):
        asked.append((batch, every))
        return real(results, batch=batch, every=every, **kw)

    monkeypatch.setattr(lockrange, "to_confirm", recording)
    calls = []
    # seed 1 runs 20 mV above its prediction: the rest go as one batch
    fake_confirm_runs(monkeypatch, calls, {1: 0.36, 2: 0.342, 3: 0.343, 4: 0.344, 5: 0.345,
                                           6: 0.346})
    out = lockrange.confirm_worst(Corner(), tmp_path, rows, fake_scale(tmp_path), 2)
    assert asked[0] == (lockrange.CONFIRM_BATCH, False)
    assert asked[1] == (len(rows), True)
    assert sorted(calls) == [1, 2, 3, 4, 5, 6] and all(r["vt_lock_run"] for r in out)
    assert lockrange.CONFIRM_BATCH <= lockrange.THREADS


def test_table_when_ready_asks_once_and_refuses_a_garbled_table():
    calls = []

    def get():
        calls.append(1)
        return {0: -0.06, 16: 0.0, 31: 0.06}

    table = lockrange.table_when_ready(get)
    assert table() == table() == {0: -0.06, 16: 0.0, 31: 0.06}
    assert len(calls) == 1
    with pytest.raises(Exception):
        lockrange.table_when_ready(lambda: {0: float("nan"), 16: 0.0})()


def test_lockrange_takes_the_cf_table_as_it_comes(monkeypatch, tmp_path):
    """A function for the table: each seed gets it once it exists, asked for once."""
    asked, seen = [], []

    def seed_run(corner, folder, seed, texts, scale, table, level_step):
        seen.append((seed, table()[31]))
        return {"seed": seed, "margin_mv": 30.0 + seed, "margin16_mv": 10.0,
                "margin_level_mv": 20.0, "level": 8, "osc_flips": 1, "vt_lock_run": True,
                "cf": 16}

    def later():
        asked.append(1)
        return {0: -0.0624, 16: 0.0, 31: 0.0585}

    monkeypatch.setattr(lockrange, "run_seed", seed_run)
    out = lockrange.measure_lockrange(Corner(), tmp_path, later, seeds=(2, 1), threads=2,
                                      scale=fake_scale(tmp_path), level_step=-0.053)
    assert sorted(seen) == [(1, 0.0585), (2, 0.0585)] and len(asked) == 1
    assert out["lockrange_margin_min_mv"] == 31.0


def test_cf_step_scale_from_the_seeds_level_step_and_vx():
    # level 10 moved the ratio by half the table's two steps; V_X 20 mV below the sample's
    first, second = {"ratio": 1.10}, {"ratio": 1.10 - 2 * 0.053 * 0.5, "vx_v": 0.35}
    scale = lockrange.cf_step_scale(first, second, 10, -0.053, 0.37, 0.7)
    assert scale == pytest.approx(0.5 * 0.35 / 0.33)
    # at level 8 the two runs are one: V_X alone
    assert lockrange.cf_step_scale(first, {"ratio": 1.10, "vx_v": 0.37}, 8, -0.053, 0.37,
                                   0.7) == pytest.approx(1.0)
    assert lockrange.cf_step_scale(first, {"ratio": 1.10, "vx_v": 0.42}, 8, -0.053, 0.37,
                                   0.7) == pytest.approx(0.28 / 0.33)
    # below level 8 the ratio rises: the same gain from the other side
    up = {"ratio": 1.10 + 0.053 * 1.5, "vx_v": 0.37}
    assert lockrange.cf_step_scale(first, up, 7, -0.053, 0.37, 0.7) == pytest.approx(1.5)
    # held within the calibration's limits, both ends
    low, high = lockrange.calibration.TRIM_GAIN_LIMITS
    far = {"ratio": 1.10 - 2 * 0.053 * 5, "vx_v": 0.37}
    assert lockrange.cf_step_scale(first, far, 10, -0.053, 0.37, 0.7) == pytest.approx(high)
    wrong = {"ratio": 1.10 + 0.01, "vx_v": 0.37}
    assert lockrange.cf_step_scale(first, wrong, 10, -0.053, 0.37, 0.7) == pytest.approx(low)


def test_cf_step_scale_refuses_garbled_figures():
    good = ({"ratio": 1.1}, {"ratio": 1.05, "vx_v": 0.35}, 10, -0.053, 0.37, 0.7)
    lockrange.cf_step_scale(*good)
    for bad in (({}, *good[1:]), (good[0], {"ratio": 1.05}, *good[2:]),
                (*good[:3], 0.053, *good[4:]), (*good[:3], float("nan"), *good[4:]),
                (*good[:4], 0.9, 0.7), (*good[:4], "x", 0.7), (None, *good[1:])):
        with pytest.raises(lockrange.BenchError):
            lockrange.cf_step_scale(*bad)


def test_lockrange_needs_the_level_step(tmp_path):
    with pytest.raises(lockrange.BenchError):
        lockrange.measure_lockrange(Corner(), tmp_path, {0: -0.06, 16: 0.0, 31: 0.06},
                                    seeds=(1,), threads=1, scale=fake_scale(tmp_path))
