# ------------------------------------------------------------------------------
# test_inner.py  Known-answer tests for the inner loop's fits
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))

import inner  # noqa: E402
import measure  # noqa: E402

FREQ = np.logspace(5, 8, 61)


def integrator(c):
    return -1 / (2j * np.pi * FREQ * c)


def second_stage(tau_2, tau_z, tau_p=None):
    s = 2j * np.pi * FREQ
    h = -(1 + s * tau_z) / (s * tau_2)
    return h if tau_p is None else h / (1 + s * tau_p)


# integrator capacitance

def test_cap_known_and_double():
    assert inner.fit_integrator_cap(FREQ, integrator(40e-12)) == pytest.approx(40e-12, rel=1e-9)
    assert inner.fit_integrator_cap(FREQ, integrator(80e-12)) == pytest.approx(80e-12, rel=1e-9)


def test_cap_behind_a_lag():
    """The amplifier's lag (a pole at 17 MHz, as OTA1's at ss) does not enter C;
    its sign and a factor of two do."""
    lag = 1 / (1 + 1j * FREQ / 17e6)
    assert inner.fit_integrator_cap(FREQ, integrator(40e-12) * lag) == pytest.approx(40e-12,
                                                                                    rel=1e-9)
    assert inner.fit_integrator_cap(FREQ, integrator(80e-12) * lag) == pytest.approx(80e-12,
                                                                                    rel=1e-9)
    with pytest.raises(inner.FitError):
        inner.fit_integrator_cap(FREQ, -integrator(40e-12) * lag)


def test_cap_sign_and_garbage():
    with pytest.raises(inner.FitError):
        inner.fit_integrator_cap(FREQ, -integrator(40e-12))
    bad = integrator(40e-12)
    bad[3] = np.nan
    with pytest.raises(inner.FitError):
        inner.fit_integrator_cap(FREQ, bad)
    with pytest.raises(inner.FitError):
        inner.fit_integrator_cap(FREQ[:-1], integrator(40e-12))


# zero and ripple pole

def test_zero_pole_known():
    tau_p = 1 / (2 * np.pi * 90e6)
    tau_2, tau_z, fitted_p = inner.fit_integrator_zero_pole(FREQ, second_stage(28e-9, 58e-9, tau_p))
    assert tau_2 == pytest.approx(28e-9, rel=0.03)
    assert tau_z == pytest.approx(58e-9, rel=0.03)
    assert fitted_p == pytest.approx(tau_p, rel=0.1)


def test_zero_pole_factor_two():
    tau_p = 1 / (2 * np.pi * 90e6)
    one = inner.fit_integrator_zero_pole(FREQ, second_stage(28e-9, 58e-9, tau_p))
    two = inner.fit_integrator_zero_pole(FREQ, second_stage(56e-9, 58e-9, tau_p))
    assert two[0] / one[0] == pytest.approx(2, rel=0.01)
    assert two[1] == pytest.approx(one[1], rel=0.01)


def test_zero_pole_missing_pole_or_sign_fails():
    with pytest.raises(inner.FitError):
        inner.fit_integrator_zero_pole(FREQ, second_stage(28e-9, 58e-9))
    with pytest.raises(inner.FitError):
        inner.fit_integrator_zero_pole(FREQ, -second_stage(28e-9, 58e-9, 2e-9))
    with pytest.raises(inner.FitError):
        inner.fit_integrator_zero_pole(FREQ[FREQ > 1e7], second_stage(28e-9, 58e-9, 2e-9)[FREQ > 1e7])


# gain trim

def test_gain_steps_both_orders():
    gains = 1.07 ** (np.arange(16) - 8)
    step, span = inner.gain_steps(gains)
    assert step == pytest.approx(7.0, abs=1e-9)
    assert span == pytest.approx(100 * (1 - 1.07 ** -8), rel=1e-9)
    gains_down = 1.07 ** (8 - np.arange(16))
    step_down, span_down = inner.gain_steps(gains_down)
    assert step_down == pytest.approx(100 * (1 - 1 / 1.07), rel=1e-9)
    assert span_down == pytest.approx(100 * (1 - 1.07 ** -7), rel=1e-9)


