# ------------------------------------------------------------------------------
# test_ring_div.py  Ring, divider and duty bench figures
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
import ring_div  # noqa: E402
from ring_div import BenchError  # noqa: E402

GHZ = 1e9


def ladder(centre_ghz, step=0.9, bands=6, spread=0.15):
    """Bands at centre, centre*step, ... each +-spread around its centre."""
    table = {}
    for code in range(bands):
        centre = centre_ghz * step ** code * GHZ
        table[code] = [(0.15, centre * (1 - spread)), (0.55, centre * (1 + spread))]
    return table


# band overlap
def test_overlap_known():
    table = ladder(5.0, step=0.9)
    # slower band top 0.9*1.15, faster band bottom 0.85: (1.035 - 0.85) / 1.035
    assert ring_div.overlap_min_pct(table) == pytest.approx(100 * (1.035 - 0.85) / 1.035, rel=1e-9)


def test_overlap_gap_is_negative():
    table = ladder(5.0, step=0.6)
    assert ring_div.overlap_min_pct(table) < 0


def test_overlap_picks_worst_in_both_orders():
    table = ladder(5.0, step=0.9)
    tight = dict(table)
    tight[3] = [(0.15, table[3][0][1]), (0.55, table[2][0][1] * 1.01)]
    worst_late = ring_div.overlap_min_pct(tight)
    tight = dict(table)
    tight[1] = [(0.15, table[1][0][1]), (0.55, table[0][0][1] * 1.01)]
    worst_early = ring_div.overlap_min_pct(tight)
    assert worst_late == pytest.approx(100 * 0.01 / 1.01, rel=1e-6)
    assert worst_early == pytest.approx(100 * 0.01 / 1.01, rel=1e-6)


def test_overlap_ignores_bands_outside_range():
    table = ladder(5.0, step=0.9, bands=20)
    # a gap far below 3.25 GHz must not count
    table[19] = [(0.15, 0.5 * GHZ), (0.55, 0.6 * GHZ)]
    assert ring_div.overlap_min_pct(table) > 0


def test_overlap_missing_band_raises():
    table = ladder(5.0)
    del table[3]
    with pytest.raises(BenchError):
        ring_div.overlap_min_pct(table)


# range read over the part of V_CTRL that OTA2 reaches
def linear_ladder(centre_ghz, step=0.9, bands=6, gain=1.0):
    """Bands linear in control about their centre at 0.35 V, at the five points."""
    table = {}
    for code in range(bands):
        centre = centre_ghz * step ** code * GHZ
        table[code] = [(v, centre * (1 + gain * (v - 0.35))) for v in ring_div.V_FIVE]
    return table


def test_range_ends_from_the_table_and_from_a_run():
    table = linear_ladder(5.0)
    ends = ring_div.range_ends(table, {}, 0.15, 0.55)
    assert ends[0] == pytest.approx((5.0 * 0.8 * GHZ, 5.0 * 1.2 * GHZ))
    run = {(code, 0.50): 1.0 * GHZ + code for code in table}
    ends = ring_div.range_ends(table, run, 0.25, 0.50)
    assert ends[2] == pytest.approx((5.0 * 0.81 * 0.9 * GHZ, 1.0 * GHZ + 2))
    with pytest.raises(BenchError):
        ring_div.range_ends(table, {}, 0.15, 0.50)


def test_overlap_over_a_narrower_range_is_smaller():
    table = linear_ladder(5.0, step=0.9, gain=1.0)
    full = ring_div.ends_overlap_min_pct(ring_div.range_ends(table, {}, 0.15, 0.55))
    # slower top 0.9 * 1.2, faster bottom 0.8
    assert full == pytest.approx(100 * (1.08 - 0.8) / 1.08, rel=1e-9)
    assert ring_div.overlap_min_pct(table) == pytest.approx(full, rel=1e-12)
    run = {(code, 0.45): f for code in table for v, f in table[code] if v == 0.45}
    narrow = ring_div.ends_overlap_min_pct(ring_div.range_ends(table, run, 0.15, 0.45))
    assert narrow == pytest.approx(100 * (0.9 * 1.1 - 0.8) / (0.9 * 1.1), rel=1e-9)


