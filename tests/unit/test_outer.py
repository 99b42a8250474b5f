# ------------------------------------------------------------------------------
# test_outer.py  Outer loop, bias and monitor figures
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
import outer  # noqa: E402


# ------------------------------------------------------------------------------
# pump mismatch
# ------------------------------------------------------------------------------
def sweep():
    v_out = np.linspace(0.2, 0.5, 31)
    i_up = np.full_like(v_out, 5e-6)
    i_dn = np.full_like(v_out, 5e-6)
    return v_out, i_up, i_dn


def test_mismatch_known_value():
    v_out, i_up, i_dn = sweep()
    i_up[15] = 5.2e-6
    worst, where = outer.mismatch_worst_pct(v_out, i_up, i_dn, 0.26, 0.44)
    assert worst == pytest.approx(0.2 / 5.1 * 100, rel=1e-6)
    assert where == pytest.approx(v_out[15])


def test_mismatch_worst_picked_in_both_orders():
    v_out, i_up, i_dn = sweep()
    i_up[8], i_dn[20] = 5.1e-6, 5.3e-6
    worst, where = outer.mismatch_worst_pct(v_out, i_up, i_dn, 0.26, 0.44)
    assert worst == pytest.approx(0.3 / 5.15 * 100, rel=1e-6)
    assert where == pytest.approx(v_out[20])

    v_out, i_up, i_dn = sweep()
    i_up[8], i_dn[20] = 5.3e-6, 5.1e-6
    worst, where = outer.mismatch_worst_pct(v_out, i_up, i_dn, 0.26, 0.44)
    assert worst == pytest.approx(0.3 / 5.15 * 100, rel=1e-6)
    assert where == pytest.approx(v_out[8])


def test_mismatch_ignores_points_outside_window():
    v_out, i_up, i_dn = sweep()
    i_up[0] = 2.5e-6
    worst, _ = outer.mismatch_worst_pct(v_out, i_up, i_dn, 0.26, 0.44)
    assert worst == pytest.approx(0.0)


def test_mismatch_rejects_bad_input():
    v_out, i_up, i_dn = sweep()
    with pytest.raises(outer.BenchError):
        outer.mismatch_worst_pct(v_out, i_up, -i_dn, 0.26, 0.44)
    with pytest.raises(outer.BenchError):
        outer.mismatch_worst_pct(v_out, i_up[:-1], i_dn, 0.26, 0.44)
    with pytest.raises(outer.BenchError):
        outer.mismatch_worst_pct(v_out, i_up, i_dn, 0.6, 0.7)
    i_up[3] = np.nan
    with pytest.raises(outer.BenchError):
        outer.mismatch_worst_pct(v_out, i_up, i_dn, 0.26, 0.44)


# ------------------------------------------------------------------------------
# charge and PFD gain
# ------------------------------------------------------------------------------
def test_charge_of_a_pulse():
    time = np.linspace(0.0, 4e-9, 4001)
    current = np.where((time >= 1e-9) & (time < 1.1e-9), 5e-6, 0.0)
    assert outer.charge_between(time, current, 0.5e-9, 3.5e-9) == pytest.approx(5e-16, rel=0.01)
    assert outer.charge_between(time, -current, 0.5e-9, 3.5e-9) == pytest.approx(-5e-16, rel=0.01)
    with pytest.raises(outer.BenchError):
        outer.charge_between(time, current, 3e-9, 5e-9)


def test_gain_faults_none_for_a_linear_detector():
    errors = [0.0, 5, -5, 20, -20, 100, -100]
    charges = [5e-6 * e * 1e-12 for e in errors]
    assert outer.gain_faults(errors, charges) == 0
    # the order the errors come in does not matter
    assert outer.gain_faults(errors[::-1], charges[::-1]) == 0