def test_gain_steps_worst_step_anywhere():
    gains = 1.05 ** (np.arange(16) - 8)
    gains[:3] *= 0.9                     # one big step between codes 2 and 3
    first = inner.gain_steps(gains)[0]
    reversed_first = inner.gain_steps(gains[::-1] * (gains[8] / gains[::-1][8]))[0]
    assert first == pytest.approx(100 * (1.05 / 0.9 - 1), rel=1e-9)
    assert reversed_first == pytest.approx(100 * (1 - 0.9 / 1.05), rel=1e-9)


def test_gain_steps_garbage():
    with pytest.raises(inner.FitError):
        inner.gain_steps(np.ones(15))
    with pytest.raises(inner.FitError):
        inner.gain_steps(np.array([1.0, 1.1] * 8))
    with pytest.raises(inner.FitError):
        inner.gain_steps(np.full(16, np.nan))


# charges

def staircase(steps, period=4e-9, cycles=6, points=400):
    time = np.linspace(0, cycles * period, cycles * points + 1)
    value = 0.35 + np.floor(time / period) * steps
    return time, value, period * np.arange(1, cycles) + period / 2


def test_net_charge_known_sign_double():
    c = 40e-12
    time, v1, edges = staircase(-1e-3)          # added charge lowers v1
    assert inner.net_charge_per_cycle(time, v1, edges, c) == pytest.approx(40e-15, rel=1e-6)
    time, v1, edges = staircase(-2e-3)
    assert inner.net_charge_per_cycle(time, v1, edges, c) == pytest.approx(80e-15, rel=1e-6)
    time, v1, edges = staircase(1e-3)
    assert inner.net_charge_per_cycle(time, v1, edges, c) == pytest.approx(-40e-15, rel=1e-6)


def test_net_charge_garbage():
    time, v1, edges = staircase(-1e-3)
    with pytest.raises(inner.FitError):
        inner.net_charge_per_cycle(time, v1, edges[::-1], 40e-12)
    with pytest.raises(inner.FitError):
        inner.net_charge_per_cycle(time, v1, np.append(edges, 1.0), 40e-12)
    with pytest.raises(measure.MeasureError):
        inner.net_charge_per_cycle(time, v1[:-1], edges, 40e-12)


def test_window_charge_known():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where((time > 2e-9) & (time < 4e-9), 1e-3, 0.0)
    assert inner.window_charge(time, current, 1e-9, 5e-9) == pytest.approx(2e-12, rel=0.01)
    assert inner.window_charge(time, 2 * current, 1e-9, 5e-9) == pytest.approx(4e-12, rel=0.01)
    with pytest.raises(inner.FitError):
        inner.window_charge(time, current, 5e-9, 11e-9)


def test_clvf_error():
    assert inner.clvf_error_pct(7.0, 6.02, 0.98) == pytest.approx(0.0, abs=1e-12)
    assert inner.clvf_error_pct(7.0, 6.1, 0.98) == pytest.approx(100 * 0.08 / 7, rel=1e-9)
    assert inner.clvf_error_pct(7.0, 5.94, 0.98) == pytest.approx(-100 * 0.08 / 7, rel=1e-9)
    with pytest.raises(inner.FitError):
        inner.clvf_error_pct(7.0, -6.0, 0.98)
    with pytest.raises(inner.FitError):
        inner.clvf_error_pct(math.nan, 6.0, 0.98)


# waveforms

def test_sag_worst_in_both_orders():
    time = np.linspace(0, 1, 5)
    assert inner.sag(time, np.array([0.35, 0.34, 0.345, 0.33, 0.35]), 0.35) == pytest.approx(0.02)
    assert inner.sag(time, np.array([0.35, 0.33, 0.345, 0.34, 0.35]), 0.35) == pytest.approx(0.02)
    with pytest.raises(inner.FitError):
        inner.sag(time, np.full(5, 0.35), math.nan)


def test_fundamental_known_with_drift():
    f = 250e6
    time = np.linspace(0, 12 / f, 12001)
    ripple = 1e-3 * np.sin(2 * np.pi * f * time + 0.3)
    assert inner.fundamental(time, 0.35 + ripple, f, 8) == pytest.approx(1e-3, rel=1e-3)
    drift = 0.35 + 2e6 * time
    assert inner.fundamental(time, drift + 2 * ripple, f, 8) == pytest.approx(2e-3, rel=1e-3)
    with pytest.raises(inner.FitError):
        inner.fundamental(time, ripple, f, 20)


