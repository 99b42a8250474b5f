# ------------------------------------------------------------------------------
# test_lf_outer.py  Outer filter cell and its fit at a small C2
# ------------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
import outer  # noqa: E402

FREQ = np.logspace(4, math.log10(3e8), 121)


def impedance(freq, r, c1, c2):
    s = 2j * np.pi * freq
    return 1 / (s * c2 + s * c1 / (1 + s * r * c1))


def cell_value(name):
    """A passive's value in lf_outer, in ohms or farads, scale factors left out."""
    text = (ROOT / "spice" / "lf_outer.sp").read_text()
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)([kp])\*", text, re.MULTILINE)
    if match is None:
        raise AssertionError(f"{name} not found in lf_outer")
    return float(match.group(1)) * {"k": 1e3, "p": 1e-12}[match.group(2)]


# ------------------------------------------------------------------------------
# fit with C2 five hundred times below C1
# ------------------------------------------------------------------------------
def test_fit_resolves_small_c2():
    z = impedance(FREQ, 8e3, 500e-12, 1e-12)
    assert outer.fit_lf_outer(FREQ, z) == pytest.approx((8e3, 500e-12, 1e-12), rel=1e-6)


def test_fit_tells_c2_from_twice_c2():
    r, c1, c2 = outer.fit_lf_outer(FREQ, impedance(FREQ, 8e3, 500e-12, 2e-12))
    assert c2 == pytest.approx(2e-12, rel=1e-3)
    assert c1 == pytest.approx(500e-12, rel=1e-3)


def test_fit_small_c2_with_ripple():
    rng = np.random.default_rng(11)
    z = impedance(FREQ, 8e3, 500e-12, 1e-12) * (1 + 0.002 * rng.standard_normal(FREQ.size))
    assert outer.fit_lf_outer(FREQ, z) == pytest.approx((8e3, 500e-12, 1e-12), rel=0.02)


def test_fit_refuses_a_lone_capacitor():
    s = 2j * np.pi * FREQ
    with pytest.raises(outer.BenchError):
        outer.fit_lf_outer(FREQ, 1 / (s * 500e-12))


# ------------------------------------------------------------------------------
# cell
# ------------------------------------------------------------------------------
def test_gear_shorts_half_of_r():
    assert cell_value("Rz_a") == pytest.approx(cell_value("Rz_b"))


def test_cell_value_refuses_a_missing_device():
    with pytest.raises(AssertionError):
        cell_value("Rz_c")
