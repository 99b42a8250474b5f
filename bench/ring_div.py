# ------------------------------------------------------------------------------
# ring_div.py  Ring, divider, output buffer and duty benches
# ------------------------------------------------------------------------------
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

DECKS = Path(__file__).resolve().parent / "decks"

V_LOW, V_MID, V_HIGH = 0.15, 0.35, 0.55
V_FIVE = (0.15, 0.25, 0.35, 0.45, 0.55)
F_RANGE_LO, F_RANGE_HI = 3.25e9, 4.75e9
F_TOP = 4.75e9
CODES = tuple(range(32))

# ring output load: divider clock input and output-buffer coupling, in fF
RING_LOAD_FF = 8.0

# rough code-0 frequency at mid control, used only to size each run's length
F_GUESS = {"tt": 8.5e9, "ss": 5.5e9, "ff": 12.5e9}


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Tuning-table figures
# ------------------------------------------------------------------------------
def band_curve(tuning, code):
    """(vctrl, f) of one band, sorted by control voltage."""
    if code not in tuning:
        raise BenchError(f"band {code} missing from the tuning table")
    curve = sorted((float(v), float(f)) for v, f in tuning[code])
    if len(curve) < 2:
        raise BenchError(f"band {code} has fewer than two points")
    volts = np.array([v for v, _ in curve])
    freqs = np.array([f for _, f in curve])
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))) or np.any(freqs <= 0):
        raise BenchError(f"band {code} holds a non-finite or non-positive point")
    if np.any(np.diff(volts) <= 0):
        raise BenchError(f"band {code} repeats a control voltage")
    return volts, freqs


def band_ends(tuning, code):
    """Frequencies at the low and high ends of the control range."""
    volts, freqs = band_curve(tuning, code)
    if not (np.isclose(volts[0], V_LOW) and np.isclose(volts[-1], V_HIGH)):
        raise BenchError(f"band {code} lacks a point at {V_LOW} V or {V_HIGH} V")
    return freqs[0], freqs[-1]


def touches(tuning, code, f_lo=F_RANGE_LO, f_hi=F_RANGE_HI):
    low, high = band_ends(tuning, code)
    return min(low, high) <= f_hi and max(low, high) >= f_lo


def overlap_min_pct(tuning, f_lo=F_RANGE_LO, f_hi=F_RANGE_HI):
    """Least overlap of adjacent codes where either band touches [f_lo, f_hi].

    A higher code is a slower band. Overlap is the slower band's top minus the
    faster band's bottom, in % of the slower band's top; a gap is negative.
    """
    return ends_overlap_min_pct({code: band_ends(tuning, code) for code in tuning}, f_lo, f_hi)


def ends_overlap_min_pct(ends, f_lo=F_RANGE_LO, f_hi=F_RANGE_HI):
    """overlap_min_pct from each band's frequencies at the two ends of the
    control range read, {code: (f at the low end, f at the high end)}."""
    codes = sorted(ends)
    for code in codes:
        low, high = ends[code]
        if not (np.isfinite(low) and np.isfinite(high) and 0 < low < high):
            raise BenchError(f"band {code} does not rise over the control range")
    worst = None
    for fast, slow in zip(codes[:-1], codes[1:]):
        if slow != fast + 1:
            raise BenchError(f"band {fast + 1} missing from the tuning table")
        if not any(min(ends[c]) <= f_hi and max(ends[c]) >= f_lo for c in (fast, slow)):
            continue
        fast_bottom = ends[fast][0]
        slow_top = ends[slow][1]
        overlap = 100.0 * (slow_top - fast_bottom) / slow_top
        worst = overlap if worst is None else min(worst, overlap)
    if worst is None:
        raise BenchError("no band touches the range")
    return worst


def mid_frequency(tuning, code):
    volts, freqs = band_curve(tuning, code)
    if not volts[0] <= V_MID <= volts[-1]:
        raise BenchError(f"band {code} does not span mid control")
    return float(np.interp(V_MID, volts, freqs))


def pick_band(tuning, target=F_TOP, codes=None):
    """Band whose mid-control frequency is nearest the target."""
    codes = sorted(tuning) if codes is None else list(codes)
    if not codes:
        raise BenchError("no band to pick from")
    errors = [abs(mid_frequency(tuning, code) - target) for code in codes]
    return codes[int(np.argmin(errors))]


