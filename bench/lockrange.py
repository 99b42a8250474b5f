# ------------------------------------------------------------------------------
# lockrange.py  Lock V_T over threshold mismatch, after calibration
# ------------------------------------------------------------------------------
"""The lock-range bench: sixteen fixed-seed mismatch samples of the converter,
OTA1 and the two buffers (V_X's inside vref, and V_T's), each calibrated as
the start-up logic does it, and the lock V_T each then settles to.

Once per corner, on a sample without mismatch, the DIV packet's charge and the
net charge's slope against V_TB turn a net charge per cycle into a ratio and a
balance V_T. Per seed, with delvtrand of sigma vth_sigma on every transistor of fv_conv,
ota1, vref and both vbufs (each block drawn from its own stream of the seed):
1. offset mode, a dc sweep of ostrim: OSC = 1 where OTA1's output lies above
   VCM; the calibration's SAR picks the code from these decisions;
2. a short transient at DIV level code 8 and C_F code 16 with V_T at the
   count tap gives the net charge per cycle, so the ratio f_div / f_ref the
   2 us count would see; the calibration turns its count into a level code;
3. the same at the picked level code gives the second count, and with the
   first the level step's measured size, which scales the C_F step; the
   calibration turns both into the C_F code;
4. the lock V_T, the V_T at which the packets balance at the picked codes,
   read through the real V_T buffer: predicted from the second count's net
   charge moved by the C_F table's ratio change at the picked code times the
   DIV packet, turned into V_T through C_T (predicted_lock_vt). The
   calibration assumes the same: the ratio linear in the C_F code between the
   table's codes. The seeds whose predicted margin lies within
   PREDICTION_GUARD_MV of the worst are then run at their picked codes
   (to_confirm), until the worst margin is a run's; a run that misses its
   prediction by more than the guard has every seed run.
The figure is the worst margin of lock V_T inside the pump's window.

PREDICTION_CHECK: the prediction against the run at the picked codes
(schematic, lock-range run at commit 2d81580, LOCKRANGE_THREADS=2), predicted
less run: at tt seed 3 (level 13, C_F 16 -> 6) -3.24 mV, seed 4 (level 10,
C_F 7) -1.38 mV, seed 1 (level 13, C_F 9) +0.56 mV. The seed's C_F step
differs from the table's, made without mismatch, by a few %: about 0.35 mV a
code moved, mostly on the optimistic side, so the prediction alone would
read the worst margin up to 3.2 mV high (80.0 against 76.8 mV at tt).

The scale's run at the count tap, level 8 and C_F 16 is the level and C_F
tables' point at their nominal codes (the same deck), so those tables take it
from the scale; a bench makes the scale once and passes it on.
"""

import os
import re
import string
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import inner  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
from ring_div import mismatch_copy  # noqa: E402
from model import calibration  # noqa: E402

DECKS = Path(__file__).resolve().parent / "decks"
SPICE = Path(__file__).resolve().parent.parent / "spice"

SEEDS = tuple(range(1, 17))
# ngspice processes a lock range runs at once. The model bench runs it at a low
# priority beside the loop benches, so more processes only fill cores the others
# leave; at the sign-off's end the model bench at ff is alone with its seeds.
THREADS = 5
# seeds whose predicted margins lie near the worst, run together while the
# predictions hold; once one misses, every seed left runs, THREADS at a time
CONFIRM_BATCH = 3
F_REF = 250e6
PERIOD = 1 / F_REF
CYCLES = 5
# the net charge is read over the last cycles of a run: at ss OTA1 and SUM take
# three or four cycles to follow a net charge (the mean over all cycles read
# 30 % low), at tt one
SETTLED_CYCLES = 3
C_I1 = 40e-12
TRAN_OPTIONS = "method=trap xmu=0.4"
# Maximum step of the short transients. 5 ps against 3.5 ps on seed 3 (level 10,
# C_F 16 at the count tap, schematic): net charge per cycle 647.51 / 647.65 fC at
# tt and 571.95 / 572.12 fC at ss (0.1 mV of lock V_T through C_T), about a third
# less CPU (doc/failures/ci-time.md, attempt 8). At ff 5 ps stops about 1 to 2 ns
# in, at a packet's end, and so do 4.5 and 4.7 ps; three seeds of four then run
# whole at 3.3 ps, the retry schedule's third step (spice.SEGMENT_RETRIES), and
# the fourth at 2.5 ps, so at ff these decks start at 3.3 ps (spice.STALL_START;
# attempt 14).
LOCK_STEP_S = 5e-12
# V_T step of the run that gives the net charge's slope against V_TB: large
# against the few fC that the short runs' drift leaves
VT_STEP_V = 0.04
# cycles of the DIV-only run read for its packet, and how far apart their
# charges may lie. That run holds SUM on V_X by an ideal source and reads the
# packet from its current: through OTA1 alone the integrator's output reaches
# its rail within five cycles, and at ss it lags the packets by several. At ss
# the packet still creeps up by about 6 % a cycle while the common gate's bias
# settles (its 10 pF and 120 kOhm hold 1.2 us).
DIV_PACKET_CYCLES = 3
DIV_PACKET_SPREAD = 0.15
# DIV level trim code while fv_conv's level pins are tied at mid-scale
LEVEL_NOMINAL_CODE = 8
# the blocks copied per seed, in the order their offsets are drawn
BLOCKS = ("fv_conv", "ota1", "vref", "vbuf")
# How far a predicted lock V_T's margin may lie above the worst margin and still
# be run at its picked codes (PREDICTION_CHECK in the module's docstring: the
# prediction missed the run by up to 3.2 mV, on the optimistic side).
PREDICTION_GUARD_MV = 6.0


