# ------------------------------------------------------------------------------
# test_measure.py  Edge, frequency and duty measurements
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
import measure  # noqa: E402


def square(freq, duty_frac, tstop, step=1e-12, delay=0.0, vdd=0.7):
    time = np.arange(0.0, tstop, step)
    phase = ((time - delay) * freq) % 1.0
    return time, np.where(phase < duty_frac, vdd, 0.0)


def test_frequency_known():
    time, value = square(4.75e9, 0.5, 5e-9)
    assert measure.frequency(time, value, 0.35) == pytest.approx(4.75e9, rel=1e-3)


def test_frequency_not_halved_or_doubled():
    time, value = square(1e9, 0.3, 10e-9)
    f = measure.frequency(time, value, 0.35)
    assert 0.9e9 < f < 1.1e9


def test_duty_known_and_sense():
    time, value = square(1e9, 0.3, 10e-9)
    assert measure.duty(time, value, 0.35) == pytest.approx(0.3, abs=0.01)
    assert measure.duty(time, 0.7 - value, 0.35) == pytest.approx(0.7, abs=0.01)


def test_crossings_interpolate_and_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([1.75])


REF = 1e-9 + 4e-9 * np.arange(12)


def test_edge_errors_known_answer():
    errors = np.linspace(-300e-12, 600e-12, REF.size)
    assert measure.edge_errors(REF, REF + errors) == pytest.approx(errors, abs=1e-18)


def test_edge_errors_sign_divider_late_is_positive():
    assert measure.edge_errors(REF, REF + 30e-12) == pytest.approx([30e-12] * REF.size)
    assert measure.edge_errors(REF, REF - 20e-12) == pytest.approx([-20e-12] * REF.size)


def test_edge_errors_ignores_divider_edges_outside_the_intervals():
    div = np.concatenate([[REF[0] - 2.5e-9], REF + 50e-12, [REF[-1] + 2.5e-9]])
    assert measure.edge_errors(REF, div) == pytest.approx([50e-12] * REF.size)


def test_edge_errors_stopped_divider_fails():
    div = (REF + 40e-12)[:7]
    with pytest.raises(measure.MeasureError, match="holds 0 divider edges"):
        measure.edge_errors(REF, div)
    with pytest.raises(measure.MeasureError):
        measure.edge_errors(REF, div[:1])


def test_edge_errors_doubled_divider_fails():
    div = 1e-9 + 10e-12 + 2e-9 * np.arange(2 * REF.size)
    with pytest.raises(measure.MeasureError, match="holds 2 divider edges"):
        measure.edge_errors(REF, div)


def test_edge_errors_slow_divider_fails():
    div = 1e-9 + 10e-12 + 8e-9 * np.arange(REF.size // 2)
    with pytest.raises(measure.MeasureError):
        measure.edge_errors(REF, div)


def test_edge_errors_slipped_edge_fails():
    div = REF + 30e-12
    div[5] = REF[5] + 2.2e-9
    with pytest.raises(measure.MeasureError):
        measure.edge_errors(REF, np.sort(div))


@pytest.mark.parametrize("ref, div", [
    (np.array([]), REF),
    (REF[:1], REF[:1]),
    (REF, np.array([])),
    (REF[::-1], REF),
    (REF, (REF + 30e-12)[::-1]),
    (np.where(np.arange(REF.size) == 3, np.nan, REF), REF),
    (REF, np.where(np.arange(REF.size) == 3, np.inf, REF)),
    (REF.reshape(3, 4), REF),
    (["a", "b"], REF),
    (None, REF),
])
def test_edge_errors_missing_or_garbled_input_fails(ref, div):
    with pytest.raises(measure.MeasureError):
        measure.edge_errors(ref, div)


def test_reference_windows_halfway():
    starts, stops = measure.reference_windows([0.0, 4.0, 8.0])
    assert list(starts) == [-2.0, 2.0, 6.0]
    assert list(stops) == [2.0, 6.0, 10.0]


def test_count_between():
    edges = np.arange(0, 100) * 1.0
    assert list(measure.count_between(edges, [0.0, 19.0, 38.0])) == [19, 19]


@pytest.mark.parametrize("bad", [
    (np.array([0.0, 1.0]), np.array([0.0])),
    (np.array([1.0, 0.0, 2.0]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([]), np.array([])),
])
def test_garbled_waveform_raises(bad):
    with pytest.raises(measure.MeasureError):
        measure.crossings(bad[0], bad[1], 0.5)


def test_no_edges_raises():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.zeros(100), 0.35)
    with pytest.raises(measure.MeasureError):
        measure.edge_errors([], [1.0])
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, np.zeros(100), 0.35, "both")