def crossing_voltage(tuning, code, target=F_TOP):
    """Control voltage where the band gives the target, by linear interpolation."""
    volts, freqs = band_curve(tuning, code)
    if np.any(np.diff(freqs) <= 0):
        raise BenchError(f"band {code} does not rise with control")
    if not freqs[0] <= target <= freqs[-1]:
        raise BenchError(f"band {code} does not reach {target / 1e9:.3f} GHz")
    return float(np.interp(target, freqs, volts))


def gain_at(tuning, code, target=F_TOP):
    """Local gain in Hz/V where the band gives the target.

    A quadratic through the band's points is differentiated there; with two
    points it is their slope.
    """
    volts, freqs = band_curve(tuning, code)
    vstar = crossing_voltage(tuning, code, target)
    if volts.size < 3:
        return float((freqs[-1] - freqs[0]) / (volts[-1] - volts[0]))
    poly = np.polyfit(volts, freqs, 2)
    return float(np.polyval(np.polyder(poly), vstar))


def gain_max(tuning, codes):
    """Largest slope between neighbouring points over the listed bands."""
    worst = None
    for code in codes:
        volts, freqs = band_curve(tuning, code)
        slope = float(np.max(np.diff(freqs) / np.diff(volts)))
        worst = slope if worst is None else max(worst, slope)
    if worst is None:
        raise BenchError("no band given")
    return worst


# ------------------------------------------------------------------------------
# Ring bench
# ------------------------------------------------------------------------------
def _bit_levels(code, vdd):
    if not 0 <= code <= 31:
        raise BenchError(f"band code {code} outside 0..31")
    return {f"vb{bit}": (vdd if (code >> bit) & 1 else 0.0) for bit in range(5)}


def _run_length(f_hz, periods):
    """Step of 50 points a period, 5 ps at most, and a stop time of the given periods.

    Longer steps stall the kit's models far more often.
    """
    tstep = float(f"{min(1.0 / (50 * f_hz), 5e-12):.3g}")
    tstop = float(f"{periods / f_hz:.4g}")
    return tstep, tstop


# Retry schedule for runs that stall: step scale and extra options. The kit's
# models can stall a transient at an unlucky time point (a time step shrinking
# to 1e-23 s), and a slightly different step avoids it.
RETRIES = ((1.0, ""), (0.7, ""), (0.5, "chgtol=1e-16"))


# ngspice's lines for a stalled transient, which a retry may pass; in batch mode
# a stall in the last analysis also ends the process with exit 1 and the error
# of an empty netlist. Any other error (a failed alter, a missing node) is the
# run's own fault.
STALL_MARKS = ("Timestep too small", "simulation(s) aborted")
STALL_AFTERMATH = ("incomplete or empty netlist",)


def stalled(text):
    """Whether an ngspice log reports a stalled transient."""
    return STALL_MARKS[0] in text


def log_errors(text):
    """The lines of an ngspice log that report an error other than a stall and
    what a stall leaves behind."""
    passed = STALL_MARKS + (STALL_AFTERMATH if stalled(text) else ())
    return [line.strip() for line in text.splitlines()
            if re.search(r"\berror\b", line, re.IGNORECASE)
            and not any(mark in line for mark in passed)]


def _deck_once(corner, folder, name, body, plans, vectors, step_scale, options):
    control = []
    for index, (setup, tstep, tstop, uic) in enumerate(plans):
        control += list(setup)
        if index:
            control.append("destroy all")
        control.append(f"tran {tstep * step_scale:.4g} {tstop:.4g}" + (" uic" if uic else ""))
        control.append(f"wrdata {name}_{index}.dat " + " ".join(vectors))
    # a stalled run is retried by the caller, so the log's stall is not final;
    # run_deck also finds no data under the deck's own name, which is expected
    log = Path(folder) / f"{name}.log"
    exit_failure = None
    try:
        spice.run_deck(corner, folder, name, body, "\n".join(control), vectors[:1],
                       options=("method=trap " + options).strip())
    except spice.SimError as failure:
        if "ngspice exit" in str(failure):
            exit_failure = failure
    if not log.exists():
        raise BenchError(f"{name}: ngspice wrote no log in {folder}")
    text = log.read_text(errors="replace")
    errors = log_errors(text)
    if errors:
        raise BenchError(f"{name}: ngspice reported '{errors[0]}'; see {log}")
    if exit_failure is not None and not stalled(text):
        raise BenchError(f"{name}: {exit_failure}")
    found = []
    for index, (_, _, tstop, _) in enumerate(plans):
        path = Path(folder) / f"{name}_{index}.dat"
        try:
            data = spice.read_wrdata(path, vectors)
        except (OSError, spice.SimError):
            found.append(None)
            continue
        path.unlink()
        found.append(data if data["scale"][-1] >= float(f"{tstop:.4g}") * (1 - 1e-6) else None)
    return found