class BenchError(RuntimeError):
    pass


def _deck(name, **values):
    return string.Template((DECKS / f"{name}.cir").read_text()).substitute(values)


def _clock(name, node, delay, high=1.98e-9, edge=20e-12):
    return (f"V{name} {node}_src 0 pulse(0 {{vdd}} {delay:.6g} {edge:.3g} {edge:.3g} "
            f"{high:.6g} {PERIOD:.6g})\nR{name} {node}_src {node} 50\n")


def code_sources(prefix, bits, code, vdd):
    """Static 0/VDD sources for a code's bits, bit 0 first."""
    if not 0 <= code < (1 << bits):
        raise BenchError(f"code {code} out of range for {bits} bits")
    return "".join(f"V{prefix}{bit} {prefix}{bit} 0 {vdd if (code >> bit) & 1 else 0:.6g}\n"
                   for bit in range(bits))


# ------------------------------------------------------------------------------
# Mismatch samples
# ------------------------------------------------------------------------------
def sample_text(seed, sigma, texts):
    """The seed's mismatched copies: fv_conv, ota1, vref with its own V_X
    buffer (vbuf<suffix>x) and the V_T buffer (vbuf<suffix>)."""
    # one stream a block, so a device added to one block leaves the others' draws
    streams = [np.random.default_rng([seed, block]) for block in range(5)]
    suffix = f"_s{seed}"
    conv, _ = mismatch_copy(texts["fv_conv"], "fv_conv", suffix, streams[0], sigma)
    ota1, _ = mismatch_copy(texts["ota1"], "ota1", suffix, streams[1], sigma)
    vref, _ = mismatch_copy(texts["vref"], "vref", suffix, streams[2], sigma)
    vref, count = re.subn(r"(?im)^(x\S*\s.*\s)vbuf(\s*(\$.*)?)$", rf"\g<1>vbuf{suffix}x\g<2>", vref)
    if count != 1:
        raise BenchError(f"vref holds {count} vbuf instances, not one")
    buffer_x, _ = mismatch_copy(texts["vbuf"], "vbuf", suffix + "x", streams[3], sigma)
    buffer_t, _ = mismatch_copy(texts["vbuf"], "vbuf", suffix, streams[4], sigma)
    return suffix, conv + ota1 + vref + buffer_x + buffer_t


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------
def osc_by_code(codes, v_out, v_cm):
    """OSC per ostrim code: 1 where OTA1's output lies above VCM."""
    codes = np.asarray(codes, dtype=float)
    if codes.size != 64 or np.any(np.round(codes) != np.arange(64)):
        raise BenchError("offset sweep must hold codes 0..63 in order")
    v_out, v_cm = np.asarray(v_out, dtype=float), np.asarray(v_cm, dtype=float)
    if v_out.shape != codes.shape or not np.all(np.isfinite(v_out)) or not np.all(np.isfinite(v_cm)):
        raise BenchError("offset sweep garbled")
    return [bool(x) for x in v_out > v_cm]


def ostrim_from_decisions(osc):
    """The logic's SAR on OSC: a trial bit is kept while OSC = 0."""
    if len(osc) != 64:
        raise BenchError("one decision per code needed")
    code, _ = calibration.sar_code(lambda trial: not osc[trial], calibration.OSTRIM_BITS)
    return code


