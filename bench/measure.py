# ------------------------------------------------------------------------------
# measure.py  Edge, frequency and duty measurements on waveforms
# ------------------------------------------------------------------------------
import numpy as np


class MeasureError(ValueError):
    pass


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated."""
    time, value = _check(time, value)
    above = value > level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    v0, v1 = value[idx], value[idx + 1]
    t0, t1 = time[idx], time[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, skip=0, count=None):
    """Mean frequency over whole periods between rising crossings."""
    edges = crossings(time, value, level, "rise")[skip:]
    if count is not None:
        edges = edges[: count + 1]
    if edges.size < 2:
        raise MeasureError("fewer than two rising edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(time, value, level, skip=0):
    """Mean high fraction over whole periods, rise to rise."""
    rises = crossings(time, value, level, "rise")[skip:]
    falls = crossings(time, value, level, "fall")
    if rises.size < 2:
        raise MeasureError("fewer than two rising edges")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError("a period without exactly one falling edge")
        highs.append((inside[0] - start) / (stop - start))
    return float(np.mean(highs))


def edge_errors(ref_edges, div_edges):
    """Divider-minus-reference time of each reference edge's nearest divider edge.

    Positive means the divider edge is late.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size == 0 or div_edges.size == 0:
        raise MeasureError("no edges")
    pos = np.searchsorted(div_edges, ref_edges)
    lo = np.clip(pos - 1, 0, div_edges.size - 1)
    hi = np.clip(pos, 0, div_edges.size - 1)
    near = np.where(np.abs(div_edges[lo] - ref_edges) <= np.abs(div_edges[hi] - ref_edges),
                    div_edges[lo], div_edges[hi])
    return near - ref_edges


def count_between(edges, starts):
    """How many edges fall in each interval [starts[i], starts[i+1])."""
    edges = np.asarray(edges, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if starts.size < 2:
        raise MeasureError("fewer than two interval bounds")
    return np.diff(np.searchsorted(edges, starts, side="left"))