def robust_runs(corner, folder, name, body, plans, vectors):
    """Runs every plan (setup lines, tstep, tstop, uic) in one ngspice process.

    Plans whose run stops short are run again on the retry schedule; a plan
    that fails every retry raises.
    """
    data = [None] * len(plans)
    for attempt, (step_scale, options) in enumerate(RETRIES):
        missing = [i for i, found in enumerate(data) if found is None]
        if not missing:
            break
        tag = name if attempt == 0 else f"{name}_retry{attempt}"
        found = _deck_once(corner, folder, tag, body, [plans[i] for i in missing], vectors,
                           step_scale, options)
        for i, run in zip(missing, found):
            data[i] = run
    failed = [i for i, found in enumerate(data) if found is None]
    if failed:
        raise BenchError(f"{name}: runs {failed} stalled on every retry; see {folder}")
    return data


def ring_sweep(corner, folder, name, points, load_ff=None):
    """Runs every (code, vctrl, f_expected_hz) point, all in one ngspice process.

    Each run lasts about seven periods of its expected frequency, less 15 %.
    Returns (code, vctrl, f_hz, power_w) for each point, power from the supply
    over whole periods after two start-up periods.
    """
    if not points:
        raise BenchError("no operating points")
    body = Template((DECKS / "ring_tune.cir").read_text()).substitute(
        vdd_ic=f"{corner.vdd:.4f}", load_ff=f"{load_ff or RING_LOAD_FF:.3f}")
    plans = []
    for code, vctrl, f_expected in points:
        if not f_expected > 0:
            raise BenchError(f"band {code}: no expected frequency")
        setup = [f"alter vctrl dc={vctrl:.4f}"]
        setup += [f"alter {src} dc={lvl:.4f}" for src, lvl in _bit_levels(code, corner.vdd).items()]
        plans.append((setup,) + _run_length(0.85 * f_expected, 6.5) + (False,))
    data = robust_runs(corner, folder, name, body, plans, ["v(out)", "i(vdd)"])

    results = []
    for (code, vctrl, _), run in zip(points, data):
        time, out, supply = run["scale"], run["v(out)"], run["i(vdd)"]
        rises = measure.crossings(time, out, corner.vdd / 2, "rise")[2:]
        if rises.size < 4:
            raise BenchError(f"{name}: band {code} at {vctrl} V gave {rises.size} edges")
        f_hz = (rises.size - 1) / (rises[-1] - rises[0])
        window = (time >= rises[0]) & (time <= rises[-1])
        charge = -np.trapezoid(supply[window], time[window])
        power = charge / (rises[-1] - rises[0]) * corner.vdd
        results.append((code, vctrl, float(f_hz), float(power)))
    return results


def predict(calibration, code):
    """Expected frequency of a band, with the period linear in the code."""
    (code_a, f_a), (code_b, f_b) = calibration
    period = 1 / f_a + (code - code_a) * (1 / f_b - 1 / f_a) / (code_b - code_a)
    return 1 / period


def reached_range(vctrl_range):
    """V_CTRL's (low, high) that OTA2 reaches, checked; V_LOW..V_HIGH when None."""
    if vctrl_range is None:
        return V_LOW, V_HIGH
    try:
        low, high = (float(v) for v in vctrl_range)
    except (TypeError, ValueError):
        raise BenchError("V_CTRL's range must be two voltages") from None
    if not (np.isfinite(low) and np.isfinite(high) and 0 < low < V_MID < high < 2 * V_MID):
        raise BenchError(f"V_CTRL's range {low:.3f}..{high:.3f} V does not hold mid control")
    return low, high