def balance_vt(q_net_c, vtb_v, vt_v, c_t_f):
    """V_T at which the packets balance, through the V_T buffer's offset.

    A charge q_net added per cycle at V_TB needs V_TB lower by q_net / C_T;
    V_T sits below V_TB by the buffer's offset, vtb_v - vt_v.
    """
    if not c_t_f > 0:
        raise BenchError("C_T must be positive")
    return vtb_v - q_net_c / c_t_f - (vtb_v - vt_v)


def predicted_lock_vt(counted, dratio, q_div_c, c_t_f):
    """Lock V_T at a C_F code from the run at code 16 (counted: its q_net_c,
    vtb_v and vt_v): the C_F code moves the ratio by dratio, so the net
    charge by dratio times the DIV packet; balance_vt turns that into V_T."""
    if not isinstance(counted, dict):
        raise BenchError("lock V_T prediction: the counted run must be a table")
    values = [counted.get(key) for key in ("q_net_c", "vtb_v", "vt_v")] + [dratio, q_div_c]
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError):
        raise BenchError("lock V_T prediction: a figure is missing or not a number") from None
    if not all(np.isfinite(values)):
        raise BenchError("lock V_T prediction: a figure is not finite")
    q_net, vtb, vt, dratio, q_div = values
    if not q_div > 0:
        raise BenchError("the DIV packet must be positive")
    return balance_vt(q_net + dratio * q_div, vtb, vt, c_t_f)


def cf_step_scale(first, second, level, level_step, vx_nominal_v, vdd):
    """The seed's C_F step over the table's, from the seed's own count runs.

    A C_F code moves a plate that swings from V_X to VDD, so its charge scales
    with VDD - V_X: the seed's V_X (second['vx_v']) against the sample's without
    mismatch. Where a seed's packets answer a trim less (at ss some seeds' level
    step, measured between its two counts, is half the table's), the C_F step
    shrinks with it: the ratio's change between the two count runs over the
    table's level step (level_step, the ratio's change a level code; negative)
    times the codes moved, held within the calibration's TRIM_GAIN_LIMITS, 1 at
    level 8 where the two runs are one. The calibration scales its C_F step by
    the same measured level step (calibration.trim_gain)."""
    values = [first.get("ratio") if isinstance(first, dict) else None,
              second.get("ratio") if isinstance(second, dict) else None,
              second.get("vx_v") if isinstance(second, dict) else None,
              level_step, vx_nominal_v, vdd]
    try:
        r1, r2, vx, step, vx0, vdd = (float(value) for value in values)
    except (TypeError, ValueError):
        raise BenchError("C_F step scale: a figure is missing or not a number") from None
    if not all(np.isfinite([r1, r2, vx, step, vx0, vdd])):
        raise BenchError("C_F step scale: a figure is not finite")
    if not step < 0:
        raise BenchError("C_F step scale: the level step must be negative (a higher code "
                         "lowers the ratio)")
    if not (0 < vx < vdd and 0 < vx0 < vdd):
        raise BenchError("C_F step scale: V_X must lie between the rails")
    if level == calibration.LEVEL_NOMINAL_CODE:
        gain = 1.0
    else:
        low, high = calibration.TRIM_GAIN_LIMITS
        gain = min(high, max(low, (r2 - r1) / ((level - calibration.LEVEL_NOMINAL_CODE) * step)))
    return gain * (vdd - vx) / (vdd - vx0)


