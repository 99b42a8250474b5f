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