def range_ends(tuning, volts_at, low, high):
    """Each band's frequency at low and high: from the tuning table where it holds a
    point there, else from volts_at, {(code, v): f_hz} of a run at the range's ends."""
    ends = {}
    for code in tuning:
        pair = []
        for v in (low, high):
            known = [f for volt, f in tuning[code] if np.isclose(volt, v)]
            if known:
                pair.append(known[0])
            elif (code, v) in volts_at:
                pair.append(volts_at[(code, v)])
            else:
                raise BenchError(f"band {code} has no point at {v:.3f} V")
        ends[code] = tuple(pair)
    return ends


def measure_ring(corner, folder, vctrl_range=None):
    """Every band at both ends of control (V_LOW, V_HIGH), five points on the bands
    near 4.75 GHz; the range and overlap rows read at the ends of vctrl_range, the
    part of V_CTRL's range that OTA2 reaches (V_LOW..V_HIGH when None), with a
    run of every band at an end that the table does not hold."""
    folder = Path(folder)
    low_v, high_v = reached_range(vctrl_range)

    # the two extreme bands at the low end of control, long runs, to size the others
    guess = F_GUESS[corner.process]
    calib = ring_sweep(corner, folder, "ring_calib", [(0, V_LOW, 0.5 * guess),
                                                       (31, V_LOW, 0.1 * guess)])
    calibration = [(0, calib[0][2]), (31, calib[1][2])]

    ends = [(code, v, predict(calibration, code)) for code in CODES for v in (V_LOW, V_HIGH)]
    tuning = {code: [] for code in CODES}
    power = {}
    for code, vctrl, f_hz, p_w in ring_sweep(corner, folder, "ring_ends", ends):
        tuning[code].append((vctrl, f_hz))
        power[(code, vctrl)] = p_w

    # five points for the band nearest 4.75 GHz and its neighbours
    def estimated_mid(code):
        low, high = band_ends(tuning, code)
        return abs(np.sqrt(low * high) - F_TOP)

    guess = min(CODES, key=estimated_mid)
    five, topped = set(), set()
    for round_index in range(2):
        wanted = [c for c in (guess - 1, guess, guess + 1) if 0 <= c <= 31 and c not in five]
        touching = [c for c in CODES if touches(tuning, c) and c not in topped]
        points = [(c, v, band_ends(tuning, c)[0]) for c in wanted for v in (0.25, 0.35)]
        points += [(c, 0.45, band_ends(tuning, c)[0]) for c in sorted(set(wanted) | set(touching))
                   if c not in topped]
        if points:
            for code, vctrl, f_hz, p_w in ring_sweep(corner, folder, f"ring_mid{round_index}", points):
                tuning[code].append((vctrl, f_hz))
                power[(code, vctrl)] = p_w
        five.update(wanted)
        topped.update(wanted, touching)
        band = pick_band(tuning, F_TOP, sorted(five))
        if band == guess:
            break
        guess = band

    # the range's ends where the table lacks them; each run sized from the
    # table's nearest point below, so it runs long enough
    missing = [v for v in (low_v, high_v) if not np.isclose(v, (V_LOW, V_HIGH)).any()]
    points = []
    for v in missing:
        for code in CODES:
            volts, freqs = band_curve(tuning, code)
            points.append((code, v, float(freqs[max(np.searchsorted(volts, v) - 1, 0)])))
    volts_at = {}
    if points:
        for code, vctrl, f_hz, _ in ring_sweep(corner, folder, "ring_range", points):
            volts_at[(code, vctrl)] = f_hz
    ends = range_ends(tuning, volts_at, low_v, high_v)

    touching = [c for c in CODES if touches(tuning, c)]
    vstar = crossing_voltage(tuning, band)
    volts, _ = band_curve(tuning, band)
    watts = [power[(band, v)] for v in volts]
    return {
        "ring_f_low_ghz": min(ends[c][0] for c in CODES) / 1e9,
        "ring_f_high_ghz": max(ends[c][1] for c in CODES) / 1e9,
        "ring_overlap_min_pct": ends_overlap_min_pct(ends),
        "ring_vctrl_low_v": low_v,
        "ring_vctrl_high_v": high_v,
        "ring_band_4g75": float(band),
        "ring_vctrl_4g75_v": vstar,
        "ring_kvco_4g75_ghz_per_v": gain_at(tuning, band) / 1e9,
        "ring_kvco_max_ghz_per_v": gain_max(tuning, touching) / 1e9,
        "ring_power_mw": float(np.interp(vstar, volts, watts)) * 1e3,
        "_tuning": {code: sorted(tuning[code]) for code in CODES},
    }