def test_average_known_and_independent_of_spacing():
    time = np.linspace(0.0, 4e-9, 4001)
    value = np.where(time < 1e-9, 3.0, 1.0)            # 3 for a quarter, 1 after: 1.5
    assert measure.average(time, value, 0.0, 4e-9) == pytest.approx(1.5, rel=1e-3)
    assert measure.average(time, 2 * value, 0.0, 4e-9) == pytest.approx(3.0, rel=1e-3)
    keep = (time < 1.1e-9) | (np.arange(time.size) % 100 == 0)
    assert np.mean(value[keep]) > 2.5                  # the points alone read high
    assert measure.average(time[keep], value[keep], 0.0, 4e-9) == pytest.approx(1.5, rel=2e-3)


def test_average_interpolates_the_window_ends():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 2.0])
    assert measure.average(time, value, 0.5, 1.5) == pytest.approx(1.0)
    assert measure.average(time, value, 1.5, 2.0) == pytest.approx(1.75)


@pytest.mark.parametrize("start, stop", [(-1.0, 1.0), (0.5, 2.5), (1.0, 1.0), (1.5, 0.5),
                                         (np.nan, 1.0)])
def test_average_window_outside_or_empty_fails(start, stop):
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.average(time, time, start, stop)


def test_average_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.average([0.0, 1.0, 2.0], [1.0, np.nan, 1.0], 0.0, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.average([0.0, 1.0], [1.0, 1.0, 1.0], 0.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.average([0.0, 1.0, 1.0], [1.0, 1.0, 1.0], 0.0, 1.0)


# --- settling of a per-cycle mean series (the zero-error settling probe) ---

PERIOD = 4e-9


def decaying(tau, amplitude, tstop=200e-9, ripple=5e-3, step=10e-12, final=0.3):
    """A 250 MHz ripple riding on an exponential decay toward final."""
    time = np.arange(0.0, tstop + step / 2, step)
    value = final + amplitude * np.exp(-time / tau) + ripple * np.sin(2 * np.pi * time / PERIOD)
    return time, value, np.arange(50) * PERIOD


def exact_settle(tau, amplitude, tolerance):
    """End of the last cycle whose mean of amplitude*exp(-t/tau) exceeds tolerance."""
    k = np.arange(49)
    means = amplitude * tau / PERIOD * np.exp(-k * PERIOD / tau) * (1 - np.exp(-PERIOD / tau))
    return (np.nonzero(np.abs(means) > tolerance)[0][-1] + 1) * PERIOD


def test_cycle_means_remove_ripple():
    time, value, edges = decaying(1.0, 0.0)
    means = measure.cycle_means(time, value, edges)
    assert means == pytest.approx(np.full(edges.size - 1, 0.3), abs=1e-7)


def test_settling_known_exponential():
    # 10 mV decaying with 5 ns: the mean of cycle k is 10 mV 5/4 e^(-4k/5)(1 - e^(-4/5));
    # the last cycle above 0.1 mV is cycle 5, which ends at 24 ns
    assert exact_settle(5e-9, 10e-3, 0.1e-3) == pytest.approx(24e-9)
    time, value, edges = decaying(5e-9, 10e-3)
    settle, final = measure.settling_time(time, value, edges, 0.1e-3)
    assert final == pytest.approx(0.3, abs=1e-6)
    assert settle == pytest.approx(24e-9, abs=1e-12)


def test_settling_twice_the_time_constant():
    # a factor of 2 in the time constant shows: 10 ns ends at 48 ns, not 24
    time, value, edges = decaying(10e-9, 10e-3)
    settle, _ = measure.settling_time(time, value, edges, 0.1e-3)
    assert settle == pytest.approx(exact_settle(10e-9, 10e-3, 0.1e-3), abs=1e-12)
    assert settle == pytest.approx(48e-9, abs=1e-12)


def test_settling_either_sign_and_start():
    time, value, edges = decaying(5e-9, -10e-3)
    settle, final = measure.settling_time(time, value, edges, 0.1e-3)
    assert settle == pytest.approx(24e-9, abs=1e-12)
    assert final == pytest.approx(0.3, abs=1e-6)
    # counted from an earlier start (the integrators' release), it is that much later
    later, _ = measure.settling_time(time, value, edges, 0.1e-3, start=-10e-9)
    assert later == pytest.approx(34e-9, abs=1e-12)


def test_settling_zero_when_inside_from_the_start():
    time, value, edges = decaying(5e-9, 0.0)
    assert measure.settling_time(time, value, edges, 0.1e-3)[0] == 0.0


def test_settling_never_settling_fails():
    # a 200 ns decay and a 0.1 mV/ns ramp both move through the run's end
    for value_of in (lambda t: 0.3 + 10e-3 * np.exp(-t / 200e-9), lambda t: 0.3 + 1e5 * t):
        time = np.arange(0.0, 200e-9, 10e-12)
        with pytest.raises(measure.MeasureError, match="not settled"):
            measure.settling_time(time, value_of(time), np.arange(50) * PERIOD, 0.1e-3)


def test_settling_from_means_series():
    ends = PERIOD * np.arange(1, 13)
    means = np.array([5, 3, 2, 0.2, 0.05, 0, 0, 0, 0, 0, 0, 0]) * 1e-3
    assert measure.settling_from_means(means, ends, 0.1e-3, 0.0) == (16e-9, 0.0)
    # the same cycles the other way up
    assert measure.settling_from_means(-means, ends, 0.1e-3, 0.0)[0] == 16e-9
    # a series settled for too few cycles at its end is not settled
    late = np.array([0, 0, 0, 0, 0, 0, 0, 5, 0, 0, 0, 0]) * 1e-3
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settling_from_means(late, ends, 0.1e-3, 0.0)


def test_settling_garbled_inputs_fail():
    time, value, edges = decaying(5e-9, 10e-3)
    bad = value.copy()
    bad[5] = np.nan
    cases = [
        (time, value, edges, 0.0),              # no tolerance
        (time, value, edges, -1e-4),            # negative tolerance
        (time, value, edges[:4], 0.1e-3),       # too few cycles
        (time, value, edges + 10e-9, 0.1e-3),   # cycles past the waveform
        (time, bad, edges, 0.1e-3),             # a NaN in the waveform
        (time, value, edges[::-1], 0.1e-3),     # edges falling
        (time[:-1], value, edges, 0.1e-3),      # unequal arrays
    ]
    for case in cases:
        with pytest.raises(measure.MeasureError):
            measure.settling_time(*case)
    ends = PERIOD * np.arange(1, 13)
    with pytest.raises(measure.MeasureError):
        measure.settling_from_means(np.zeros(11), ends, 0.1e-3, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.settling_from_means(["a"] * 12, ends, 0.1e-3, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.settling_from_means(np.zeros(12), ends, 0.1e-3, 10e-9)


def test_unsettled_picks_late_nodes_in_either_order():
    assert measure.unsettled({"a": 5e-9, "b": 56.6e-9}, 20e-9) == ["b"]
    assert measure.unsettled({"b": 56.6e-9, "a": 5e-9}, 20e-9) == ["b"]
    assert measure.unsettled({"a": None, "b": 0.0}, 20e-9) == ["a"]
    assert measure.unsettled({"a": 20e-9, "b": 0.0}, 20e-9) == []
    for bad in ({}, {"a": float("nan")}, {"a": -1e-9}, {"a": "soon"}):
        with pytest.raises(measure.MeasureError):
            measure.unsettled(bad, 20e-9)
