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


def test_edge_errors_sign():
    ref = np.array([0.0, 4e-9, 8e-9])
    late = ref + 30e-12
    early = ref - 20e-12
    assert measure.edge_errors(ref, late) == pytest.approx([30e-12] * 3)
    assert measure.edge_errors(ref, early) == pytest.approx([-20e-12] * 3)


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