def test_spur():
    assert inner.spur_dbc(4e9, 1e-3) == pytest.approx(20 * math.log10(4e6 / 5e8), abs=1e-9)
    assert inner.spur_dbc(4e9, 2e-3) - inner.spur_dbc(4e9, 1e-3) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(inner.FitError):
        inner.spur_dbc(4e9, 0.0)


def test_charge_centroid_known_and_late_pulse():
    time = np.linspace(0, 4e-9, 4001)
    pulse = np.where((time > 1.0e-9) & (time < 1.4e-9), 1e-3, 0.0)
    assert inner.charge_centroid(time, pulse, 0.5e-9, 3.5e-9) == pytest.approx(1.2e-9, abs=2e-12)
    later = np.where((time > 2.0e-9) & (time < 2.4e-9), 1e-3, 0.0)
    assert inner.charge_centroid(time, later, 0.5e-9, 3.5e-9) == pytest.approx(2.2e-9, abs=2e-12)


def test_charge_centroid_empty_window_raises():
    time = np.linspace(0, 4e-9, 4001)
    with pytest.raises(inner.FitError):
        inner.charge_centroid(time, np.zeros_like(time), 0.5e-9, 3.5e-9)
    with pytest.raises(inner.FitError):
        inner.charge_centroid(time, np.ones_like(time), 5e-9, 6e-9)


# shift bench arithmetic

def test_charge_per_cycle_known_ramp_with_ripple():
    period = 4e-9
    t = np.linspace(0, 40e-9, 40001)
    # 30 fC a cycle plus a ripple that repeats every cycle
    q = 30e-15 * t / period + 5e-12 * np.sin(2 * np.pi * t / period)
    per = inner.charge_per_cycle(t, q, 1.3e-9, period, 8)
    assert per.size == 8
    assert np.allclose(per, 30e-15, rtol=1e-3)
    assert np.allclose(inner.charge_per_cycle(t, -q, 1.3e-9, period, 8), -30e-15, rtol=1e-3)


def test_charge_per_cycle_outside_or_garbled_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(inner.FitError):
        inner.charge_per_cycle(t, t, 1e-9, 4e-9, 5)
    with pytest.raises(ValueError):
        inner.charge_per_cycle(t, np.full_like(t, np.nan), 0, 4e-9, 1)


def test_charge_slope_known_line_both_signs():
    dt = np.linspace(-1e-9, 1e-9, 9)
    k, local = inner.charge_slope(dt, 2.5e-6 * dt + 1e-15)
    assert k == pytest.approx(2.5e-6)
    assert local == pytest.approx(2.5e-6)
    k, _ = inner.charge_slope(dt, -5e-6 * dt)
    assert k == pytest.approx(5e-6)


def test_charge_slope_local_worst_in_both_orders():
    dt = np.linspace(-1e-9, 1e-9, 5)
    q = np.array([0.0, 0.0, 0.0, 1e-15, 1e-15])      # one step of 1 fC over 0.5 ns
    _, local = inner.charge_slope(dt, q)
    assert local == pytest.approx(2e-6)
    _, local = inner.charge_slope(dt, q[::-1])
    assert local == pytest.approx(2e-6)


def test_charge_slope_garbled_fails():
    with pytest.raises(inner.FitError):
        inner.charge_slope([0, 1e-9], [0, 1e-15])
    with pytest.raises(inner.FitError):
        inner.charge_slope([1e-9, 0, -1e-9], [0, 0, 0])
    with pytest.raises(inner.FitError):
        inner.charge_slope([-1e-9, 0, 1e-9], [0, np.nan, 0])


def test_balance_vt_known_line():
    # 2.8 fC per mV through C_T, zero at 301.3 mV
    q = lambda v: 2.8e-12 * (v - 0.3013)
    assert inner.balance_vt(0.298, q(0.298), 0.302, q(0.302)) == pytest.approx(0.3013, abs=1e-9)
    assert inner.balance_vt(0.31, q(0.31), 0.314, q(0.314)) == pytest.approx(0.3013, abs=1e-9)