def test_gain_faults_counts_swapped_sign_dead_zone_and_offset():
    errors = np.array([0.0, 5, -5, 20, -20, 100, -100])
    charges = 5e-6 * errors * 1e-12
    # every sign wrong and every step falling
    assert outer.gain_faults(errors, -charges) == 6 + 6
    # +-5 ps give nothing: two wrong signs, two flat steps
    dead = np.where(np.abs(errors) <= 5, 0.0, charges)
    assert outer.gain_faults(errors, dead) == 4
    # 8 ps of offset: -5 ps reads positive
    assert outer.gain_faults(errors, charges + 5e-6 * 8e-12) == 1
    assert outer.gain_faults(errors, charges - 5e-6 * 8e-12) == 1
    # one step that falls, in either place
    bent = charges.copy()
    bent[3] = charges[1] * 0.5               # +20 ps below +5 ps
    assert outer.gain_faults(errors, bent) == 1
    bent = charges.copy()
    bent[4] = charges[2] * 0.5               # -20 ps above -5 ps
    assert outer.gain_faults(errors, bent) == 1


def test_gain_faults_rejects_garbled_input():
    with pytest.raises(outer.BenchError):
        outer.gain_faults([0.0, 5.0], [1.0])
    with pytest.raises(outer.BenchError):
        outer.gain_faults([0.0, 0.0], [1.0, 2.0])
    with pytest.raises(outer.BenchError):
        outer.gain_faults([5.0, -5.0], [1.0, np.nan])
    with pytest.raises(outer.BenchError):
        outer.gain_faults([0.0], [0.0])


def test_high_pulses_width():
    time = np.linspace(0.0, 4e-9, 40001)
    value = np.where((time >= 1e-9) & (time < 1.125e-9), 0.7, 0.0)
    widths = outer.high_pulses(time, value, 0.35, 0.0, 4e-9)
    assert widths == pytest.approx([125e-12], abs=0.2e-12)
    assert outer.high_pulses(time, 0.7 - value, 0.35, 0.0, 4e-9).size == 0


# ------------------------------------------------------------------------------
# ripple and spur
# ------------------------------------------------------------------------------
def test_fundamental_of_a_known_sine_with_drift():
    time = np.linspace(0.0, 24e-9, 24001)
    value = 0.35 + 1e-3 * time / 24e-9 + 2e-6 * np.sin(2 * np.pi * 250e6 * time + 0.3)
    value += 1e-6 * np.sin(2 * np.pi * 500e6 * time)
    amplitude = outer.fundamental_amplitude(time, value, 250e6, 4)
    assert amplitude == pytest.approx(2e-6, rel=0.02)


def test_fundamental_not_taken_from_the_harmonic():
    time = np.linspace(0.0, 16e-9, 16001)
    value = 4e-6 * np.sin(2 * np.pi * 500e6 * time)
    assert outer.fundamental_amplitude(time, value, 250e6, 4) < 0.1e-6


def test_fundamental_rejects_bad_input():
    time = np.linspace(0.0, 8e-9, 801)
    value = np.sin(2 * np.pi * 250e6 * time)
    with pytest.raises(outer.BenchError):
        outer.fundamental_amplitude(time, value, 250e6, 4)
    with pytest.raises(outer.BenchError):
        outer.fundamental_amplitude(time, value, 250e6, 1.5)
    with pytest.raises(outer.BenchError):
        outer.fundamental_amplitude(time[::-1], value, 250e6, 1)


def test_spur_known_value():
    # 4 GHz/V x 25 uV / 500 MHz = 2e-4, -73.98 dBc
    assert outer.spur_dbc(4e9, 25e-6, 250e6) == pytest.approx(20 * math.log10(2e-4))
    assert outer.spur_dbc(4e9, 50e-6, 250e6) == pytest.approx(
        outer.spur_dbc(4e9, 25e-6, 250e6) + 6.0206, abs=1e-3)
    with pytest.raises(outer.BenchError):
        outer.spur_dbc(4e9, 0.0, 250e6)


