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
OTA2_RANGE_POINTS = 15
OTA2_LOAD = "2p"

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
    """Open-loop gain -d(out)/d(diff) at the midpoints of a dc servo sweep.

    vout: output voltages; vdiff: the inverting input less the non-inverting
    one at each point. Returns (midpoint outputs, gains).
    """
    vout, vdiff = np.asarray(vout, dtype=float), np.asarray(vdiff, dtype=float)
    if vout.shape != vdiff.shape or vout.size < 2 or not (
            np.all(np.isfinite(vout)) and np.all(np.isfinite(vdiff))):
        raise BenchError("gain sweep garbled")
    dout, ddiff = np.diff(vout), np.diff(vdiff)
    if np.any(dout <= 0):
        raise BenchError("the servo did not move the output up the sweep")
    with np.errstate(divide="ignore"):
        gains = np.where(ddiff < 0, -dout / np.where(ddiff == 0, 1, ddiff), np.inf)
    return (vout[1:] + vout[:-1]) / 2, gains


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


MEASUREMENTS = {
    "vref": measure_vref,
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