def test_balance_vt_flat_or_inverted_fails():
    with pytest.raises(inner.FitError):
        inner.balance_vt(0.3, 1e-15, 0.304, 1e-15)
    with pytest.raises(inner.FitError):
        inner.balance_vt(0.3, 1e-15, 0.304, -1e-15)
    with pytest.raises(inner.FitError):
        inner.balance_vt(0.3, float("nan"), 0.304, 1e-15)


def test_charge_at_level_reads_the_line_at_the_reference():
    levels = np.linspace(0.35, 0.40, 14)
    charges = 70e-15 - 2e-13 * (levels - 0.35)        # 0.2 fC less per mV of output
    charges[:3] = [400e-15, 150e-15, 90e-15]           # start-up, skipped
    q, residual = inner.charge_at_level(charges, levels, 0.35, 3)
    assert q == pytest.approx(70e-15, rel=1e-6)
    assert residual < 1e-20
    q, _ = inner.charge_at_level(charges, levels, 0.36, 3)
    assert q == pytest.approx(68e-15, rel=1e-6)


def test_charge_at_level_held_output_and_garbled():
    q, _ = inner.charge_at_level(np.full(8, 5e-15), np.linspace(0.35, 0.355, 8), 0.36, 2)
    assert q == pytest.approx(5e-15)
    with pytest.raises(inner.FitError):
        inner.charge_at_level(np.ones(8), np.ones(7), 0.35, 2)
    with pytest.raises(inner.FitError):
        inner.charge_at_level(np.ones(5), np.linspace(0, 1, 5), 0.35, 2)


def test_cf_trim_steps_known():
    ratios = {0: 1.0 - 16 * 0.0039, 16: 1.0, 31: 1.0 + 15 * 0.0039}
    step, span = inner.cf_trim_steps(ratios)
    assert step == pytest.approx(0.39, rel=1e-6)
    assert span == pytest.approx(15 * 0.39, rel=1e-6)


def test_cf_trim_steps_falling_or_missing_fails():
    with pytest.raises(inner.FitError):
        inner.cf_trim_steps({0: 1.05, 16: 1.0, 31: 0.95})
    with pytest.raises(inner.FitError):
        inner.cf_trim_steps({0: 0.95, 16: 1.0})
    with pytest.raises(inner.FitError):
        inner.cf_trim_steps({0: 0.95, 16: float("nan"), 31: 1.05})


def test_offset_trim_known():
    lsb = 1.875e-3
    offsets = {c: 0.4e-3 + (c - 32) * lsb for c in (0, 31, 32, 33, 63)}
    step, carry, span = inner.offset_trim(offsets)
    assert step == pytest.approx(lsb)
    assert carry == pytest.approx(lsb)
    assert span == pytest.approx(31 * lsb)


def test_offset_trim_falling_missing_or_garbled_fails():
    with pytest.raises(inner.FitError):
        inner.offset_trim({c: -c * 1e-3 for c in (0, 31, 32, 33, 63)})
    with pytest.raises(inner.FitError):
        inner.offset_trim({c: c * 1e-3 for c in (0, 32, 63)})
    with pytest.raises(inner.FitError):
        inner.offset_trim({0: 0.0, 31: 1e-3, 32: float("nan"), 33: 2e-3, 63: 3e-3})


def test_recovery_fit_known_decay_both_signs():
    t = np.linspace(0, 20e-9, 2001)
    for amplitude in (3e-3, -3e-3):
        v = 0.35 + amplitude * np.exp(-(t - 1e-9) / 2e-9) * (t >= 1e-9)
        a, tau = inner.recovery_fit(t, v, 1e-9, 0.35)
        assert a == pytest.approx(amplitude, rel=1e-3)
        assert tau == pytest.approx(2e-9, rel=1e-3)


def test_recovery_fit_growing_or_flat_fails():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(inner.FitError):
        inner.recovery_fit(t, 0.35 + 1e-3 * np.exp(t / 5e-9), 1e-9, 0.35)
    with pytest.raises(inner.FitError):
        inner.recovery_fit(t, np.full_like(t, 0.35), 1e-9, 0.35)