# ------------------------------------------------------------------------------
# Divider figures
# ------------------------------------------------------------------------------
def ratio_counts(div_rises, f_in_hz, ratio, settle_periods=1.5):
    """Input periods between DIV rising edges after start-up.

    Edges in the first settle_periods output periods (ratio / f_in_hz each)
    belong to the power-up transient and are left out; three whole periods
    must follow.
    """
    if not f_in_hz > 0 or not ratio > 0:
        raise BenchError("input frequency and ratio must be positive")
    div_rises = np.asarray(div_rises, dtype=float)
    div_rises = div_rises[div_rises >= settle_periods * ratio / f_in_hz]
    if div_rises.size < 4:
        raise BenchError(f"{div_rises.size} DIV edges after start-up; need 4")
    return np.diff(div_rises) * f_in_hz


def divides_right(div_rises, f_in_hz, ratio, settle_periods=1.5):
    """True when every interval after start-up is the ratio within a quarter period."""
    counts = ratio_counts(div_rises, f_in_hz, ratio, settle_periods)
    return bool(np.all(np.abs(counts - ratio) < 0.25))


COUNT_RATIOS = tuple(range(13, 20))


def count_faults(verdicts, ratios=COUNT_RATIOS):
    """How many of the ratios the divider miscounts; verdicts maps every ratio
    to whether it counted right, and no other."""
    if set(verdicts) != set(ratios):
        raise BenchError("a count verdict for exactly the ratios "
                         f"{min(ratios)}..{max(ratios)} is needed")
    if not all(isinstance(ok, (bool, np.bool_)) for ok in verdicts.values()):
        raise BenchError("a count verdict is not true or false")
    return sum(1 for ok in verdicts.values() if not ok)


def high_low_times(time, value, level, skip=1):
    """Shortest high and shortest low time over whole periods, rise to rise."""
    rises = measure.crossings(time, value, level, "rise")[skip:]
    falls = measure.crossings(time, value, level, "fall")
    if rises.size < 2:
        raise BenchError("fewer than two rising edges")
    highs, lows = [], []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise BenchError("a period without exactly one falling edge")
        highs.append(inside[0] - start)
        lows.append(stop - inside[0])
    return min(highs), min(lows)


def edge_times(time, value, level, edge="rise"):
    """10-90 % rise or fall times of every whole edge, in seconds."""
    low, high = 0.1 * level * 2, 0.9 * level * 2
    if edge == "rise":
        starts = measure.crossings(time, value, low, "rise")
        ends = measure.crossings(time, value, high, "rise")
    else:
        starts = measure.crossings(time, value, high, "fall")
        ends = measure.crossings(time, value, low, "fall")
    spans = []
    for start in starts:
        later = ends[ends >= start]
        if later.size:
            spans.append(later[0] - start)
    if not spans:
        raise BenchError(f"no whole {edge} edge")
    return np.array(spans)


def clock_to_out_delay(clk_rises, div_rises, skip=1):
    """Median time from the latest CLK rise to each DIV rise."""
    clk_rises = np.asarray(clk_rises, dtype=float)
    delays = []
    for t_div in np.asarray(div_rises, dtype=float)[skip:]:
        before = clk_rises[clk_rises < t_div]
        if before.size:
            delays.append(t_div - before[-1])
    if not delays:
        raise BenchError("no DIV edge after a CLK edge")
    return float(np.median(delays))


def resolve_delay(delay_fast, period_fast, delay_slow):
    """The delay at a fast clock, whole fast periods restored from a slow run.

    At a fast clock the delay can exceed a period, so the latest-edge delay is
    known only modulo the period; the slow run, whose period exceeds the
    delay, picks the whole number of periods.
    """
    if not period_fast > 0 or delay_fast < 0 or delay_slow < 0:
        raise BenchError("delays and period must be positive")
    whole = round((delay_slow - delay_fast) / period_fast)
    return delay_fast + max(whole, 0) * period_fast


# ------------------------------------------------------------------------------
# Divider bench
# ------------------------------------------------------------------------------
DIV_LOAD_NOTE = "10 fF on DIV"


