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


def average(time, value, start, stop):
    """Time average of value over [start, stop]: its trapezoidal integral, the
    ends interpolated, over the span, whatever the spacing of the points."""
    time, value = _check(time, value)
    start, stop = float(start), float(stop)
    if not (np.isfinite(start) and np.isfinite(stop) and time[0] <= start < stop <= time[-1]):
        raise MeasureError("the averaging window must lie inside the waveform and be positive")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside],
                        [np.interp(stop, time, value)]))
    return float(np.trapezoid(v, t) / (stop - start))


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


def _edge_train(name, edges):
    try:
        edges = np.asarray(edges, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} edges are not numbers") from None
    if edges.ndim != 1:
        raise MeasureError(f"{name} edges must be a 1-D sequence")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} edges hold a non-finite time")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} edges must rise strictly")
    return edges


def reference_windows(ref_edges):
    """Each reference edge's interval: halfway to its neighbours on either side.

    The first and last edges take the half-interval of their one neighbour.
    """
    ref_edges = _edge_train("reference", ref_edges)
    if ref_edges.size < 2:
        raise MeasureError("fewer than two reference edges: no interval to check")
    middles = (ref_edges[:-1] + ref_edges[1:]) / 2
    first = ref_edges[0] - (middles[0] - ref_edges[0])
    last = ref_edges[-1] + (ref_edges[-1] - middles[-1])
    bounds = np.concatenate([[first], middles, [last]])
    return bounds[:-1], bounds[1:]


def edge_errors(ref_edges, div_edges):
    """Divider-minus-reference time of each reference edge's one divider edge.

    Every reference edge's interval (reference_windows) must hold exactly one
    divider edge, or MeasureError is raised: a stopped, slipped or doubled
    divider has no error to give. Divider edges outside the intervals are not
    looked at, so the caller passes the reference edges the run covers.
    Positive means the divider edge is late.
    """
    starts, stops = reference_windows(ref_edges)
    div_edges = _edge_train("divider", div_edges)
    first = np.searchsorted(div_edges, starts, side="left")
    after = np.searchsorted(div_edges, stops, side="left")
    counts = after - first
    bad = np.nonzero(counts != 1)[0]
    if bad.size:
        k = int(bad[0])
        raise MeasureError(f"reference interval {k} ({starts[k]:.4e} to {stops[k]:.4e} s) holds "
                           f"{int(counts[k])} divider edges, not one ({bad.size} such intervals)")
    ref_edges = np.asarray(ref_edges, dtype=float)
    return div_edges[first] - ref_edges


def count_between(edges, starts):
    """How many edges fall in each interval [starts[i], starts[i+1])."""
    edges = np.asarray(edges, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if starts.size < 2:
        raise MeasureError("fewer than two interval bounds")
    return np.diff(np.searchsorted(edges, starts, side="left"))


def cycle_means(time, value, edges):
    """Mean of value over each interval between successive edges (trapezoid,
    the ends interpolated); every interval must lie inside the waveform."""
    time, value = _check(time, value)
    edges = _edge_train("cycle", edges)
    if edges.size < 2:
        raise MeasureError("fewer than two edges: no cycle to average")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("a cycle lies outside the waveform")
    return np.array([average(time, value, start, stop)
                     for start, stop in zip(edges[:-1], edges[1:])])


def settling_from_means(means, ends, tolerance, start, final_cycles=3, settled_cycles=5):
    """Settling of a per-cycle mean series: (time, final mean).

    means[k] is a node's mean over cycle k, which ends at ends[k]. The final
    mean is that of the last final_cycles cycles; the settling time runs from
    start to the end of the last cycle whose mean lies more than tolerance from
    it (0 when none does). A series whose last final_cycles cycles are not all
    inside, or that is inside for fewer than settled_cycles cycles at its end,
    has not settled (a drift slow beside the run looks settled at its end) and
    raises MeasureError, whose message starts with 'not settled'.
    """
    try:
        means = np.asarray(means, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("cycle means are not numbers") from None
    ends = _edge_train("cycle end", ends)
    if means.ndim != 1 or means.shape != ends.shape:
        raise MeasureError("one cycle end for each cycle mean")
    if not np.all(np.isfinite(means)):
        raise MeasureError("a cycle mean is not finite")
    if not (isinstance(tolerance, (int, float)) and np.isfinite(tolerance) and tolerance > 0):
        raise MeasureError("tolerance must be a positive number")
    if final_cycles < 1 or settled_cycles < final_cycles:
        raise MeasureError("need final_cycles >= 1 and settled_cycles >= final_cycles")
    if means.size < final_cycles + settled_cycles:
        raise MeasureError(f"{means.size} cycles: too few to judge settling over the last "
                           f"{settled_cycles}")
    start = float(start)
    if not (np.isfinite(start) and start < ends[0]):
        raise MeasureError("the start must come before the first cycle's end")
    final = float(np.mean(means[-final_cycles:]))
    outside = np.nonzero(np.abs(means - final) > tolerance)[0]
    if not outside.size:
        return 0.0, final
    inside_at_end = means.size - 1 - int(outside[-1])
    if inside_at_end < settled_cycles:
        raise MeasureError(f"not settled: only {inside_at_end} cycles inside the tolerance "
                           f"at the run's end")
    return float(ends[outside[-1]] - start), final


def settling_time(time, value, edges, tolerance, start=None, final_cycles=3, settled_cycles=5):
    """settling_from_means over the cycles between successive edges; the start
    is the first edge unless given."""
    means = cycle_means(time, value, edges)
    edges = np.asarray(edges, dtype=float)
    return settling_from_means(means, edges[1:], tolerance,
                               edges[0] if start is None else start, final_cycles,
                               settled_cycles)


def unsettled(table, limit):
    """Names whose settling time (seconds, None when not settled) is over limit
    or missing, in the table's order."""
    if not table:
        raise MeasureError("no node to judge")
    if not (np.isfinite(limit) and limit > 0):
        raise MeasureError("limit must be a positive time")
    late = []
    for name, settle in table.items():
        if settle is None:
            late.append(name)
        elif not (isinstance(settle, (int, float)) and np.isfinite(settle) and settle >= 0):
            raise MeasureError(f"{name}: settling time {settle!r} is not a time")
        elif settle > limit:
            late.append(name)
    return late