def packet_per_cycle(time, i_hold, v1, edges, c_int, cycles=DIV_PACKET_CYCLES,
                     spread=DIV_PACKET_SPREAD, guard=0.1e-9):
    """The DIV packet from a run with REF held low and SUM held on V_X by an
    ideal source (i_hold its current, + terminal on SUM): the charge taken from
    SUM in each of the cycles after the first, what the source gives less what
    OTA1's output pushes in through C_I1; refused when those cycles disagree by
    more than spread or the packet does not take charge."""
    time, i_hold = measure._check(time, i_hold)
    v1 = np.asarray(v1, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if v1.shape != time.shape or not np.all(np.isfinite(v1)):
        raise BenchError("DIV packet: OTA1's output garbled")
    if edges.size < cycles + 2:
        raise BenchError(f"DIV packet: {edges.size} edges, need {cycles + 2}")
    given = np.concatenate([[0.0], np.cumsum(-0.5 * (i_hold[1:] + i_hold[:-1]) * np.diff(time))])
    marks = edges[1:cycles + 2] - guard
    if marks[0] < time[0] or marks[-1] > time[-1]:
        raise BenchError("DIV packet: edge outside the waveform")
    source = np.diff(np.interp(marks, time, given))
    pushed = c_int * np.diff(np.interp(marks, time, v1))
    steps = list(source + pushed)
    mean = float(np.mean(steps))
    if not mean > 0 or (max(steps) - min(steps)) > spread * mean:
        raise BenchError("DIV packet: per-cycle charges " + ", ".join(f"{s:.4g}" for s in steps)
                         + " C disagree or have the wrong sign")
    return mean


def margins_summary(seeds, margins_mv):
    """Worst margin and its seed; both lists in the same order."""
    if len(seeds) != len(margins_mv) or not seeds:
        raise BenchError("one margin per seed needed")
    values = np.asarray(margins_mv, dtype=float)
    if not np.all(np.isfinite(values)):
        raise BenchError("a margin is not finite")
    worst = int(np.argmin(values))
    return float(values[worst]), seeds[worst]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# The open-loop sweep can lose the operating point where OTA1's output swaps
# rails; these options and a downward sweep are tried in turn.
OFFSET_RETRIES = (("rshunt=1e10", "dc Vcode 0 63 1"), ("rshunt=1e10 gmin=1e-10", "dc Vcode 0 63 1"),
                  ("rshunt=1e10", "dc Vcode 63 0 -1"), ("rshunt=1e9 gmin=1e-10", "dc Vcode 63 0 -1"))


def _offset_sweep(corner, folder, suffix, sample):
    body = f'.include "{sample}"\n' + _deck("trim_offset", suffix=suffix)
    error = None
    for attempt, (options, sweep) in enumerate(OFFSET_RETRIES):
        name = "trim_offset" if attempt == 0 else f"trim_offset_retry{attempt}"
        try:
            r = spice.run_deck(corner, folder, name, body, sweep, ["v(v1)", "v(vcm)", "v(vx)"],
                               options=options)
        except spice.SimError as failure:
            error = failure
            continue
        order = np.argsort(r["scale"])
        return (osc_by_code(r["scale"][order], r["v(v1)"][order], r["v(vcm)"][order]),
                float(np.mean(r["v(vx)"])))
    raise error


def _lock_run(corner, folder, name, suffix, sample, vt_v, ostrim, cf, scale=None, ref_on=True,
              level=LEVEL_NOMINAL_CODE):
    """Net charge per cycle on SUM and the buffered levels; with the packet
    scale, the V_T at which the packets balance. With ref_on False REF stays
    low, so the net charge is the DIV packet's alone."""
    vdd = corner.vdd
    codes = (code_sources("os", 6, ostrim, vdd) + code_sources("cf", 5, cf, vdd)
             + code_sources("l", 4, level, vdd))
    ref = _clock("ref", "ref", 1e-9) if ref_on else "Vref ref 0 0\nVhold sum vx 0\n"
    body = f'.include "{sample}"\n' + _deck(
        "trim_lock", suffix=suffix, vt=f"{vt_v:.6f}", os=str(ostrim), cf=str(cf), codes=codes,
        level=str(level),
        ref=ref, div=_clock("div", "div", 1e-9, high=0.8e-9))
    vectors = ["v(div)", "v(v1)", "v(vx)", "v(vtb)", "v(vt)"] + ([] if ref_on else ["i(Vhold)"])
    r = spice.tran_retried(corner, folder, name, body, LOCK_STEP_S, (CYCLES + 1.5) * PERIOD, vectors,
                           options=TRAN_OPTIONS, refuse_source_stepping=True)
    t = r["time"]
    edges = measure.crossings(t, r["v(div)"], vdd / 2, "rise")
    if edges.size < CYCLES:
        raise BenchError(f"{name}: {edges.size} clock edges, not {CYCLES}")
    if ref_on:
        q_net = inner.net_charge_per_cycle(t, r["v(v1)"], edges[-(SETTLED_CYCLES + 1):],
                                           C_I1 * corner.cap_scale)
    else:
        q_net = -packet_per_cycle(t, r["i(Vhold)"], r["v(v1)"], edges, C_I1 * corner.cap_scale)
    after = t > edges[1]
    vtb, vt, vx = (float(np.mean(r[key][after])) for key in ("v(vtb)", "v(vt)", "v(vx)"))
    out = {"q_net_c": q_net, "vtb_v": vtb, "vt_v": vt, "vx_v": vx}
    if scale is not None:
        if "c_t_f" in scale:
            out["vt_lock_v"] = balance_vt(q_net, vtb, vt, scale["c_t_f"])
        out["ratio"] = 1 + q_net / scale["q_div_c"]
    return out


def packet_scale(corner, folder, threads=2, slope=True):
    """The DIV packet's charge and the net charge's slope against V_TB, on a
    sample without mismatch: they turn a net charge into a ratio and a V_T.
    Its run at the count tap, level 8 and C_F 16 is kept under 'nominal'.
    Without slope the V_T-step run is left out and so is c_t_f: ratios alone."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    texts = {name: (SPICE / f"{name}.sp").read_text() for name in BLOCKS}
    suffix, text = sample_text(0, 0.0, texts)
    sample = folder / "sample.sp"
    sample.write_text(text)
    osc, _ = _offset_sweep(corner, folder, suffix, sample)
    ostrim = ostrim_from_decisions(osc)
    tap = calibration.vtrim_tap_v(calibration.VTRIM_COUNT_TAP, corner.vdd / 2, corner.vdd)
    jobs = {"div": (tap, False), "low": (tap, True)}
    if slope:
        jobs["high"] = (tap + VT_STEP_V, True)
    with ThreadPoolExecutor(max_workers=min(threads, len(jobs))) as pool:
        runs = dict(zip(jobs, pool.map(
            lambda key: _lock_run(corner, folder, f"trim_scale_{key}", suffix, sample,
                                  jobs[key][0], ostrim, calibration.CF_NOMINAL_CODE,
                                  ref_on=jobs[key][1], level=LEVEL_NOMINAL_CODE), jobs)))
    q_div = -runs["div"]["q_net_c"]
    if not q_div > 0:
        raise BenchError(f"packet scale wrong: DIV packet {q_div:.3g} C")
    scale = {"q_div_c": q_div, "ostrim": ostrim, "suffix": suffix, "sample": sample,
             "tap_v": tap, "nominal": runs["low"]}
    if slope:
        c_t = ((runs["high"]["q_net_c"] - runs["low"]["q_net_c"])
               / (runs["high"]["vtb_v"] - runs["low"]["vtb_v"]))
        if not c_t > 0:
            raise BenchError(f"packet scale wrong: slope {c_t:.3g} F")
        scale["c_t_f"] = c_t
    return scale


def measure_packet_scale(corner, folder, threads=None):
    """The packet scale as a block run: shared by the level trim and the lock
    range of one bench, so its figures are kept under '_packet_scale'."""
    threads = int(threads or os.environ.get("LOCKRANGE_THREADS", THREADS))
    return {"_packet_scale": packet_scale(corner, folder, threads)}


SCALE_KEYS = ("q_div_c", "c_t_f", "ostrim", "suffix", "sample", "tap_v", "nominal")


def checked_scale(scale):
    """A packet scale passed on from another run, refused when incomplete or garbled."""
    if not isinstance(scale, dict):
        raise BenchError("the packet scale must be packet_scale's table")
    missing = [key for key in SCALE_KEYS if key not in scale]
    if missing:
        raise BenchError("the packet scale lacks " + ", ".join(missing))
    for key in ("q_div_c", "c_t_f"):
        value = scale[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not np.isfinite(value) or not value > 0:
            raise BenchError(f"the packet scale's {key} is not a positive number: {value!r}")
    if not Path(scale["sample"]).is_file():
        raise BenchError(f"the packet scale's sample {scale['sample']} is not there")
    if not np.isfinite(float(scale["nominal"].get("q_net_c", np.nan))):
        raise BenchError("the packet scale's nominal run holds no net charge")
    return scale


def nominal_ratio(scale):
    """The ratio at level 8 and C_F 16 from the scale's own run of that deck."""
    return 1 + scale["nominal"]["q_net_c"] / scale["q_div_c"]


def run_seed(corner, folder, seed, texts, scale, cf_dratio_by_code, level_step):
    folder = Path(folder) / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    suffix, text = sample_text(seed, corner.vth_sigma, texts)
    sample = folder / "sample.sp"
    sample.write_text(text)
    vdd = corner.vdd

    osc, vx = _offset_sweep(corner, folder, suffix, sample)
    ostrim = ostrim_from_decisions(osc)

    # the first ratio count at level 8 and C_F 16, V_T at the count tap
    tap = calibration.vtrim_tap_v(calibration.VTRIM_COUNT_TAP, vdd / 2, vdd)
    cf16 = calibration.CF_NOMINAL_CODE
    first = _lock_run(corner, folder, "trim_lock16", suffix, sample, tap, ostrim, cf16, scale,
                      level=calibration.LEVEL_NOMINAL_CODE)
    level_count = calibration.divider_count(first["ratio"])
    level = calibration.level_code(level_count)

    # the second count at the picked level, C_F 16
    second = first if level == calibration.LEVEL_NOMINAL_CODE else _lock_run(
        corner, folder, "trim_level", suffix, sample, tap, ostrim, cf16, scale, level=level)
    count = calibration.divider_count(second["ratio"])
    gain = calibration.trim_gain(level_count, count, level)
    cf = calibration.cf_code(count, gain=gain)

    # the lock V_T at the picked C_F code, from the second count's run and the
    # C_F table's step scaled to this seed's
    table = cf_dratio_by_code() if callable(cf_dratio_by_code) else cf_dratio_by_code
    step = level_step() if callable(level_step) else level_step
    step_scale = cf_step_scale(first, second, level, step, scale["nominal"]["vx_v"], vdd)
    vt_lock = predicted_lock_vt(second, step_scale * calibration.cf_dratio(table, cf),
                                scale["q_div_c"], scale["c_t_f"])
    return {
        "seed": seed,
        "suffix": suffix,
        "ostrim": ostrim,
        "osc_flips": int(sum(a != b for a, b in zip(osc[:-1], osc[1:]))),
        "level_count": level_count,
        "level": level,
        "count": count,
        "trim_gain": gain,
        "cf": cf,
        "cf_step_scale": step_scale,
        "vt_lock16_v": first["vt_lock_v"],
        "vt_level_v": second["vt_lock_v"],
        "vt_lock_v": vt_lock,
        "vt_predicted_v": vt_lock,
        # at C_F 16 the second count's run is the lock run itself
        "vt_lock_run": cf == cf16,
        "margin16_mv": calibration.window_margin_mv(first["vt_lock_v"], vdd),
        "margin_level_mv": calibration.window_margin_mv(second["vt_lock_v"], vdd),
        "margin_mv": calibration.window_margin_mv(vt_lock, vdd),
        "vx_v": second["vx_v"],
    }


def to_confirm(results, guard_mv=PREDICTION_GUARD_MV, batch=CONFIRM_BATCH, every=False):
    """Seeds whose lock V_T is still a prediction and whose margin lies within
    guard_mv of the worst margin so far (every such seed with every), lowest
    margin first, at most batch. Once none is left the worst margin is a run's."""
    if not results:
        raise BenchError("no seed results")
    worst = min(float(r["margin_mv"]) for r in results)
    waiting = [r for r in results if not r["vt_lock_run"]
               and (every or float(r["margin_mv"]) < worst + guard_mv)]
    return sorted(waiting, key=lambda r: (float(r["margin_mv"]), r["seed"]))[:batch]


def confirm_seed(corner, folder, result, scale):
    """A seed's lock V_T from a run at its picked codes, in place of the prediction."""
    seed_folder = Path(folder) / f"seed{result['seed']}"
    tap = calibration.vtrim_tap_v(calibration.VTRIM_COUNT_TAP, corner.vdd / 2, corner.vdd)
    final = _lock_run(corner, seed_folder, "trim_lock", result["suffix"],
                      seed_folder / "sample.sp", tap, result["ostrim"], result["cf"], scale,
                      level=result["level"])
    return {**result, "vt_lock_v": final["vt_lock_v"], "vt_lock_run": True,
            "margin_mv": calibration.window_margin_mv(final["vt_lock_v"], corner.vdd),
            "vx_v": final["vx_v"]}


def confirm_worst(corner, folder, results, scale, threads):
    """The seeds that may hold the worst margin run at their picked codes
    (to_confirm), CONFIRM_BATCH at a time; a prediction that misses its run by
    more than the guard has every seed left run, threads at a time, with no wait
    between batches."""
    every = False
    with ThreadPoolExecutor(max_workers=threads) as pool:
        while True:
            batch = to_confirm(results, batch=len(results) if every else CONFIRM_BATCH,
                               every=every)
            if not batch:
                return results
            confirmed = {r["seed"]: r for r in pool.map(
                lambda r: confirm_seed(corner, folder, r, scale), batch)}
            results = [confirmed.get(r["seed"], r) for r in results]
            every = every or any(abs(e) > PREDICTION_GUARD_MV
                                 for e in prediction_errors_mv(results))


def prediction_errors_mv(results):
    """Predicted less run lock V_T of the seeds run at a moved C_F code, in mV."""
    return [(r["vt_predicted_v"] - r["vt_lock_v"]) * 1e3 for r in results
            if r["vt_lock_run"] and r["cf"] != calibration.CF_NOMINAL_CODE]


def cf_table(ratios_by_code):
    """Ratio change from code 16 at each measured C_F code, and the mean step."""
    if 16 not in ratios_by_code or len(ratios_by_code) < 2:
        raise BenchError("the C_F table needs code 16 and one more code")
    codes = sorted(ratios_by_code)
    values = np.array([ratios_by_code[c] for c in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise BenchError("a ratio is not finite")
    slope = float(np.polyfit(codes, values, 1)[0])
    if slope <= 0:
        raise BenchError("the ratio does not rise with the C_F code")
    return {c: float(ratios_by_code[c] - ratios_by_code[16]) for c in codes}, slope


def measure_cf_ratio(corner, folder, codes=(0, 16, 31), threads=None, scale=None):
    """The converter's ratio at C_F codes, without mismatch, at the count tap,
    OTA1 trimmed by the SAR as in the lock-range runs; code 16 from the
    scale's own run of that deck."""
    threads = int(threads or os.environ.get("LOCKRANGE_THREADS", THREADS))
    scale = packet_scale(corner, folder, threads) if scale is None else checked_scale(scale)

    def ratio(code):
        return _lock_run(corner, folder, f"trim_cf{code}", scale["suffix"], scale["sample"],
                         scale["tap_v"], scale["ostrim"], code, scale)["ratio"]

    ratios = {calibration.CF_NOMINAL_CODE: nominal_ratio(scale)} \
        if calibration.CF_NOMINAL_CODE in codes else {}
    left = [code for code in codes if code not in ratios]
    with ThreadPoolExecutor(max_workers=max(1, min(threads, len(left)))) as pool:
        ratios.update(zip(left, pool.map(ratio, left)))
    table, slope = cf_table(ratios)
    return {
        "cf_step_pct": slope * 100,
        "cf_ratio16_pct": (ratios[16] - 1) * 100,
        "cf_ostrim": float(scale["ostrim"]),
        "cf_qdiv_pc": scale["q_div_c"] * 1e12,
        "cf_ct_eff_pf": scale["c_t_f"] * 1e12,
        "_cf_dratio_by_code": table,
    }


def level_table(ratios_by_code):
    """Ratio change from level code 8 at each measured level code, and the mean
    step (negative: a higher level code lowers the ratio)."""
    nominal = calibration.LEVEL_NOMINAL_CODE
    if nominal not in ratios_by_code or len(ratios_by_code) < 2:
        raise BenchError(f"the level table needs code {nominal} and one more code")
    codes = sorted(ratios_by_code)
    values = np.array([ratios_by_code[c] for c in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise BenchError("a ratio is not finite")
    if np.any(np.diff(values) >= 0):
        raise BenchError("the ratio does not fall with every level code")
    slope = float(np.polyfit(codes, values, 1)[0])
    return {c: float(ratios_by_code[c] - ratios_by_code[nominal]) for c in codes}, slope


def measure_level_ratio(corner, folder, codes=(0, 8, 15), threads=None, scale=None,
                        slope=True):
    """The converter's ratio at DIV level codes, without mismatch, at the count
    tap and C_F code 16, OTA1 trimmed by the SAR as in the lock-range runs;
    code 8 from the scale's own run of that deck. A scale made here has the
    V_T-step run only with slope (the ratios do not use it)."""
    threads = int(threads or os.environ.get("LOCKRANGE_THREADS", THREADS))
    scale = packet_scale(corner, folder, threads, slope=slope) if scale is None \
        else checked_scale(scale)

    def ratio(code):
        return _lock_run(corner, folder, f"trim_level{code}", scale["suffix"], scale["sample"],
                         scale["tap_v"], scale["ostrim"], calibration.CF_NOMINAL_CODE, scale,
                         level=code)["ratio"]

    nominal = calibration.LEVEL_NOMINAL_CODE
    ratios = {nominal: nominal_ratio(scale)} if nominal in codes else {}
    left = [code for code in codes if code not in ratios]
    with ThreadPoolExecutor(max_workers=max(1, min(threads, len(left)))) as pool:
        ratios.update(zip(left, pool.map(ratio, left)))
    table, slope = level_table(ratios)
    return {
        "level_step_pct": slope * 100,
        "level_ratio8_pct": (ratios[nominal] - 1) * 100,
        "_level_dratio_by_code": table,
    }


def table_when_ready(get):
    """A function giving the C_F table from get() once, checked, to every caller."""
    lock, kept = threading.Lock(), []

    def table():
        with lock:
            if not kept:
                value = get()
                calibration.cf_dratio(value, calibration.CF_NOMINAL_CODE)
                kept.append(value)
            return kept[0]
    return table


def measure_lockrange(corner, folder, cf_dratio_by_code=None, seeds=SEEDS, threads=None,
                      scale=None, level_step=None):
    """Worst lock V_T margin inside the pump's window over the seeds.

    cf_dratio_by_code is the C_F table the calibration takes ({code: ratio
    change from code 16}), or a function that returns it once it exists;
    level_step the level table's step (ratio change a code, negative, from
    measure_level_ratio), or a function that returns it; scale a packet scale
    already made at this corner, else one is made here."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    threads = int(threads or os.environ.get("LOCKRANGE_THREADS", THREADS))
    if not 1 <= threads <= THREADS:
        raise BenchError(f"threads must be 1..{THREADS}")
    if cf_dratio_by_code is None:
        raise BenchError("the lock range needs the C_F table (cf_dratio_by_code)")
    if level_step is None:
        raise BenchError("the lock range needs the level table's step (level_step)")
    if callable(cf_dratio_by_code):
        # the table as it comes: the seeds' counts run meanwhile, and the first
        # seed to need it waits for it; a garbled table fails that seed
        cf_dratio_by_code = table_when_ready(cf_dratio_by_code)
    else:
        # a garbled table fails here, before any run
        calibration.cf_dratio(cf_dratio_by_code, calibration.CF_NOMINAL_CODE)
    texts = {name: (SPICE / f"{name}.sp").read_text() for name in BLOCKS}
    scale = packet_scale(corner, folder / "scale", threads) if scale is None \
        else checked_scale(scale)
    with ThreadPoolExecutor(max_workers=threads) as pool:
        results = list(pool.map(
            lambda seed: run_seed(corner, folder, seed, texts, scale, cf_dratio_by_code,
                                  level_step), seeds))
    results = confirm_worst(corner, folder, results, scale, threads)
    errors = prediction_errors_mv(results)
    worst, worst_seed = margins_summary([r["seed"] for r in results],
                                        [r["margin_mv"] for r in results])
    untrimmed, _ = margins_summary([r["seed"] for r in results],
                                   [r["margin16_mv"] for r in results])
    level_only, _ = margins_summary([r["seed"] for r in results],
                                    [r["margin_level_mv"] for r in results])
    return {
        "lockrange_margin_min_mv": worst,
        "lockrange_seeds": float(len(results)),
        "lockrange_worst_seed": float(worst_seed),
        "lockrange_cf16_margin_min_mv": untrimmed,
        "lockrange_level_margin_min_mv": level_only,
        "lockrange_level_codes_at_ends": float(sum(1 for r in results if r["level"] in (0, 15))),
        "lockrange_qdiv_pc": scale["q_div_c"] * 1e12,
        "lockrange_ct_eff_pf": scale["c_t_f"] * 1e12,
        # seeds whose OSC never changed over the 64 codes: the ostrim did not reach OTA1
        "lockrange_osc_flat_seeds": float(sum(1 for r in results if r["osc_flips"] == 0)),
        # seeds whose lock V_T was predicted and then run, and the largest miss
        "lockrange_confirmed_seeds": float(len(errors)),
        **({"lockrange_prediction_error_max_mv": max(errors, key=abs)} if errors else {}),
        "_seeds": results,
    }


if __name__ == "__main__":
    import corner as corners

    run = corners.current(sys.argv[1] if len(sys.argv) > 1 else "tt_0p70v_25c")
    root = corners.ROOT / "build" / "bench" / "lockrange" / run.name
    trim = inner.measure_cf_trim(run, root / "cf_trim")
    table = {code: trim[f"conv_ratio_cf{code}"] - trim["conv_ratio_cf16"] for code in (0, 16, 31)}
    for key, value in measure_lockrange(run, root, table).items():
        if key.startswith("_"):
            for row in value:
                print("# " + " ".join(f"{k}={v:.4g}" if isinstance(v, float) else f"{k}={v}"
                                      for k, v in row.items()))
        else:
            print(f"{key} = {value:.6g}")