def test_open_loop_figures_of_a_single_pole_amplifier():
    # 60 dB, pole at 1 MHz: unity gain near 1 GHz, phase margin near 90 degrees
    freq = np.logspace(3, 11, 801)
    h = 1000 / (1 + 1j * freq / 1e6)
    gain_db, ugf, margin = inner.open_loop_figures(freq, 20 * np.log10(np.abs(h)), np.angle(h))
    assert gain_db == pytest.approx(60, abs=0.01)
    assert ugf == pytest.approx(1e9, rel=0.01)
    assert margin == pytest.approx(90, abs=0.5)
    # a second pole at the crossing takes 45 degrees off
    h2 = h / (1 + 1j * freq / 1e9)
    _, _, margin2 = inner.open_loop_figures(freq, 20 * np.log10(np.abs(h2)), np.angle(h2))
    assert 45 < margin2 < 60


def test_open_loop_figures_refuse_a_sweep_without_a_crossing():
    freq = np.logspace(3, 6, 100)
    gain = np.full(freq.size, 40.0)
    with pytest.raises(inner.FitError):
        inner.open_loop_figures(freq, gain, np.zeros(freq.size))
    with pytest.raises(inner.FitError):
        inner.open_loop_figures(freq, np.full(freq.size, np.nan), np.zeros(freq.size))


# ------------------------------------------------------------------------------
# staircase shift run
# ------------------------------------------------------------------------------

def test_stair_visits_up_and_back_down_with_guards():
    visits, points = inner.stair_visits([-1e-9, 0.0, 1e-9])
    assert visits == pytest.approx([-2e-9, -1e-9, 0.0, 1e-9, 2e-9, 1e-9, 0.0, -1e-9])
    assert points == [None, 0, 1, 2, None, 2, 1, 0]
    for bad in ([], [0.0], [1e-9, 0.0, -1e-9], [0.0, 0.0], [0.0, np.nan]):
        with pytest.raises(inner.FitError):
            inner.stair_visits(bad)


def test_stair_plan_known_edges():
    plan = inner.stair_plan([-1e-9, 0.0, 1e-9], release=2, skip=6, settle=1, measure_count=1)
    # guard 8 edges, then seven visits of 2
    assert plan["starts"] == [0, 8, 10, 12, 14, 16, 18, 20]
    assert plan["windows"] == [[], [8], [10], [12], [], [16], [18], [20]]
    assert plan["cycles"] == 23
    plan = inner.stair_plan([-1e-9, 0.0, 1e-9], release=2, skip=4, settle=2, measure_count=2)
    assert plan["starts"] == [0, 6, 10, 14, 18, 22, 26, 30]
    assert plan["windows"][1] == [7, 8] and plan["windows"][-1] == [31, 32]
    assert plan["cycles"] == 35
    with pytest.raises(inner.FitError):
        inner.stair_plan([], release=2, skip=6)
    with pytest.raises(inner.FitError):
        inner.stair_plan([0.0, 1e-9], measure_count=0)
    with pytest.raises(inner.FitError):
        inner.stair_plan([0.0, 1e-9], settle=-1)


def test_stair_plan_reads_each_point_symmetrically_in_time():
    for shifts in (list(inner.SHIFT_POINTS_S), [-1e-9, -0.5e-9, 0.0, 0.5e-9, 1e-9]):
        plan = inner.stair_plan(shifts)
        reads = {}
        for point, windows in zip(plan["points"], plan["windows"]):
            if point is not None:
                reads.setdefault(point, []).append(np.mean(windows))
        middles = {point: (up + down) / 2 for point, (up, down) in reads.items()}
        assert len(reads) == len(shifts)
        assert max(middles.values()) - min(middles.values()) < 1e-12


def _delay_at(expression, time):
    return eval(expression.replace("tanh", "np.tanh"), {"np": np, "time": time})


def test_stair_delay_steps_between_edges_in_either_direction():
    period = 4e-9
    for shifts in ([-1e-9, -0.5e-9, -0.25e-9], [0.5e-9, 0.0, -0.5e-9]):
        starts = [0, 10, 13]
        expr = inner.stair_delay(shifts, starts, 2e-9, period=period, tau=0.15e-9)
        for i, start in enumerate(starts):
            # every divider edge of shift i lands at its own delay
            for m in range(start, (starts + [16])[i + 1]):
                nominal = 2e-9 + m * period
                assert _delay_at(expr, nominal + shifts[i]) == pytest.approx(shifts[i], abs=1e-13)
                # and across the falling edge half a period later
                falling = nominal + shifts[i] + period / 2
                assert _delay_at(expr, falling) == pytest.approx(shifts[i], abs=1e-13)