def test_ends_overlap_rejects_a_band_that_does_not_rise():
    ends = {0: (4.0 * GHZ, 6.0 * GHZ), 1: (3.6 * GHZ, 3.0 * GHZ)}
    with pytest.raises(BenchError):
        ring_div.ends_overlap_min_pct(ends)
    with pytest.raises(BenchError):
        ring_div.ends_overlap_min_pct({0: (4.0 * GHZ, np.nan)})


def test_reached_range_checked():
    assert ring_div.reached_range(None) == (ring_div.V_LOW, ring_div.V_HIGH)
    assert ring_div.reached_range((0.15, 0.515)) == (0.15, 0.515)
    for bad in ((0.4, 0.55), (0.15, 0.3), (0.55, 0.15), (0.15,), "low", (np.nan, 0.5),
                (0.0, 0.5)):
        with pytest.raises(BenchError):
            ring_div.reached_range(bad)


def test_band_ends_missing_end_raises():
    with pytest.raises(BenchError):
        ring_div.band_ends({0: [(0.15, 4e9), (0.45, 5e9)]}, 0)


def test_band_curve_garbled_raises():
    with pytest.raises(BenchError):
        ring_div.band_curve({0: [(0.15, float("nan")), (0.55, 5e9)]}, 0)
    with pytest.raises(BenchError):
        ring_div.band_curve({0: [(0.15, 4e9)]}, 0)


# band pick and gain
def five_point(f_mid, gain_hz_per_v):
    return [(v, f_mid + gain_hz_per_v * (v - 0.35)) for v in ring_div.V_FIVE]


def test_pick_band_nearest_mid():
    table = {4: five_point(5.2e9, 3e9), 5: five_point(4.7e9, 3e9), 6: five_point(4.2e9, 3e9)}
    assert ring_div.pick_band(table, 4.75e9) == 5
    assert ring_div.pick_band(table, 4.3e9) == 6


def test_gain_at_linear_band():
    table = {7: five_point(4.75e9, 3.6e9)}
    assert ring_div.gain_at(table, 7) == pytest.approx(3.6e9, rel=1e-6)


def test_gain_sign_and_factor():
    table = {7: five_point(4.75e9, 1.8e9)}
    gain = ring_div.gain_at(table, 7)
    assert 1.5e9 < gain < 2.1e9


def test_gain_falling_band_raises():
    table = {7: five_point(4.75e9, -3e9)}
    with pytest.raises(BenchError):
        ring_div.gain_at(table, 7)


def test_gain_target_out_of_band_raises():
    table = {7: five_point(3.0e9, 1e9)}
    with pytest.raises(BenchError):
        ring_div.gain_at(table, 7)


def test_gain_max_both_orders():
    steep = {1: five_point(4.75e9, 6e9)}
    flat = {2: five_point(4.0e9, 2e9)}
    table = {**steep, **flat}
    assert ring_div.gain_max(table, [1, 2]) == pytest.approx(6e9, rel=1e-6)
    assert ring_div.gain_max(table, [2, 1]) == pytest.approx(6e9, rel=1e-6)


def test_predict_period_linear():
    calibration = [(0, 8e9), (31, 2e9)]
    f15 = ring_div.predict(calibration, 15)
    assert 1 / f15 == pytest.approx(1 / 8e9 + 15 * (1 / 2e9 - 1 / 8e9) / 31, rel=1e-9)


# divider figures
def pulses(ratio, f_in, count, start=0.0):
    return start + np.arange(count) * ratio / f_in


def test_divides_right_known():
    assert ring_div.divides_right(pulses(19, 4.75e9, 8), 4.75e9, 19)