# ------------------------------------------------------------------------------
# monitor threshold and buffer delay
# ------------------------------------------------------------------------------
def monitor_case(threshold, falling=True):
    time = np.arange(0.0, 120e-9, 10e-12)
    clock = np.where(((time - 1e-9) % 4e-9) < 2e-9, 0.7, 0.0) * (time >= 1e-9)
    ramp = 0.15 + 0.08 * time / 120e-9
    edges = 1e-9 + 4e-9 * np.arange(30)
    decided = edges[np.interp(edges, time, ramp) > threshold][0]
    high = time < decided + 50e-12
    output = np.where(high if falling else ~high, 0.7, 0.0)
    return time, clock, ramp, output


def test_threshold_taken_at_the_clock_edge():
    time, clock, ramp, output = monitor_case(0.19)
    found = outer.input_at_decision(time, clock, ramp, output, 0.35, "fall", 5e-9, 119e-9)
    assert 0.19 < found < 0.19 + 0.08 * 4e-9 / 120e-9 + 1e-6


def test_threshold_needs_the_right_edge():
    time, clock, ramp, output = monitor_case(0.19)
    with pytest.raises(outer.BenchError):
        outer.input_at_decision(time, clock, ramp, output, 0.35, "rise", 5e-9, 119e-9)
    with pytest.raises(outer.BenchError):
        outer.input_at_decision(time, clock, ramp, np.full_like(ramp, 0.7), 0.35, "fall",
                                5e-9, 119e-9)


def test_edge_delays_known():
    time = np.linspace(0.0, 10e-9, 100001)
    source = np.where((time % 4e-9) < 2e-9, 0.7, 0.0)
    output = np.where(((time - 30e-12) % 4e-9) < 2e-9, 0.7, 0.0)
    rise = outer.edge_delays(time, source, output, 0.35, "rise", 1e-9)
    assert rise == pytest.approx(np.full(rise.size, 30e-12), abs=0.2e-12)
    with pytest.raises(outer.BenchError):
        outer.edge_delays(time, source, np.zeros_like(source), 0.35, "rise", 1e-9)


def test_clock_expr_rejects_overlapping_offsets():
    text = outer.clock_expr(1e-9, 4e-9, [0.0, 5e-12], 0.7)
    assert text.count("tanh") == 4
    with pytest.raises(outer.BenchError):
        outer.clock_expr(1e-9, 4e-9, [0.0, 1.5e-9], 0.7)


# ------------------------------------------------------------------------------
# outer filter fit
# ------------------------------------------------------------------------------
def filter_impedance(freq, r, c1, c2):
    s = 2j * np.pi * freq
    return 1 / (s * c2 + s * c1 / (1 + s * r * c1))


LF_FREQ = np.logspace(4, math.log10(3e8), 90)


def test_filter_fit_known_answer():
    z = filter_impedance(LF_FREQ, 7e3, 300e-12, 5e-12)
    assert outer.fit_lf_outer(LF_FREQ, z) == pytest.approx((7e3, 300e-12, 5e-12), rel=1e-6)


def test_filter_fit_tells_the_capacitors_apart():
    # C1 and C2 exchanged, and R doubled: each comes back where it was put
    z = filter_impedance(LF_FREQ, 14e3, 5e-12, 300e-12)
    assert outer.fit_lf_outer(LF_FREQ, z) == pytest.approx((14e3, 5e-12, 300e-12), rel=1e-6)
    z = filter_impedance(LF_FREQ, 7e3, 150e-12, 10e-12)
    assert outer.fit_lf_outer(LF_FREQ, z) == pytest.approx((7e3, 150e-12, 10e-12), rel=1e-6)


def test_filter_fit_survives_small_ripple():
    rng = np.random.default_rng(7)
    z = filter_impedance(LF_FREQ, 7e3, 300e-12, 5e-12)
    z = z * (1 + 0.002 * rng.standard_normal(LF_FREQ.size))
    r, c1, c2 = outer.fit_lf_outer(LF_FREQ, z)
    assert (r, c1, c2) == pytest.approx((7e3, 300e-12, 5e-12), rel=0.02)


