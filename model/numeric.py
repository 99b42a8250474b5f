# ------------------------------------------------------------------------------
# numeric.py  Frequency grids, crossings and integration
# ------------------------------------------------------------------------------
import math

import numpy as np


class NumericError(ValueError):
    pass


def log_grid(f_low_hz, f_high_hz, points_per_decade=200):
    if not (0 < f_low_hz < f_high_hz) or not math.isfinite(f_high_hz):
        raise NumericError(f"bad grid {f_low_hz!r}..{f_high_hz!r}")
    count = int(math.ceil(points_per_decade * math.log10(f_high_hz / f_low_hz))) + 1
    return np.logspace(math.log10(f_low_hz), math.log10(f_high_hz), count)


def s_of(f_hz):
    return 2j * np.pi * np.asarray(f_hz, dtype=float)


def bisect(function, low, high, iterations=60):
    """Root of function between low and high (log-spaced when both positive)."""
    f_low = function(low)
    f_high = function(high)
    if not (np.isfinite(f_low) and np.isfinite(f_high)) or f_low * f_high > 0:
        raise NumericError(f"no sign change between {low!r} and {high!r}")
    geometric = low > 0 and high > 0
    for _ in range(iterations):
        middle = math.sqrt(low * high) if geometric else 0.5 * (low + high)
        f_middle = function(middle)
        if f_low * f_middle <= 0:
            high = middle
        else:
            low, f_low = middle, f_middle
    return math.sqrt(low * high) if geometric else 0.5 * (low + high)


def first_crossing(function, level, f_low_hz, f_high_hz, points_per_decade=100):
    """Lowest frequency where function(f) falls through level, refined by bisection."""
    grid = log_grid(f_low_hz, f_high_hz, points_per_decade)
    values = np.array([function(f) for f in grid])
    if not np.all(np.isfinite(values)):
        raise NumericError("function is not finite on the grid")
    below = values < level
    if below[0]:
        raise NumericError(f"already below {level!r} at {f_low_hz!r} Hz")
    index = np.nonzero(below)[0]
    if index.size == 0:
        raise NumericError(f"never falls below {level!r} up to {f_high_hz!r} Hz")
    k = index[0]
    return bisect(lambda f: function(f) - level, grid[k - 1], grid[k])


def minus_3db_hz(transfer, f_low_hz, f_high_hz):
    """-3 dB frequency of a low-pass transfer, relative to its value at f_low_hz."""
    reference = abs(transfer(f_low_hz))
    if not reference > 0:
        raise NumericError("transfer is zero at the low end")
    return first_crossing(lambda f: abs(transfer(f)) / reference, 1 / math.sqrt(2),
                          f_low_hz, f_high_hz)


def peaking_db(transfer, f_low_hz, f_high_hz, points_per_decade=400):
    """Largest gain above the low-frequency value, in dB (0 when none)."""
    grid = log_grid(f_low_hz, f_high_hz, points_per_decade)
    magnitude = np.abs(transfer(grid))
    if not np.all(np.isfinite(magnitude)):
        raise NumericError("transfer is not finite on the grid")
    return float(max(0.0, 20 * math.log10(magnitude.max() / magnitude[0])))


def unity_crossing_hz(open_loop, f_low_hz, f_high_hz):
    return first_crossing(lambda f: abs(open_loop(f)), 1.0, f_low_hz, f_high_hz)


def trapezoid(y, x):
    y = np.asarray(y, dtype=float)
    x = np.asarray(x, dtype=float)
    if y.shape != x.shape or y.size < 2:
        raise NumericError("trapezoid needs equal arrays of two points or more")
    if not (np.all(np.isfinite(y)) and np.all(np.isfinite(x))):
        raise NumericError("trapezoid input is not finite")
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))
