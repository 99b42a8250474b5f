# ------------------------------------------------------------------------------
# test_spur.py  Phasor difference of the pump spur
# ------------------------------------------------------------------------------
import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
import spur  # noqa: E402

F = 250e6
T = 1 / F


def wave(amplitude, phase, cycles=8, drift=0.0, offset=0.35, step=2e-12, harmonic=0.0):
    time = np.arange(0.0, cycles * T + step / 2, step)
    start = time[-1] - 6 * T
    value = (offset + drift * time
             + amplitude * np.cos(2 * np.pi * F * (time - start) + phase)
             + harmonic * np.cos(4 * np.pi * F * time))
    return time, value


def test_phasor_known_amplitude_and_phase():
    time, value = wave(3e-6, 0.7)
    result = spur.phasor(time, value, F, 6)
    assert abs(result) == pytest.approx(3e-6, rel=1e-3)
    assert cmath.phase(result) == pytest.approx(0.7, abs=2e-3)


def test_phasor_ignores_drift_offset_and_harmonic():
    time, value = wave(1e-6, -1.2, drift=2e3, harmonic=5e-6)
    result = spur.phasor(time, value, F, 6)
    assert abs(result) == pytest.approx(1e-6, rel=1e-2)
    time, value = wave(0.0, 0.0, drift=2e3)
    assert abs(spur.phasor(time, value, F, 6)) < 1e-9


def test_contribution_is_the_difference_not_the_sum():
    time, both = wave(1e-6, 0.3)
    base = wave(4e-6, 1.0)[1]
    on = spur.phasor(time, both + base - 0.35, F, 6)
    off = spur.phasor(time, base, F, 6)
    assert spur.contribution(on, off) == pytest.approx(1e-6, rel=2e-3)
    assert spur.contribution(off, on) == pytest.approx(1e-6, rel=2e-3)
    # in anti-phase the magnitudes' difference would say 3 uV smaller, not 1 uV
    anti = spur.phasor(time, wave(1e-6, 0.3 + math.pi)[1] + base - 0.35, F, 6)
    assert spur.contribution(anti, off) == pytest.approx(1e-6, rel=2e-3)


def test_spur_dbc_known():
    # 4 GHz/V, 2.5 mV: 4e9 * 2.5e-3 / 5e8 = 0.02 -> -33.98 dBc
    assert spur.spur_dbc(4e9, 2.5e-3) == pytest.approx(20 * math.log10(0.02), abs=1e-9)
    assert spur.spur_dbc(8e9, 2.5e-6) == pytest.approx(spur.spur_dbc(4e9, 2.5e-6) + 6.0206,
                                                       abs=1e-3)


@pytest.mark.parametrize("args", [(0.0, 1e-6), (4e9, 0.0), (-4e9, 1e-6), (4e9, float("nan"))])
def test_spur_dbc_refuses_non_positive(args):
    with pytest.raises(spur.SpurError):
        spur.spur_dbc(*args)


def test_phasor_garbled_or_short_input_fails():
    time, value = wave(1e-6, 0.0)
    bad = value.copy()
    bad[10] = np.nan
    for t, v, cycles in [(time, bad, 6), (time[::-1], value, 6), (time[:10], value[:10], 6),
                         (time, value[:-1], 6), (time, value, 20), (time, value, 2.5),
                         ([], [], 6), (None, value, 6)]:
        with pytest.raises(spur.SpurError):
            spur.phasor(t, v, F, cycles)


def test_contribution_refuses_non_finite():
    with pytest.raises(spur.SpurError):
        spur.contribution(complex(float("nan"), 0), 1e-6 + 0j)
    with pytest.raises(spur.SpurError):
        spur.contribution(1e-6, 1e-6 + 0j)


def test_resolved_takes_the_larger_both_ways():
    assert spur.resolved(1e-6, 1e-8) == (1e-6, True)
    assert spur.resolved(1e-8, 1e-6) == (1e-6, False)
    assert spur.resolved(1.5e-7, 1e-7) == (1.5e-7, False)
    for bad in [(float("nan"), 1e-7), (1e-7, float("inf")), (-1e-7, 1e-7)]:
        with pytest.raises(spur.SpurError):
            spur.resolved(*bad)
