# ------------------------------------------------------------------------------
# trims.py  Benches of vref's taps, OTA2 and the offset comparator
# ------------------------------------------------------------------------------
"""Measurements of the trim blocks: vref's sixteen V_T0 taps, OTA2 (the second
integrator's amplifier) over V_CTRL's range, and os_cmp, the clocked
comparator that reads OTA1's output in offset mode.

Every measure_* function takes a corner and a scratch folder and returns a
dict of figures; keys starting with '_' carry tables.
"""

import math
import string
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

DECKS = Path(__file__).resolve().parent / "decks"

VREF_TAPS = 16
VREF_STEP_FRACTION = 1.0 / 105          # a tap is VDD/105: 6.67 mV at 0.7 V

# OTA2's output range: V_CTRL 0.15 V inside either rail
OTA2_RANGE_MARGIN_V = 0.15
OTA2_SWEEP_STEP_V = 0.005
OTA2_LOAD = "2p"
# V_CTRL reaches where OTA2 keeps this gain, inside its range
OTA2_GAIN_MIN = 20.0

# os_cmp: input levels and differences tried, and the clock
CMP_PERIOD_S = 4e-9
CMP_COMMON_MARGIN_V = 0.1
CMP_DIFFS_MV = (10.0, 5.0, 2.0, 1.0, 0.5)


class BenchError(RuntimeError):
    pass


def _deck(name, **values):
    return string.Template((DECKS / f"{name}.cir").read_text()).substitute(values)


# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------
def tap_figures(codes, taps_v, vdd_v, step_fraction=VREF_STEP_FRACTION, count=VREF_TAPS):
    """Step (fitted slope), span and largest error against the ideal line.

    The ideal line is VDD/2 + (code - 7.5) * step_fraction * VDD. Codes must be
    0..count-1, each once.
    """
    codes = np.asarray(codes, dtype=float)
    taps = np.asarray(taps_v, dtype=float)
    if codes.shape != taps.shape or not np.all(np.isfinite(taps)):
        raise BenchError("tap table garbled")
    if sorted(np.round(codes).astype(int).tolist()) != list(range(count)):
        raise BenchError(f"tap table needs codes 0..{count - 1} once each")
    order = np.argsort(codes)
    codes, taps = codes[order], taps[order]
    step = float(np.polyfit(codes, taps, 1)[0])
    ideal = vdd_v / 2 + (codes - (count - 1) / 2) * step_fraction * vdd_v
    return {
        "vref_tap_step_mv": step * 1e3,
        "vref_tap_span_mv": float(taps[-1] - taps[0]) * 1e3,
        "vref_tap_max_error_mv": float(np.max(np.abs(taps - ideal))) * 1e3,
    }


def gain_table(vout, vdiff):
    """Open-loop gain -d(out)/d(diff) by central differences of a dc servo sweep.

    vout: output voltages; vdiff: the inverting input less the non-inverting
    one at each point. Returns (outputs, gains) at the interior points.
    """
    vout, vdiff = np.asarray(vout, dtype=float), np.asarray(vdiff, dtype=float)
    if vout.shape != vdiff.shape or vout.size < 3 or not (
            np.all(np.isfinite(vout)) and np.all(np.isfinite(vdiff))):
        raise BenchError("gain sweep garbled")
    if np.any(np.diff(vout) <= 0):
        raise BenchError("the servo did not move the output up the sweep")
    dout, ddiff = vout[2:] - vout[:-2], vdiff[2:] - vdiff[:-2]
    if np.any(ddiff >= 0):
        raise BenchError("the output does not fall with the inverting input: no gain")
    return vout[1:-1], -dout / ddiff