def _ratio_levels(ratio, vdd):
    if not 8 <= ratio <= 31:
        raise BenchError(f"ratio {ratio} outside 8..31")
    return {f"vn{bit}": (vdd if (ratio >> bit) & 1 else 0.0) for bit in range(5)}


def div_runs(corner, folder, name, f_in_hz, ratios, out_periods=4.5, steps=40, max_step=3.5e-12):
    """Runs the divider at one clock frequency for each ratio, one ngspice process.

    Each run starts from a supply ramp. Returns {ratio: data} with time, clk,
    div and the divider's supply current.
    """
    period_ps = 1e12 / f_in_hz
    body = Template((DECKS / "div_count.cir").read_text()).substitute(
        period=f"{period_ps:.3f}", half=f"{period_ps / 2 - 15:.3f}")
    plans = []
    for ratio in ratios:
        setup = [f"alter {src} dc={lvl:.4f}" for src, lvl in _ratio_levels(ratio, corner.vdd).items()]
        tstep = float(f"{min(period_ps / steps / 1e12, max_step):.3g}")
        tstop = float(f"{(out_periods + 1) * ratio / f_in_hz:.4g}")
        plans.append((setup, tstep, tstop, True))
    data = robust_runs(corner, folder, name, body, plans, ["v(clk)", "v(div)", "i(vddd)"])
    return dict(zip(ratios, data))


def _counts_at(corner, folder, name, f_in_hz, ratios):
    runs = div_runs(corner, folder, name, f_in_hz, ratios, out_periods=4.5, steps=25, max_step=5e-12)
    level = corner.vdd / 2
    verdict = {}
    for ratio, data in runs.items():
        rises = measure.crossings(data["scale"], data["v(div)"], level, "rise")
        try:
            verdict[ratio] = divides_right(rises, f_in_hz, ratio)
        except BenchError:
            verdict[ratio] = False
    return verdict, runs


def measure_divider(corner, folder):
    folder = Path(folder)
    level = corner.vdd / 2

    # the ring's top: fastest band at the top of the control range
    f_guess = F_GUESS[corner.process] * 1.2
    f_high = ring_sweep(corner, folder, "div_ringtop", [(0, V_HIGH, f_guess)])[0][2]
    f_check = 1.1 * f_high

    verdict, _ = _counts_at(corner, folder, "div_count", f_check, list(COUNT_RATIOS))
    faults = count_faults(verdict)

    # highest clock that still counts 19, coarse steps of 30 %, three runs at most
    f_max, f_try = None, f_check
    passed_first = verdict[19]
    for attempt in range(3):
        if attempt:
            f_try = f_try * 1.3 if passed_first else f_try / 1.3
            ok = _counts_at(corner, folder, f"div_max{attempt}", f_try, [19])[0][19]
        else:
            ok = passed_first
        if ok:
            f_max = f_try if f_max is None else max(f_max, f_try)
            if not passed_first:
                break
        elif passed_first:
            break
    if f_max is None:
        raise BenchError("the divider counts 19 at no clock tried")

    # output edges, duty and power at 4.75 GHz, N = 19; delay disambiguated at 3 GHz
    run = div_runs(corner, folder, "div_4g75", F_TOP, [19])[19]
    settled = run["scale"] >= 1.5 * 19 / F_TOP
    time, clk, div = run["scale"][settled], run["v(clk)"][settled], run["v(div)"][settled]
    div_rises = measure.crossings(time, div, level, "rise")
    if not divides_right(div_rises, F_TOP, 19, settle_periods=0):
        raise BenchError("the divider miscounts 19 at 4.75 GHz")
    high, low = high_low_times(time, div, level, skip=0)
    start, stop = div_rises[0], div_rises[-1]
    window = (time >= start) & (time <= stop)
    power = -np.trapezoid(run["i(vddd)"][settled][window], time[window]) / (stop - start) * corner.vdd
    delay_fast = clock_to_out_delay(measure.crossings(time, clk, level, "rise"), div_rises, skip=0)

    slow = div_runs(corner, folder, "div_slow", 3e9, [8], out_periods=3, steps=25)[8]
    settled = slow["scale"] >= 1.5 * 8 / 3e9
    delay_slow = clock_to_out_delay(
        measure.crossings(slow["scale"][settled], slow["v(clk)"][settled], level, "rise"),
        measure.crossings(slow["scale"][settled], slow["v(div)"][settled], level, "rise"), skip=0)
    edges = np.concatenate([edge_times(time, div, level, "rise"), edge_times(time, div, level, "fall")])
    return {
        "div_count_faults": float(faults),
        "div_check_ghz": f_check / 1e9,
        "div_max_ghz": f_max / 1e9,
        "div_delay_ps": resolve_delay(delay_fast, 1 / F_TOP, delay_slow) * 1e12,
        "div_power_mw": power * 1e3,
        "div_high_ns": high * 1e9,
        "div_low_ns": low * 1e9,
        "div_edge_ps": float(np.max(edges)) * 1e12,
        "_counts": {ratio: bool(ok) for ratio, ok in verdict.items()},
    }