def _stair_waveform(charges_by_window, c_i1, period=4e-9):
    """v1 falling by each window's charge / c_i1 at the window's sample, SUM at 0."""
    first = inner.SHIFT_REF_START_S + inner.STAIR_SAMPLE_PHASE_S
    time = np.arange(0.0, first + (len(charges_by_window) + 2) * period, 10e-12)
    v1 = np.zeros_like(time)
    for j, q in enumerate(charges_by_window):
        # the window's charge arrives mid-window: v1 falls by q / c_i1 there
        v1 -= np.where(time >= first + (j + 0.5) * period, q / c_i1, 0.0)
    return {"time": time, "v(xcore.xint.v1)": v1, "v(xcore.sum)": np.zeros_like(time),
            "v(xcore.vx)": np.full_like(time, 0.35), "v(xcore.vtb)": np.full_like(time, 0.37)}


def test_stair_delay_refuses_a_step_too_wide_for_the_low_phase():
    with pytest.raises(inner.FitError):
        inner.stair_delay([0.0, 0.75e-9], [0, 10], 2e-9)
    with pytest.raises(inner.FitError):
        inner.stair_delay([0.0, -0.75e-9], [0, 10], 2e-9)


def _stair_charges(plan, value_of, dropped=50e-15):
    """Per-window charges: value_of(point, visit, window) in read windows, dropped elsewhere."""
    charges = np.full(plan["cycles"] - 1, dropped)
    for visit, (point, windows) in enumerate(zip(plan["points"], plan["windows"])):
        for window in windows:
            charges[window] = value_of(point, visit, window)
    return charges


def test_stair_figures_reads_each_shift_up_and_down_and_drops_the_rest():
    shifts = [-1e-9, 0.0, 1e-9]
    plan = inner.stair_plan(shifts, release=2, skip=6, settle=1, measure_count=1)
    c_i1 = 40e-12
    for values in ((3e-15, -1e-15, -6e-15), (-6e-15, -1e-15, 3e-15)):
        # up readings 0.4 fC above the value, down readings 0.4 fC below
        def value_of(point, visit, window):
            going_up = visit <= len(shifts)
            return values[point] + (0.4e-15 if going_up else -0.4e-15)
        charges = _stair_charges(plan, value_of)
        points = inner.stair_figures(_stair_waveform(charges, c_i1), plan, shifts, c_i1, 0.0)
        assert [p["charge"] for p in points] == pytest.approx(values, abs=1e-19)
        assert [p["updown"] for p in points] == pytest.approx([0.8e-15] * 3, abs=1e-19)
        assert [p["up"] for p in points] == pytest.approx([v + 0.4e-15 for v in values], abs=1e-19)
        assert all(p["residual"] == pytest.approx(0.4e-15, abs=1e-19) for p in points)
        assert points[0]["vx"] == pytest.approx(0.35)


def test_stair_figures_cancel_a_drift_and_a_step_residue():
    shifts = list(inner.SHIFT_POINTS_S)
    plan = inner.stair_plan(shifts)
    c_i1 = 40e-12
    k = 2e-15 / 1e-9                                # 2 fC/ns
    drift = 0.05e-15                                # a cycle: 2.5 fC over the run
    visits = plan["visits"]

    def value_of(point, visit, window):
        step = visits[visit] - visits[visit - 1]
        residue = 1e-15 * np.sign(step)             # the step's leftover, signed as the step
        return k * shifts[point] + drift * window + residue
    charges = _stair_charges(plan, value_of)
    points = inner.stair_figures(_stair_waveform(charges, c_i1), plan, shifts, c_i1, 0.0)
    centre = drift * np.mean([np.mean(w) for w in plan["windows"] if w])
    assert [p["charge"] for p in points] == pytest.approx(
        [k * x + centre for x in shifts], abs=1e-19)
    slope, _ = inner.charge_slope(np.array(shifts), np.array([p["charge"] for p in points]))
    assert slope == pytest.approx(k, rel=1e-9)
    # the differences show the drift and the residue
    assert max(abs(p["updown"]) for p in points) > 1.5e-15


