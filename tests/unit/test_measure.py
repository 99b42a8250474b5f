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