def test_divides_right_catches_wrong_count():
    edges = pulses(19, 4.75e9, 8)
    assert not ring_div.divides_right(edges, 4.75e9, 18)
    assert not ring_div.divides_right(edges, 4.75e9, 38)
    edges[-1] += 1 / 4.75e9
    assert not ring_div.divides_right(edges, 4.75e9, 19)


def test_divides_right_too_few_edges_raises():
    with pytest.raises(BenchError):
        ring_div.divides_right(pulses(19, 4.75e9, 3), 4.75e9, 19)


def square(period, high, count, step=1e-12, vdd=0.7):
    time = np.arange(0.0, period * count, step)
    return time, np.where((time % period) < high, vdd, 0.0)


def test_high_low_times_known():
    time, value = square(4e-9, 1.2e-9, 5)
    high, low = ring_div.high_low_times(time, value, 0.35)
    assert high == pytest.approx(1.2e-9, abs=2e-12)
    assert low == pytest.approx(2.8e-9, abs=2e-12)


def test_high_low_not_swapped():
    time, value = square(4e-9, 3.0e-9, 5)
    high, low = ring_div.high_low_times(time, value, 0.35)
    assert high > low


def test_edge_times_known():
    time = np.arange(0.0, 200e-12, 0.1e-12)
    ramp = np.clip((time - 50e-12) / 20e-12, 0, 1) * 0.7
    rise = ring_div.edge_times(time, ramp, 0.35, "rise")
    assert rise[0] == pytest.approx(16e-12, rel=1e-2)


def test_delay_known_and_resolved():
    clk = np.arange(0, 40) * 210e-12
    div = clk[[5, 24]] + 80e-12
    assert ring_div.clock_to_out_delay(clk, div, skip=0) == pytest.approx(80e-12)
    # 290 ps at a 210 ps clock reads as 80 ps; a slow run restores the whole period
    assert ring_div.resolve_delay(80e-12, 210e-12, 285e-12) == pytest.approx(290e-12)
    assert ring_div.resolve_delay(80e-12, 210e-12, 85e-12) == pytest.approx(80e-12)


def test_delay_garbled_raises():
    with pytest.raises(BenchError):
        ring_div.resolve_delay(-1e-12, 210e-12, 80e-12)
    with pytest.raises(BenchError):
        ring_div.clock_to_out_delay([1e-9], [0.5e-9], skip=0)


def test_ratio_levels():
    levels = ring_div._ratio_levels(19, 0.7)
    assert [levels[f"vn{b}"] for b in range(5)] == [0.7, 0.7, 0.0, 0.0, 0.7]
    with pytest.raises(BenchError):
        ring_div._ratio_levels(7, 0.7)


# mismatch copies
SUBCKT = """* banner
.subckt nokit_cell VDD VSS A Y
Nmp1 Y A VDD VDD pmos_lvt nfin=2 l=20n  $ pull-up

Nmn1 Y A VSS VSS nmos_lvt nfin=2 l=20n
Cw_x Y VSS {wire_ff*1f}
.ends nokit_cell
"""


def test_mismatch_copy_every_device():
    rng = np.random.default_rng(1)
    text, offsets = ring_div.mismatch_copy(SUBCKT, "nokit_cell", "_s1", rng, 0.015)
    assert ".subckt nokit_cell_s1 VDD VSS A Y" in text
    assert text.count("delvtrand=") == 2 == len(offsets)
    assert ".ends nokit_cell_s1" in text
    assert "$ pull-up" in text
    assert "Cw_x Y VSS {wire_ff*1f}" in text


def test_mismatch_copy_seeded_and_scaled():
    first = ring_div.mismatch_copy(SUBCKT, "nokit_cell", "_a", np.random.default_rng(3), 0.015)[1]
    again = ring_div.mismatch_copy(SUBCKT, "nokit_cell", "_a", np.random.default_rng(3), 0.015)[1]
    double = ring_div.mismatch_copy(SUBCKT, "nokit_cell", "_a", np.random.default_rng(3), 0.030)[1]
    assert first == again
    assert np.allclose(double, 2 * np.array(first))