def test_stair_figures_refuse_a_plan_for_other_shifts():
    shifts = [-1e-9, 0.0, 1e-9]
    plan = inner.stair_plan(shifts, release=2, skip=6, settle=1, measure_count=1)
    r = _stair_waveform(np.zeros(plan["cycles"] - 1), 40e-12)
    with pytest.raises(inner.FitError):
        inner.stair_figures(r, plan, [-1e-9, 0.0, 0.5e-9], 40e-12, 0.0)
    with pytest.raises(inner.FitError):
        inner.stair_figures(r, plan, [-1e-9, 0.0], 40e-12, 0.0)


def test_measure_shift_prints_the_largest_updown_difference_of_either_sign(monkeypatch, tmp_path):
    """The staircase's points as stair_figures gives them: charges 2 fC/ns of
    shift, and up-minus-down differences whose largest magnitude is -0.9 fC,
    then the same with the signs swapped and the order reversed."""
    shifts = [-1e-9, 0.0, 1e-9]
    corner = type("C", (), {"cap_scale": 1.0})()
    balance = {"conv_balance_vt_mv": 352.0, "conv_vt_slope_fc_per_mv": -0.5,
               "_balance_runs": [{"residual": 0.01e-15}, {"residual": 0.02e-15}]}
    for updowns, worst in (((0.3e-15, -0.9e-15, 0.5e-15), 0.9),
                           ((-0.5e-15, 0.9e-15, -0.3e-15), 0.9),
                           ((0.1e-15, 0.0, -0.2e-15), 0.2)):
        def stair_run(corner, folder, name, run_shifts, vt_v, step_s, levels):
            assert run_shifts == shifts and vt_v == pytest.approx(0.352)
            return [{"shift": x, "charge": 2e-15 * x / 1e-9 + 0.1e-15, "updown": d,
                     "residual": 0.05e-15, "pulse": 1e-24 * x / 1e-9, "per_cycle": np.zeros(2),
                     "sum": 0.35, "vx": 0.35, "vtb": 0.36} for x, d in zip(run_shifts, updowns)]
        monkeypatch.setattr(inner, "_stair_run", stair_run)
        out = inner.measure_shift(corner, tmp_path, shifts=shifts, balance=balance)
        assert out["conv_stair_updown_max_fc"] == pytest.approx(worst)
        assert out["conv_k_fc_per_ns"] == pytest.approx(2.0)
        assert out["conv_balance_check_fc"] == pytest.approx(0.1)
        assert list(out["_shift_updown_c"]) == pytest.approx(list(updowns))


def test_measure_shift_fails_without_a_difference(monkeypatch, tmp_path):
    """A point without its up-minus-down difference (a one-direction staircase's) fails."""
    points = [{"shift": x, "charge": 0.0, "residual": 0.0, "pulse": 0.0, "per_cycle": np.zeros(2),
               "sum": 0.35, "vx": 0.35, "vtb": 0.36} for x in (-1e-9, 0.0, 1e-9)]
    balance = {"conv_balance_vt_mv": 352.0, "conv_vt_slope_fc_per_mv": -0.5,
               "_balance_runs": [{"residual": 0.0}]}
    monkeypatch.setattr(inner, "_stair_run", lambda *args: points)
    with pytest.raises(KeyError):
        inner.measure_shift(type("C", (), {"cap_scale": 1.0})(), tmp_path,
                            shifts=[-1e-9, 0.0, 1e-9], balance=balance)


def test_stair_figures_fail_on_a_short_run():
    plan = inner.stair_plan([-1e-9, 0.0, 1e-9])
    r = _stair_waveform(np.zeros(5), 40e-12)
    with pytest.raises(inner.FitError):
        inner.stair_figures(r, plan, [-1e-9, 0.0, 1e-9], 40e-12, 0.0)


def test_stair_windows_hold_one_divider_edge_with_margin():
    for shifts in (list(inner.SHIFT_POINTS_S), [-1e-9, -0.5e-9, 0.0, 0.5e-9, 1e-9]):
        plan = inner.stair_plan(shifts)
        period = 4e-9
        ends = plan["starts"][1:] + [plan["cycles"] - 1]
        for visit, shift in enumerate(plan["visits"]):
            if plan["points"][visit] is None:
                continue
            # every cycle of a read visit, dropped or read, holds its one edge
            for m in range(plan["starts"][visit], ends[visit]):
                edge = inner.SHIFT_REF_START_S + m * period + shift
                start = inner.SHIFT_REF_START_S + inner.STAIR_SAMPLE_PHASE_S + (m - 1) * period
                assert start + 0.5e-9 < edge < start + period - 0.5e-9