# ------------------------------------------------------------------------------
# Duty bench: ring and output buffer over threshold mismatch
# ------------------------------------------------------------------------------
DUTY_TARGETS = (3.25e9, 4.0e9, 4.75e9)
DUTY_SEEDS = tuple(range(1, 17))
DUTY_SETTLE = 3e-9
DIV_INPUT_FF = 6.0


def mismatch_copy(text, name, suffix, rng, sigma):
    """A copy of subcircuit `name` renamed name+suffix, every device offset.

    Each device line (instance name starting with N) gets its own Gaussian
    delvtrand of the given sigma in volts, drawn in file order. Returns the
    copy and the list of offsets.
    """
    if not sigma >= 0:
        raise BenchError("sigma must be zero or positive")
    lines = text.splitlines()
    head = [i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {name.lower()} ")]
    tail = [i for i, line in enumerate(lines) if line.lower().split()[:2] in ([".ends"], [".ends", name.lower()])]
    if len(head) != 1 or not tail or tail[-1] < head[0]:
        raise BenchError(f"no single .subckt {name} ... .ends in the text")
    body = lines[head[0]:tail[-1] + 1]
    offsets, out = [], []
    for line in body:
        if line[:1] and line[0] in "Nn":
            code, _, comment = line.partition("$")
            value = float(rng.normal(0.0, sigma))
            offsets.append(value)
            line = f"{code.rstrip()} delvtrand={value:.6f}" + (f"  ${comment}" if comment else "")
        out.append(line)
    if not offsets:
        raise BenchError(f"subcircuit {name} holds no device")
    parts = out[0].split()
    out[0] = " ".join([parts[0], parts[1] + suffix] + parts[2:])
    out[-1] = f".ends {name}{suffix}"
    return "\n".join(out) + "\n", offsets


def check_delvtrand(corner, folder):
    """Raises unless a 50 mV delvtrand moves an inverter's switching point.

    The offset is -50 mV because at ss_0p665v_125c the sweep with +50 mV
    converges to a false solution (output = input + 50 mV); the transient
    benches do not show it.
    """
    body = "\n".join([
        "Vdd vdd 0 {vdd}", "Vin in 0 0",
        "Nmn1 o1 in 0 0 nmos_lvt nfin=2 l=20n", "Nmp1 o1 in vdd vdd pmos_lvt nfin=2 l=20n",
        "Nmn2 o2 in 0 0 nmos_lvt nfin=2 l=20n delvtrand=-0.05",
        "Nmp2 o2 in vdd vdd pmos_lvt nfin=2 l=20n"])
    data = spice.run_deck(corner, folder, "duty_delvt", body, f"dc vin 0 {corner.vdd:.4f} 0.002",
                          ["v(o1)", "v(o2)"])
    vin = data["scale"]
    level = corner.vdd / 2
    trip = []
    for vector in ("v(o1)", "v(o2)"):
        falls = measure.crossings(vin, data[vector], level, "fall")
        if falls.size != 1:
            raise BenchError(f"{vector} crosses mid-supply {falls.size} times in the sweep")
        trip.append(float(falls[0]))
    if not abs(trip[1] - trip[0]) > 0.01:
        raise BenchError(f"delvtrand moved the switching point by {1e3 * (trip[1] - trip[0]):.1f} mV")
    return trip[1] - trip[0]


def duty_operating_points(corner, folder):
    """Band and control voltage that give each duty target frequency."""
    guess = F_GUESS[corner.process]
    calib = ring_sweep(corner, folder, "duty_calib", [(0, V_MID, 0.5 * guess), (31, V_MID, 0.1 * guess)])
    calibration = [(0, calib[0][2]), (31, calib[1][2])]
    points = []
    for target in DUTY_TARGETS:
        code = min(CODES, key=lambda c: abs(predict(calibration, c) - target))
        for _ in range(3):
            runs = ring_sweep(corner, folder, f"duty_band{code}",
                              [(code, v, predict(calibration, code)) for v in (V_LOW, V_MID, V_HIGH)])
            freqs = [f for _, _, f, _ in runs]
            if target < freqs[0]:
                code = min(code + 1, 31)
            elif target > freqs[-1]:
                code = max(code - 1, 0)
            else:
                break
        else:
            raise BenchError(f"no band reaches {target / 1e9:.2f} GHz")
        vctrl = float(np.interp(target, freqs, (V_LOW, V_MID, V_HIGH)))
        points.append((target, code, vctrl))
    return points


# Seeds run side by side: signoff starts the loop bench at ff only when one of
# its first eight commands ends, and the three duty benches are among them
# (doc/failures/ci-time.md, attempt 14). Each seed draws from its own stream.
DUTY_THREADS = 4


def run_duty(corner, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    check_delvtrand(corner, folder)
    points = duty_operating_points(corner, folder)
    spice_dir = Path(__file__).resolve().parent.parent / "spice"
    ring_text = (spice_dir / "ring_vco.sp").read_text()
    buf_text = (spice_dir / "outbuf.sp").read_text()
    level = corner.vdd / 2

    def seed_duties(seed):
        rng = np.random.default_rng(seed)
        suffix = f"_s{seed}"
        ring_copy, _ = mismatch_copy(ring_text, "ring_vco", suffix, rng, corner.vth_sigma)
        buf_copy, _ = mismatch_copy(buf_text, "outbuf", suffix, rng, corner.vth_sigma)
        sample = folder / f"duty_sample{seed}.sp"
        sample.write_text(ring_copy + buf_copy)
        body = f'.include "{sample}"\n' + Template((DECKS / "duty_ring.cir").read_text()).substitute(
            suffix=suffix, div_ff=f"{DIV_INPUT_FF:.2f}", vdd_ic=f"{corner.vdd:.4f}")
        plans = []
        for target, code, vctrl in points:
            setup = [f"alter vctrl dc={vctrl:.4f}"]
            setup += [f"alter {src} dc={lvl:.4f}" for src, lvl in _bit_levels(code, corner.vdd).items()]
            tstep, _ = _run_length(target, 1)
            plans.append((setup, tstep, DUTY_SETTLE + 8 / target, False))
        runs = robust_runs(corner, folder, f"duty_seed{seed}", body, plans, ["v(out)"])
        found = []
        for (target, _, _), run in zip(points, runs):
            keep = run["scale"] >= DUTY_SETTLE
            time, out = run["scale"][keep], run["v(out)"][keep]
            f_out = measure.frequency(time, out, level)
            if abs(f_out / target - 1) > 0.1:
                raise BenchError(f"seed {seed}: buffer output at {f_out / 1e9:.2f} GHz, not {target / 1e9:.2f}")
            found.append(measure.duty(time, out, level))
        return found

    with ThreadPoolExecutor(max_workers=DUTY_THREADS) as pool:
        duties = [d for found in pool.map(seed_duties, DUTY_SEEDS) for d in found]
    return {
        "duty_min_pct": 100 * min(duties),
        "duty_max_pct": 100 * max(duties),
        "samples": float(len(DUTY_SEEDS)),
        "_points": [(t, c, v) for t, c, v in points],
        "_duties": duties,
    }


# ------------------------------------------------------------------------------
# Tuning plot
# ------------------------------------------------------------------------------
def plot_tuning(tuning, path, title):
    """Every band's frequency against control voltage, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    for code in sorted(tuning):
        volts, freqs = band_curve(tuning, code)
        axis.plot(volts, freqs / 1e9, color=plt.cm.viridis(code / 31), linewidth=1.0,
                  marker="." if volts.size > 2 else None)
    axis.axhspan(F_RANGE_LO / 1e9, F_RANGE_HI / 1e9, color="0.9", zorder=0)
    axis.set_xlabel("V_CTRL (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