def test_mismatch_copy_garbled_raises():
    with pytest.raises(BenchError):
        ring_div.mismatch_copy("Nmn1 a b c d nmos_lvt\n", "nokit_cell", "_s1", np.random.default_rng(1), 0.015)
    with pytest.raises(BenchError):
        ring_div.mismatch_copy(".subckt nokit_cell A\nR1 A 0 1k\n.ends\n", "nokit_cell", "_s1",
                               np.random.default_rng(1), 0.015)


def fake_duty_runs(monkeypatch, ran, fail_seed=None):
    """The duty bench's runs replaced: seed s gives a 4 GHz square wave of duty
    (46 + s / 4) %, so the worst duties are seed 1's 46.25 % and seed 16's 50 %."""
    monkeypatch.setattr(ring_div, "check_delvtrand", lambda corner, folder: None)
    monkeypatch.setattr(ring_div, "duty_operating_points",
                        lambda corner, folder: [(4e9, 8, 0.35)])

    def runs(corner, folder, name, body, plans, vectors):
        seed = int(name.replace("duty_seed", ""))
        ran.append(seed)
        if seed == fail_seed:
            raise BenchError(f"{name}: stalled")
        t = np.arange(0, ring_div.DUTY_SETTLE + 8 / 4e9, 1e-13)
        high = ((t * 4e9) % 1.0) < (0.46 + seed / 400)
        return [{"scale": t, "v(out)": np.where(high, 0.7, 0.0)}]
    monkeypatch.setattr(ring_div, "robust_runs", runs)


def test_run_duty_runs_every_seed_side_by_side_and_keeps_their_order(monkeypatch, tmp_path):
    corner = type("C", (), {"vdd": 0.7, "vth_sigma": 0.015})()
    ran = []
    fake_duty_runs(monkeypatch, ran)
    out = ring_div.run_duty(corner, tmp_path)
    assert sorted(ran) == list(ring_div.DUTY_SEEDS)
    assert out["samples"] == 16.0
    assert out["duty_min_pct"] == pytest.approx(46.25, abs=0.05)
    assert out["duty_max_pct"] == pytest.approx(50.0, abs=0.05)
    # the duties in seed order, whatever order the runs ended in
    assert np.all(np.diff(out["_duties"]) > 0)


def test_run_duty_fails_when_a_seed_fails(monkeypatch, tmp_path):
    corner = type("C", (), {"vdd": 0.7, "vth_sigma": 0.015})()
    fake_duty_runs(monkeypatch, [], fail_seed=7)
    with pytest.raises(BenchError):
        ring_div.run_duty(corner, tmp_path)


# divider count faults
def test_count_faults_known():
    right = {ratio: True for ratio in range(13, 20)}
    assert ring_div.count_faults(right) == 0
    assert ring_div.count_faults({**right, 13: False}) == 1
    assert ring_div.count_faults({**right, 19: False, 14: False}) == 2
    assert ring_div.count_faults({ratio: False for ratio in range(13, 20)}) == 7


def test_count_faults_needs_every_ratio():
    right = {ratio: True for ratio in range(13, 20)}
    with pytest.raises(BenchError):
        ring_div.count_faults({ratio: True for ratio in range(14, 20)})
    with pytest.raises(BenchError):
        ring_div.count_faults({**right, 20: True})
    with pytest.raises(BenchError):
        ring_div.count_faults({})
    with pytest.raises(BenchError):
        ring_div.count_faults({**right, 15: 0.0})


# ngspice errors in a run of several plans
STALL_LOG = ("Initial Transient Solution\n"
             "doAnalyses: TRAN:  Timestep too small; time = 1.6e-09, timestep = 6.25e-24: "
             "trouble with node \"xring.vbp\"\n\ntran simulation(s) aborted\n"
             "Warning: singular matrix:  check nodes n.xring.nmp1#t and vdd#branch\n")