def gain_reach(levels, gains, middle, gain_min=OTA2_GAIN_MIN):
    """The output span around middle over which the gain stays at gain_min or
    more: from middle outward to the first crossing below it on either side,
    interpolated, or to the table's end. levels must rise strictly and hold
    middle."""
    levels, gains = np.asarray(levels, dtype=float), np.asarray(gains, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape or levels.size < 3 or not (
            np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise BenchError("gain table garbled")
    if np.any(np.diff(levels) <= 0) or not levels[0] < middle < levels[-1]:
        raise BenchError("gain table levels must rise and hold the middle")
    if np.interp(middle, levels, gains) < gain_min:
        raise BenchError(f"OTA2's gain is under {gain_min:g} at mid range")
    above = levels > middle
    ends = []
    for side in (np.nonzero(~above)[0][::-1], np.nonzero(above)[0]):
        end = levels[side[-1]]
        previous = (middle, float(np.interp(middle, levels, gains)))
        for index in side:
            if gains[index] < gain_min:
                (v0, g0), (v1, g1) = previous, (levels[index], gains[index])
                end = v0 + (gain_min - g0) * (v1 - v0) / (g1 - g0)
                break
            previous = (levels[index], gains[index])
        ends.append(float(end))
    return ends[0], ends[1]


def unity_crossing_hz(freq, gain_db):
    """First frequency where the gain falls through 0 dB, log-interpolated."""
    freq, gain_db = np.asarray(freq, dtype=float), np.asarray(gain_db, dtype=float)
    if freq.shape != gain_db.shape or freq.size < 2 or not np.all(np.isfinite(gain_db)):
        raise BenchError("ac sweep garbled")
    below = np.nonzero(gain_db < 0)[0]
    if gain_db[0] <= 0 or below.size == 0:
        raise BenchError("the gain does not cross 0 dB in the sweep")
    k = int(below[0])
    fraction = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
    return float(np.exp(np.log(freq[k - 1]) + fraction * np.log(freq[k] / freq[k - 1])))


def gain_bandwidth_hz(freq, gain_db, low=5e6, high=30e6):
    """Gain times frequency, the median over [low, high], where an integrating
    amplifier falls at 20 dB a decade; raises if the slope there is not -1."""
    freq, gain_db = np.asarray(freq, dtype=float), np.asarray(gain_db, dtype=float)
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < 3 or not np.all(np.isfinite(gain_db[band])):
        raise BenchError("too few points for the gain-bandwidth product")
    slope = np.polyfit(np.log10(freq[band]), gain_db[band], 1)[0]
    if not -24 < slope < -16:
        raise BenchError(f"gain falls at {slope:.1f} dB a decade over {low:g}..{high:g} Hz, not -20")
    return float(np.median(10 ** (gain_db[band] / 20) * freq[band]))


def decisions(time, clock, out, level, delay_s):
    """The output level delay_s after each clock rising edge, as booleans."""
    time, clock, out = (np.asarray(a, dtype=float) for a in (time, clock, out))
    edges = measure.crossings(time, clock, level, "rise")
    edges = edges[edges + delay_s <= time[-1]]
    if edges.size == 0:
        raise BenchError("no clock edge with a decision in the run")
    return edges, np.interp(edges + delay_s, time, out) > level


def decision_delays(time, clock, out, level, edges_expected):
    """Delay from each clock rising edge to the output's next crossing."""
    time, clock, out = (np.asarray(a, dtype=float) for a in (time, clock, out))
    edges = measure.crossings(time, clock, level, "rise")
    flips = np.sort(np.concatenate([measure.crossings(time, out, level, "rise"),
                                    measure.crossings(time, out, level, "fall")]))
    delays = []
    for edge in edges:
        later = flips[flips > edge]
        if later.size and later[0] - edge < CMP_PERIOD_S / 2:
            delays.append(later[0] - edge)
    if len(delays) < edges_expected:
        raise BenchError(f"the output moved after {len(delays)} edges, not {edges_expected}")
    return np.array(delays)


# ------------------------------------------------------------------------------
# vref
# ------------------------------------------------------------------------------
def measure_vref(corner, folder):
    """The sixteen V_T0 taps and V_X under a 2 mA load, by a dc sweep of the code."""
    r = spice.run_deck(corner, folder, "trim_vref", _deck("trim_vref"), "dc Vcode 0 15 1",
                       ["v(vt0)", "v(vx)", "v(vcm)", "v(t3)"])
    codes = r["scale"]
    if codes.size != VREF_TAPS or abs(r["v(t3)"][-1] - corner.vdd) > 1e-6 or abs(r["v(t3)"][7]) > 1e-6:
        raise BenchError("code sweep did not set the tap bits")
    out = tap_figures(codes, r["v(vt0)"], corner.vdd)
    out["vref_vx_error_mv"] = float(np.mean(r["v(vx)"]) - corner.vdd / 2) * 1e3
    out["vref_vcm_error_mv"] = float(np.mean(r["v(vcm)"]) - corner.vdd / 2) * 1e3
    out["_vref_taps_v"] = [float(v) for v in r["v(vt0)"]]
    return out


# ------------------------------------------------------------------------------
# OTA2
# ------------------------------------------------------------------------------
def steepest_slope(time, value, start, stop, span=20e-12):
    """Largest rate of change of value inside [start, stop], over span-wide steps (V/s).

    The waveform is resampled on a span/4 grid and differenced over span, so a
    single time step's glitch does not count as slew.
    """
    time, value = measure._check(time, value)
    if not (time[0] <= start < stop <= time[-1]) or span <= 0 or stop - start < 2 * span:
        raise BenchError("slope window outside the waveform or too short")
    grid = np.arange(start, stop, span / 4)
    v = np.interp(grid, time, value)
    slopes = (v[4:] - v[:-4]) / (grid[4:] - grid[:-4])
    return float(np.max(np.abs(slopes)))


def measure_ota2(corner, folder):
    """Gain over V_CTRL's range, GBW and phase margin at mid output, the
    largest input noise over 1-25 MHz, power, the slew rate (the slower of
    the steepest rise and fall of a follower after a 0.2 V step), and the part
    of V_CTRL's range where the gain stays at OTA2_GAIN_MIN or more (gain_reach),
    which the ring's range is read over."""
    vdd = corner.vdd
    low, high = OTA2_RANGE_MARGIN_V, vdd - OTA2_RANGE_MARGIN_V
    step = OTA2_SWEEP_STEP_V
    r = spice.run_deck(corner, folder, "trim_ota2_dc", _deck("trim_ota2_dc", load=OTA2_LOAD),
                       f"dc Vo {low - 6 * step:.6f} {high + 6 * step + 1e-9:.6f} {step:.6f}",
                       ["v(out)", "v(inn)", "v(cm)"])
    levels, gains = gain_table(r["v(out)"], r["v(inn)"] - r["v(cm)"])
    if levels[0] > low or levels[-1] < high:
        raise BenchError(f"the output covers {levels[0]:.3f}..{levels[-1]:.3f} V only")
    # the range's ends are read by interpolation between the sweep's points
    inside = (levels > low) & (levels < high)
    ends = np.interp([low, high], levels, gains)
    levels = np.concatenate([[low], levels[inside], [high]])
    gains = np.concatenate([[ends[0]], gains[inside], [ends[1]]])
    body = _deck("trim_ota2_ac", load=OTA2_LOAD)
    r = spice.run_deck(corner, folder, "trim_ota2_ac", body, "ac dec 40 1k 10G",
                       ["vdb(out)", "vp(out)"])
    ugf = unity_crossing_hz(r["scale"], r["vdb(out)"])
    gbw = gain_bandwidth_hz(r["scale"], r["vdb(out)"])
    phase = np.unwrap(r["vp(out)"]) * 180 / np.pi
    margin = 180 - (phase[0] - np.interp(ugf, r["scale"], phase))
    r = spice.run_deck(corner, folder, "trim_ota2_noise", body, "noise v(out) Vac dec 20 1meg 25meg",
                       ["inoise_spectrum"], extra_control="setplot noise1")
    band = (r["scale"] >= 1e6 * 0.999) & (r["scale"] <= 25e6 * 1.001)
    if np.count_nonzero(band) < 10 or not np.all(np.isfinite(r["inoise_spectrum"][band])):
        raise BenchError("noise sweep garbled")
    r2 = spice.run_deck(corner, folder, "trim_ota2_op", body, "op", ["i(Vdd)"])
    r3 = spice.tran(corner, folder, "trim_ota2_slew", _deck("trim_ota2_slew", load=OTA2_LOAD),
                    2e-12, 22e-9, ["v(out)"])
    rise = steepest_slope(r3["time"], r3["v(out)"], 1.9e-9, 11.9e-9)
    fall = steepest_slope(r3["time"], r3["v(out)"], 11.9e-9, 21.9e-9)
    reach_low, reach_high = gain_reach(levels, gains, vdd / 2)
    return {
        "ota2_vctrl_low_v": reach_low,
        "ota2_vctrl_high_v": reach_high,
        "ota2_slew_v_per_ns": min(rise, fall) * 1e-9,
        "ota2_gain_min": float(np.min(gains)),
        "ota2_gbw_mhz": gbw / 1e6,
        "ota2_ugf_mhz": ugf / 1e6,
        "ota2_pm_deg": float(margin),
        "ota2_noise_nv_rthz": float(np.max(r["inoise_spectrum"][band])) * 1e9,
        "ota2_power_mw": float(-r2["i(Vdd)"][0] * vdd * 1e3),
        "_": [(round(float(v), 4), round(float(g), 2)) for v, g in zip(np.append(levels[:-1:4], levels[-1]),
                                                                 np.append(gains[:-1:4], gains[-1]))],
    }


# ------------------------------------------------------------------------------
# os_cmp
# ------------------------------------------------------------------------------
CMP_FIRST_EDGE_S = 2e-9


def cmp_sequence(vdd_v, diffs_mv=CMP_DIFFS_MV, margin_v=CMP_COMMON_MARGIN_V):
    """(cm, signed difference) per cycle: each level steps down through the
    differences, each with both signs, so a right answer toggles OUT."""
    levels = (margin_v, 0.2, vdd_v / 2, vdd_v - 0.2, vdd_v - margin_v)
    return [(cm, sign * d * 1e-3) for cm in levels for d in diffs_mv for sign in (1, -1)]


def resolved_mv(sequence, answers, diffs_mv=CMP_DIFFS_MV):
    """Smallest difference such that it and every larger one were decided right."""
    if len(sequence) != len(answers):
        raise BenchError("one decision per cycle needed")
    wrong = {abs(round(d * 1e3, 6)) for (cm, d), answer in zip(sequence, answers)
             if answer != (d > 0)}
    best = None
    for d in sorted(diffs_mv, reverse=True):
        if round(d, 6) in wrong:
            break
        best = d
    if best is None:
        raise BenchError(f"the comparator missed the largest difference, {max(diffs_mv)} mV")
    return best


def _pwl_steps(values, first_edge, period, ramp=100e-12):
    """PWL text holding values[i] over cycle i, moved at each falling edge."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        moment = first_edge + (index - 0.5) * period
        points += [(moment, values[index - 1]), (moment + ramp, values[index])]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def measure_os_cmp(corner, folder):
    """Decision delay at 10 mV, the smallest difference resolved, and power."""
    vdd = corner.vdd
    sequence = cmp_sequence(vdd)
    cycles = len(sequence)
    body = _deck("trim_os_cmp", first=f"{CMP_FIRST_EDGE_S:.6g}",
                 inp=_pwl_steps([cm + d / 2 for cm, d in sequence], CMP_FIRST_EDGE_S, CMP_PERIOD_S),
                 inn=_pwl_steps([cm - d / 2 for cm, d in sequence], CMP_FIRST_EDGE_S, CMP_PERIOD_S))
    tstop = CMP_FIRST_EDGE_S + cycles * CMP_PERIOD_S
    r = spice.tran(corner, folder, "trim_os_cmp", body, 2e-12, tstop,
                   ["v(clk)", "v(out)", "i(Vcmp)"], uic=True)
    time, level = r["time"], vdd / 2
    edges, answers = decisions(time, r["v(clk)"], r["v(out)"], level, CMP_PERIOD_S - 0.1e-9)
    if edges.size != cycles or abs(edges[0] - CMP_FIRST_EDGE_S) > 0.1e-9:
        raise BenchError(f"expected {cycles} clock edges from {CMP_FIRST_EDGE_S:g} s, got {edges.size}")
    delays = decision_delays(time, r["v(clk)"], r["v(out)"], level, 0)
    # the first cycle may find OUT already where it goes: its delay is not read
    big = [i for i, (cm, d) in enumerate(sequence)
           if i > 0 and abs(abs(d) - max(CMP_DIFFS_MV) * 1e-3) < 1e-9]
    big_delays = []
    for index in big:
        moved = np.sort(np.concatenate([measure.crossings(time, r["v(out)"], level, "rise"),
                                        measure.crossings(time, r["v(out)"], level, "fall")]))
        moved = moved[(moved > edges[index]) & (moved < edges[index] + CMP_PERIOD_S / 2)]
        if moved.size != 1:
            raise BenchError(f"OUT did not move once after edge {index} at {max(CMP_DIFFS_MV)} mV")
        big_delays.append(moved[0] - edges[index])
    window = (time >= edges[0]) & (time <= edges[-1])
    current = -np.trapezoid(r["i(Vcmp)"][window], time[window]) / (edges[-1] - edges[0])
    return {
        "os_cmp_delay_ps": float(np.max(big_delays)) * 1e12,
        "os_cmp_resolved_mv": resolved_mv(sequence, list(answers)),
        "os_cmp_power_uw": float(current * vdd) * 1e6,
        "_os_cmp_answers": [(round(cm, 4), round(d * 1e3, 3), bool(a))
                            for (cm, d), a in zip(sequence, answers)],
        "_os_cmp_delays_ps": [float(x) * 1e12 for x in delays],
    }


# ------------------------------------------------------------------------------
# OTA1's offset trim
# ------------------------------------------------------------------------------
def trim_steps(codes, offsets_mv, count=64):
    """Mean step and span of an offset-against-code table; raises unless the
    table holds codes 0..count-1 and rises with the code."""
    codes = np.asarray(codes, dtype=float)
    offsets = np.asarray(offsets_mv, dtype=float)
    if codes.shape != (count,) or np.any(np.round(codes) != np.arange(count)):
        raise BenchError(f"trim table needs codes 0..{count - 1} in order")
    if offsets.shape != codes.shape or not np.all(np.isfinite(offsets)):
        raise BenchError("trim table garbled")
    steps = np.diff(offsets)
    if np.any(steps <= 0):
        raise BenchError("the offset does not rise with the code at every step")
    return float(np.mean(steps)), float(offsets[-1] - offsets[0]), float(np.max(steps))


# The sweep can lose its operating point at a code where OTA1's output stage
# moves (at ff, code 48, every stepping method failing, with a faster class-AB
# bias): these options and a downward sweep are tried in turn, the first as the
# sweep always ran. 10 GOhm on every node moves the follower's output by well
# under 1 uV.
OSTRIM_RETRIES = (("", "dc Vcode 0 63 1"), ("rshunt=1e10", "dc Vcode 0 63 1"),
                  ("rshunt=1e10 gmin=1e-10", "dc Vcode 0 63 1"), ("rshunt=1e10", "dc Vcode 63 0 -1"),
                  ("rshunt=1e9 gmin=1e-10", "dc Vcode 63 0 -1"))


def ostrim_sweep(corner, folder, retries=OSTRIM_RETRIES):
    """The offset run's vectors in rising code order, from the first attempt that runs."""
    error = None
    for attempt, (options, sweep) in enumerate(retries):
        name = "trim_ostrim" if attempt == 0 else f"trim_ostrim_retry{attempt}"
        try:
            r = spice.run_deck(corner, folder, name, _deck("trim_ostrim"), sweep,
                               ["v(out)", "v(vx)", "v(os5)"], options=options)
        except spice.SimError as failure:
            error = failure
            continue
        order = np.argsort(r["scale"])
        return {key: np.asarray(value)[order] for key, value in r.items()}
    raise error


def measure_ostrim(corner, folder):
    """OTA1's offset (SUM's balance point less V_X) at each ostrim code."""
    r = ostrim_sweep(corner, folder)
    if abs(r["v(os5)"][31]) > 1e-6 or abs(r["v(os5)"][32] - corner.vdd) > 1e-6:
        raise BenchError("code sweep did not set the trim bits")
    offsets = (r["v(out)"] - r["v(vx)"]) * 1e3
    step, span, largest = trim_steps(r["scale"], offsets)
    return {
        "ostrim_lsb_mv": step,
        "ostrim_lsb_max_mv": largest,
        "ostrim_span_mv": span,
        "ostrim_offset_code32_mv": float(offsets[32]),
        "_ota1_offset_mv_by_code": [float(v) for v in offsets],
    }


MEASUREMENTS = {
    "vref": measure_vref,
    "os_cmp": measure_os_cmp,
    "ota2": measure_ota2,
    "ostrim": measure_ostrim,
}


if __name__ == "__main__":
    import corner as corners

    run = corners.current(sys.argv[2] if len(sys.argv) > 2 else "tt_0p70v_25c")
    names = [sys.argv[1]] if len(sys.argv) > 1 and sys.argv[1] != "all" else list(MEASUREMENTS)
    root = corners.ROOT / "build" / "bench" / "trims" / run.name
    for name in names:
        for key, value in MEASUREMENTS[name](run, root / name).items():
            if key.startswith("_"):
                print(f"{key} = {value!r}")
            else:
                print(f"{key} = {value:.6g}")