def test_measure_cf_trim_runs_each_code_once(monkeypatch, tmp_path):
    """Three codes, each one packet run; the ratio (Q_F + Q_T)/Q_D rises 0.4 % a code."""
    seen = []

    def packets(corner, folder, name, cf_code=16):
        seen.append(cf_code)
        q_d = 4e-12
        return None, None, q_d, q_d * (0.9 + 0.004 * (cf_code - 16)), q_d * 0.1

    monkeypatch.setattr(inner, "_packets", packets)
    out = inner.measure_cf_trim(None, tmp_path)
    assert sorted(seen) == [0, 16, 31]
    assert out["conv_ratio_cf16"] == pytest.approx(1.0)
    assert out["conv_ratio_cf0"] == pytest.approx(1.0 - 0.064)
    assert out["conv_ratio_cf31"] == pytest.approx(1.0 + 0.06)
    assert out["conv_cf_step_pct"] == pytest.approx(0.4)


def fake_converter_runs(monkeypatch, ran):
    """measure_converter's runs replaced by waveforms with known charges: packets
    of 7 / 7.2 / 0.35 pC, V_X 0.35 V, V_TB 0.36 V, and in lock a net charge of
    -1 fC a cycle on C_I1 (v1 rising by 25 uV a cycle)."""
    period = 1 / inner.F_REF

    def packets(corner, folder, name, cf_code=16):
        ran.append(name)
        t = np.arange(0, 32e-9, 10e-12)
        r = {"time": t, "v(vx)": np.full(t.size, 0.35), "v(vtb)": np.full(t.size, 0.36),
             "i(Vsum)": np.where((t % period) < 1e-9, 1e-3, 0.0)}
        return r, np.arange(1e-9, 30e-9, period), 7e-12, 7.2e-12, 0.35e-12

    def tran(corner, folder, name, body, step, tstop, vectors, **kw):
        ran.append(name)
        t = np.arange(0, tstop, 10e-12)
        ref = np.where(((t - 1e-9) % period < period / 2) & (t > 1e-9), corner.vdd, 0.0)
        v1 = 0.3 + 25e-6 * np.floor(np.maximum(t - 1e-9, 0) / period)
        return {"time": t, "v(ref)": ref, "v(v1)": v1, "v(sum)": np.full(t.size, 0.35),
                "v(vx)": np.full(t.size, 0.35), "v(vtb)": np.full(t.size, 0.36),
                "i(Vconv)": np.full(t.size, -1e-3), "i(Vvref)": np.full(t.size, -2e-3),
                "v(vctrl)": 0.35 + 1e-4 * np.sin(2 * np.pi * inner.F_REF * t)}

    monkeypatch.setattr(inner, "_packets", packets)
    monkeypatch.setattr(inner.spice, "tran_retried", tran)


def test_converter_without_spur_leaves_out_the_spur_run_only(monkeypatch, tmp_path):
    corner = type("C", (), {"vdd": 0.7, "cap_scale": 1.0})()
    ran = []
    fake_converter_runs(monkeypatch, ran)
    full = inner.measure_converter(corner, tmp_path)
    assert ran == ["inner_conv", "inner_convlock", "inner_spur"]
    ran.clear()
    short = inner.measure_converter(corner, tmp_path, spur=False)
    assert ran == ["inner_conv", "inner_convlock"]
    assert "spur_fv_dbc" in full and "spur_fv_dbc" not in short
    # every other figure, and the lock V_T the calibration may take, the same
    assert {k: v for k, v in full.items() if "spur" not in k or k == "_spur_vtlock_v"} == short
    # net charge -1 fC a cycle on 40 pF: the lock V_T sits 1 fC / 0.35 pC above V_TB
    assert short["_spur_vtlock_v"] == pytest.approx(0.36 * (1 + 1e-15 / 0.35e-12), rel=1e-3)