def _fake_run(monkeypatch, log_text, rows, code=0):
    """spice.run_deck replaced: writes the log, and each plan's data with rows up to its stop."""
    def run_deck(corner, folder, name, body, analysis, vectors, options="", extra_control=""):
        folder = Path(folder)
        (folder / f"{name}.log").write_text(log_text)
        for index, stop in enumerate(rows):
            times = np.linspace(0.0, stop, 5)
            text = "time v(out)\n" + "\n".join(f"{t:.6e} 0.1" for t in times) + "\n"
            (folder / f"{name}_{index}.dat").write_text(text)
        if code:
            raise ring_div.spice.SimError(f"{name}: ngspice exit {code}; see the log")
        raise ring_div.spice.SimError(f"{name}: no data written; see the log")
    monkeypatch.setattr(ring_div.spice, "run_deck", run_deck)


PLANS = [([], 1e-12, 1e-9, False), ([], 1e-12, 2e-9, False)]


def test_deck_once_passes_a_stall_on_to_the_retry(tmp_path, monkeypatch):
    _fake_run(monkeypatch, STALL_LOG, [1e-9, 1.2e-9])
    found = ring_div._deck_once(None, tmp_path, "ring_x", "", PLANS, ["v(out)"], 1.0, "")
    assert found[0] is not None and found[1] is None


def test_deck_once_passes_a_stall_of_the_last_plan_on_to_the_retry(tmp_path, monkeypatch):
    # a stall in the last analysis ends batch mode with exit 1 and an empty-netlist error
    aftermath = STALL_LOG + "Error: incomplete or empty netlist\nno simulations run!\n"
    _fake_run(monkeypatch, aftermath, [0.5e-9, 1.2e-9], code=1)
    found = ring_div._deck_once(None, tmp_path, "ring_x", "", PLANS, ["v(out)"], 1.0, "")
    assert found[0] is None and found[1] is None
    _fake_run(monkeypatch, aftermath, [1e-9, 1.2e-9], code=1)
    found = ring_div._deck_once(None, tmp_path, "ring_x", "", PLANS, ["v(out)"], 1.0, "")
    assert found[0] is not None and found[1] is None


def test_deck_once_fails_on_an_ngspice_error(tmp_path, monkeypatch):
    # a failed alter leaves the run at its old setting and every plan complete
    for text in ("Error: no such device or model name vbn3\n", STALL_LOG + "ERROR: fatal\n",
                 "error on line 12\n", "Error: incomplete or empty netlist\n"):
        _fake_run(monkeypatch, text, [1e-9, 2e-9])
        with pytest.raises(BenchError):
            ring_div._deck_once(None, tmp_path, "ring_x", "", PLANS, ["v(out)"], 1.0, "")


def test_deck_once_fails_on_an_exit_code_or_no_log(tmp_path, monkeypatch):
    _fake_run(monkeypatch, "", [1e-9, 2e-9], code=1)
    with pytest.raises(BenchError):
        ring_div._deck_once(None, tmp_path, "ring_x", "", PLANS, ["v(out)"], 1.0, "")

    def silent(corner, folder, name, *args, **options):
        raise ring_div.spice.SimError(f"{name}: no data written")
    monkeypatch.setattr(ring_div.spice, "run_deck", silent)
    with pytest.raises(BenchError):
        ring_div._deck_once(None, tmp_path / "empty", "ring_y", "", PLANS, ["v(out)"], 1.0, "")


def test_robust_runs_does_not_retry_an_error(tmp_path, monkeypatch):
    calls = []
    _fake_run(monkeypatch, "Error: no such vector v(outx)\n", [1e-9, 2e-9])
    inner = ring_div.spice.run_deck

    def counted(*args, **options):
        calls.append(args[2])
        return inner(*args, **options)
    monkeypatch.setattr(ring_div.spice, "run_deck", counted)
    with pytest.raises(BenchError):
        ring_div.robust_runs(None, tmp_path, "ring_x", "", PLANS, ["v(out)"])
    assert calls == ["ring_x"]