@pytest.mark.parametrize("case", ["resistor", "nan", "short", "text", "zero"])
def test_filter_fit_rejects_what_is_not_the_filter(case):
    freq = LF_FREQ
    z = filter_impedance(freq, 7e3, 300e-12, 5e-12)
    if case == "resistor":
        z = np.full(freq.size, 7e3 + 0j)
    elif case == "nan":
        z[10] = np.nan
    elif case == "short":
        freq, z = freq[:2], z[:2]
    elif case == "text":
        freq = ["a"] * freq.size
    elif case == "zero":
        z[5] = 0
    with pytest.raises(outer.BenchError):
        outer.fit_lf_outer(freq, z)


# ------------------------------------------------------------------------------
# bias start-up
# ------------------------------------------------------------------------------

def _bias_wave(start_at, level):
    """A current that is zero until start_at, then level."""
    time = np.linspace(0.0, 1.3e-6, 13001)
    return time, np.where(time >= start_at, level, 0.0)


def test_start_faults_none_when_every_output_starts():
    time, icp = _bias_wave(130e-9, 5e-6)
    _, iota = _bias_wave(140e-9, 10e-6)
    faults, finals = outer.start_faults(time, {"icp": icp, "iota": iota},
                                        {"icp": 5e-6, "iota": 10e-6}, 120e-9, 1.2e-6, 1.0)
    assert faults == 0
    assert finals["icp"] == pytest.approx(5e-6)
    assert finals["iota"] == pytest.approx(10e-6)


def test_start_faults_counts_a_dead_a_weak_and_a_late_output():
    nominals = {"icp": 5e-6, "iota": 10e-6}
    time, good = _bias_wave(130e-9, 10e-6)
    # a dead output, in either place
    for currents in ({"icp": np.zeros_like(time), "iota": good},
                     {"icp": np.zeros_like(time) + 5e-6, "iota": np.zeros_like(time)}):
        assert outer.start_faults(time, currents, nominals, 120e-9, 1.2e-6, 1.0)[0] == 1
    # just over half the nominal starts, just under does not; resistance 2x halves the limit
    _, icp = _bias_wave(130e-9, 2.6e-6)
    assert outer.start_faults(time, {"icp": icp}, {"icp": 5e-6}, 120e-9, 1.2e-6, 1.0)[0] == 0
    _, icp = _bias_wave(130e-9, 2.4e-6)
    assert outer.start_faults(time, {"icp": icp}, {"icp": 5e-6}, 120e-9, 1.2e-6, 1.0)[0] == 1
    assert outer.start_faults(time, {"icp": icp}, {"icp": 5e-6}, 120e-9, 1.2e-6, 2.0)[0] == 0
    # the wrong sign is a fault
    _, icp = _bias_wave(130e-9, -5e-6)
    assert outer.start_faults(time, {"icp": icp}, {"icp": 5e-6}, 120e-9, 1.2e-6, 1.0)[0] == 1
    # starting 1.03 us after the enable, past the check 1 us after it, is too late
    _, late = _bias_wave(1.15e-6, 5e-6)
    assert outer.start_faults(time, {"icp": late}, {"icp": 5e-6}, 120e-9, 1.2e-6, 1.0)[0] == 1


def test_start_faults_rejects_garbled_input():
    time, icp = _bias_wave(130e-9, 5e-6)
    with pytest.raises(outer.BenchError):
        outer.start_faults(time, {"icp": icp}, {"icp": 5e-6, "iota": 10e-6}, 120e-9, 1.2e-6, 1.0)
    with pytest.raises(outer.BenchError):
        outer.start_faults(time, {}, {}, 120e-9, 1.2e-6, 1.0)
    with pytest.raises(outer.BenchError):
        outer.start_faults(time, {"icp": icp[:-5]}, {"icp": 5e-6}, 120e-9, 1.2e-6, 1.0)
    with pytest.raises(outer.BenchError):
        outer.start_faults(time, {"icp": np.full_like(time, np.nan)}, {"icp": 5e-6}, 120e-9,
                           1.2e-6, 1.0)
    with pytest.raises(outer.BenchError):
        outer.start_faults(time, {"icp": icp}, {"icp": 5e-6}, 120e-9, 1.2e-6, 0.0)
