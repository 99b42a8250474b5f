# ------------------------------------------------------------------------------
# ring_noise.py  Ring phase noise from impulse sensitivity and device noise
# ------------------------------------------------------------------------------
"""The free-running ring's phase noise: an estimate from its simulated impulse
sensitivity and its devices' simulated noise, never a measurement of it.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the estimate follows Hajimiri and Lee, "A general theory of
phase noise in electrical oscillators", IEEE JSSC, 1998:

- impulse sensitivity (ISF): the ring on its 4.75 GHz band at the control that
  gives 4.75 GHz, one transient with KICKS charge kicks of about 1 % of C VDD
  into stage node n1, one every six periods, placed on a first unkicked run's
  own rising edges at phases (j + 1/2) / KICKS of the period, beside the same
  run unkicked (one process, one step, the same breakpoints); the edges' shift
  after each kick has settled gives Gamma at the phase the kick met;
- device noise: the ring opened at stage 1, whose input is held at n3's
  voltage and whose output n1 at its own, at BIAS_POINTS instants of one
  period of the unkicked run; .noise of the holding source's current is the
  short-circuit noise current every device puts into n1 at that bias. Holding
  both nodes gives each device its instantaneous bias; forcing the nodes
  through large resistors cannot, since an instant on an edge is no dc
  solution (its current charges the node), and the dc point would drift off it;
- a check: Gamma's mean from the kicks must match the one a dc current of
  +-DC_CHECK_A into n1 gives through the frequency it moves (two more runs);
- phase noise: phase_noise, cycle by cycle weighted by Gamma.
"""

import re
from pathlib import Path

import numpy as np

import measure
import ring_div
import spice

SPICE_DIR = Path(__file__).resolve().parent.parent / "spice"


class RingNoiseError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Ring copies
# ------------------------------------------------------------------------------
def _subckt(text, name):
    """Lines of the one .subckt name ... .ends block in text."""
    lines = text.splitlines()
    head = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name.lower()]]
    tail = [i for i, line in enumerate(lines)
            if line.lower().split()[:2] in ([".ends"], [".ends", name.lower()])]
    if len(head) != 1 or not [i for i in tail if i > head[0]]:
        raise RingNoiseError(f"no single .subckt {name} ... .ends in the text")
    stop = min(i for i in tail if i > head[0])
    return lines[head[0]:stop + 1]


def kick_copy(text):
    """ring_vco as ring_vco_kick, its stage nodes n1 (kicked) and n3 as ports."""
    body = _subckt(text, "ring_vco")
    if not any(re.match(r"^N\w+\s+n1\s", line) for line in body):
        raise RingNoiseError("ring_vco has no stage node n1")
    body[0] = body[0].replace("ring_vco", "ring_vco_kick", 1) + " n1 n3"
    body[-1] = ".ends ring_vco_kick"
    return "\n".join(body) + "\n"


def open_copy(text):
    """ring_vco as ring_vco_open: stage 1's gates on port in1, not n3; n1 a port.

    Only the two devices of stage 1 (Nmn1, Nmp1) change their gate.
    """
    body = _subckt(text, "ring_vco")
    moved = 0
    for index, line in enumerate(body):
        words = line.split()
        if words and words[0] in ("Nmn1", "Nmp1"):
            if words[2] != "n3":
                raise RingNoiseError(f"{words[0]}'s gate is {words[2]}, not n3")
            body[index] = re.sub(r"^(\S+\s+\S+\s+)n3(\s)", r"\1in1\2", line)
            moved += 1
    if moved != 2:
        raise RingNoiseError(f"stage 1 of ring_vco has {moved} input devices, not 2")
    body[0] = body[0].replace("ring_vco", "ring_vco_open", 1) + " n1 in1"
    body[-1] = ".ends ring_vco_open"
    return "\n".join(body) + "\n"


# ------------------------------------------------------------------------------
# Impulse sensitivity from charge kicks
# ------------------------------------------------------------------------------
MIN_KICKS = 20
# a kick's read window starts this many periods after it
READ_SKIP_PERIODS = 2.0
# after settling, a window's edges agree to this fraction of the largest step
SETTLE_TOL = 0.05
# and to this much at least, in seconds (the runs' numerical floor)
SETTLE_FLOOR_S = 5e-15
# the widest gap between kick phases, in even spacings
GAP_LIMIT = 2.5


def _vector(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise RingNoiseError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(values)):
        raise RingNoiseError(f"{name} holds a non-finite value")
    return values


def kick_times(rises, start, kicks, spacing):
    """Kick centres on the unkicked run's own rising edges: from the first rise
    after start, one every spacing periods, kick j (j + 1/2) / kicks of the
    period after its rise, so the kicks meet evenly spread phases."""
    rises = _vector("rising edges", rises)
    if kicks < 1 or spacing < 2 or int(spacing) != spacing:
        raise RingNoiseError("kick schedule needs kicks and a whole spacing of two periods or more")
    first = int(np.searchsorted(rises, start))
    index = first + int(spacing) * np.arange(kicks)
    if index[-1] + int(spacing) >= rises.size:
        raise RingNoiseError(f"the unkicked run holds {rises.size} rising edges, too few for "
                             f"{kicks} kicks every {int(spacing)} periods")
    return rises[index] + (np.arange(kicks) + 0.5) / kicks * (rises[index + 1] - rises[index])


def pwl_pulses(centres, width, edge):
    """PWL points of unit trapezoids, edge rise and fall, width between half heights."""
    if not (width > edge > 0):
        raise RingNoiseError("a pulse must be wider than its edge")
    points = [(0.0, 0.0)]
    for centre in np.sort(_vector("kick times", centres)):
        t0 = centre - width / 2 - edge / 2
        if t0 <= points[-1][0]:
            raise RingNoiseError("kicks overlap or start at time zero")
        points += [(t0, 0.0), (t0 + edge, 1.0), (t0 + width, 1.0), (t0 + width + edge, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def paired_shifts(ref_edges, kick_edges, period):
    """Kicked-minus-unkicked time of every unkicked edge, each paired with the
    kicked edge nearest it.

    Every pair must lie within an eighth of a period, and the kicked run must
    hold exactly as many edges over the unkicked edges' span: a lost, added or
    doubled edge raises.
    """
    ref_edges = _vector("unkicked edges", ref_edges)
    kick_edges = _vector("kicked edges", kick_edges)
    if np.any(np.diff(kick_edges) <= 0) or np.any(np.diff(ref_edges) <= 0):
        raise RingNoiseError("edges must rise strictly")
    after = np.clip(np.searchsorted(kick_edges, ref_edges), 1, kick_edges.size - 1)
    before = after - 1
    nearest = np.where(np.abs(kick_edges[after] - ref_edges) < np.abs(kick_edges[before] - ref_edges),
                       after, before)
    if kick_edges.size == 1:
        nearest = np.zeros(ref_edges.size, dtype=int)
    shifts = kick_edges[nearest] - ref_edges
    if np.any(np.abs(shifts) > period / 8):
        raise RingNoiseError("an edge moved by more than an eighth of a period, or was lost")
    span = (kick_edges >= ref_edges[0] - period / 8) & (kick_edges <= ref_edges[-1] + period / 8)
    if np.count_nonzero(span) != ref_edges.size or np.unique(nearest).size != nearest.size:
        raise RingNoiseError(f"the kicked run holds {np.count_nonzero(span)} edges where the "
                             f"unkicked holds {ref_edges.size}")
    return shifts


def kick_phases(rises, centres):
    """Each kick's phase in [0, 2 pi): its time after the node's last rising
    crossing before it, over the whole period before that crossing.

    The rises are the kicked run's own: earlier kicks have shifted them, and
    the phase a kick meets is the kicked oscillator's.
    """
    rises = _vector("rising edges", rises)
    centres = _vector("kick times", centres)
    slot = np.searchsorted(rises, centres, side="right") - 1
    if np.any(slot < 1):
        raise RingNoiseError("a kick comes before a whole period of rising edges")
    local = rises[slot] - rises[slot - 1]
    phases = 2 * np.pi * (centres - rises[slot]) / local
    if np.any(phases >= 2 * np.pi):
        raise RingNoiseError("a kick lies a whole period or more after the last rising edge")
    return phases


def shift_levels(edges, shifts, centres, period, stop, pulse):
    """Settled shift of the edges before the first kick and after each kick, in
    seconds (positive: edges later); a kick's step is the difference of its
    level and the one before.

    A kick's window holds the unkicked run's edges from READ_SKIP_PERIODS
    after it to a quarter period before the next kick (the last: before stop),
    so that no edge the next kick has moved counts, whatever shift the kicked
    run holds by then (less than an eighth of a period, paired_shifts); the
    first window, before any kick, holds the edges after start-up. Every
    window must be flat to SETTLE_TOL of the largest step or SETTLE_FLOOR_S,
    whichever is larger, and hold four edges or more.
    """
    edges, shifts = _vector("edges", edges), _vector("shifts", shifts)
    centres = _vector("kick times", centres)
    if edges.size != shifts.size:
        raise RingNoiseError("edges and shifts differ in length")
    if np.any(np.diff(centres) <= READ_SKIP_PERIODS * period):
        raise RingNoiseError("kicks closer than the read window's start")
    bounds = list(centres) + [stop]
    guard = max(period / 4, pulse)
    windows = [(edges < centres[0] - guard)]
    windows += [(edges >= c + READ_SKIP_PERIODS * period) & (edges < b - guard)
                for c, b in zip(bounds[:-1], bounds[1:])]
    for index, window in enumerate(windows):
        if np.count_nonzero(window) < 4:
            raise RingNoiseError(f"read window {index} holds {np.count_nonzero(window)} edges")
    levels = np.array([shifts[w].mean() for w in windows])
    steps = np.diff(levels)
    tol = max(SETTLE_TOL * np.max(np.abs(steps)), SETTLE_FLOOR_S)
    for index, window in enumerate(windows):
        spread = np.ptp(shifts[window])
        if spread > tol:
            raise RingNoiseError(f"kick {index - 1} has not settled: its window spreads "
                                 f"{spread * 1e15:.1f} fs, more than {tol * 1e15:.1f} fs")
    return levels


def isf_samples(phases, steps, charges, period, q_max):
    """Gamma at each kick phase: the phase step over the kick's charge, times q_max.

    A kick that moves the edges later by dt retards the phase by 2 pi dt / T,
    so Gamma = -2 pi (dt / T) q_max / dq.
    """
    phases, steps, charges = (_vector(n, v) for n, v in
                              (("phases", phases), ("steps", steps), ("charges", charges)))
    if not phases.size == steps.size == charges.size:
        raise RingNoiseError("phases, steps and charges differ in length")
    if phases.size < MIN_KICKS:
        raise RingNoiseError(f"{phases.size} kicks; at least {MIN_KICKS} needed")
    if not (period > 0 and q_max > 0) or np.any(charges == 0):
        raise RingNoiseError("period, q_max and every kick's charge must be non-zero")
    return -2 * np.pi * (steps / period) * q_max / charges


def _periodic(phases, values, grid):
    """Linear interpolation of samples over one period, wrapped."""
    order = np.argsort(phases)
    x, y = phases[order] % (2 * np.pi), values[order]
    x = np.concatenate([x[-1:] - 2 * np.pi, x, x[:1] + 2 * np.pi])
    y = np.concatenate([y[-1:], y, y[:1]])
    return np.interp(np.mod(grid, 2 * np.pi), x, y)


GRID = np.linspace(0.0, 2 * np.pi, 3600, endpoint=False)


def check_spread(phases):
    """Raises unless the phases cover the cycle: no gap above GAP_LIMIT even spacings."""
    phases = np.sort(_vector("phases", phases) % (2 * np.pi))
    gaps = np.diff(np.concatenate([phases, phases[:1] + 2 * np.pi]))
    if np.max(gaps) > GAP_LIMIT * 2 * np.pi / phases.size:
        raise RingNoiseError(f"kick phases leave a gap of {np.max(gaps):.2f} rad")


def isf_figures(phases, gamma):
    """(Gamma_rms, Gamma_dc) over one period, Gamma interpolated between samples."""
    phases, gamma = _vector("phases", phases), _vector("gamma", gamma)
    if phases.size != gamma.size or phases.size < MIN_KICKS:
        raise RingNoiseError(f"need {MIN_KICKS} or more Gamma samples with their phases")
    check_spread(phases)
    curve = _periodic(phases, gamma, GRID)
    return float(np.sqrt(np.mean(curve ** 2))), float(np.mean(curve))


def check_sign(gamma, slopes):
    """Raises unless Gamma follows the kicked node's slope: charge added while
    the node rises advances the phase, so the two must correlate positively."""
    gamma, slopes = _vector("gamma", gamma), _vector("slopes", slopes)
    if gamma.size != slopes.size:
        raise RingNoiseError("gamma and slopes differ in length")
    if not np.sum(gamma * slopes) > 0:
        raise RingNoiseError("Gamma does not follow the kicked node's slope: sign swapped")


def node_capacitance(t_ref, v_ref, t_kick, v_kick, ends, charges, delays):
    """Median of charge over voltage step at each kick's end, the kicked node's
    capacitance. Each step is the kicked node's voltage less the unkicked
    node's delayed by the shift the kicked run held before that kick, so
    earlier kicks' phase shifts do not count."""
    t_ref, v_ref = _vector("unkicked time", t_ref), _vector("unkicked node", v_ref)
    t_kick, v_kick = _vector("kicked time", t_kick), _vector("kicked node", v_kick)
    ends, charges = _vector("kick ends", ends), _vector("charges", charges)
    delays = _vector("delays", delays)
    if not ends.size == charges.size == delays.size:
        raise RingNoiseError("kick ends, charges and delays differ in length")
    jumps = np.interp(ends, t_kick, v_kick) - np.interp(ends - delays, t_ref, v_ref)
    if np.any(jumps * charges <= 0):
        raise RingNoiseError("a kick did not move its node the way of its charge")
    return float(np.median(charges / jumps))


# ------------------------------------------------------------------------------
# Kick runs
# ------------------------------------------------------------------------------
KICKS = 32
KICK_SPACING = 6              # whole periods between kicks
# start-up before the first kick: the header bias settles over some 30 periods
# (the period within 0.03 % of its end value at tt)
SETTLE_PERIODS = 40.0
STEPS_PER_PERIOD = 200
KICK_WIDTH_S = 2e-12          # between half heights
KICK_EDGE_S = 0.5e-12
KICK_FRACTION = 0.01          # of the node's estimated C * VDD
KICK_FRACTION_RANGE = (0.002, 0.03)
# stage node estimate for sizing the kick: fixed 20 fF, the band's capacitors
# and about 40 fF of the next stage's gates and this stage's drains
NODE_FIXED_FF, NODE_BAND_LSB_FF = 60.0, 5.2


def _supplies(copy_path, corner, band, vctrl):
    """A ring copy's include, its supply, its control and its band code's sources."""
    levels = ring_div._bit_levels(band, corner.vdd)
    bands = [f"V{name[1:]} {name[1:]} 0 {level:.4f}" for name, level in levels.items()]
    return [f'.include "{copy_path}"', "Vdd vdd 0 {vdd}", f"Vctrl vctrl 0 {vctrl:.5f}"] + bands


def kick_body(copy_path, corner, band, vctrl, pwl, amp_a):
    """The ring with a kick source into n1; the kick's amplitude is Vkamp's level."""
    return "\n".join(_supplies(copy_path, corner, band, vctrl) + [
        "Xring vdd 0 vctrl b0 b1 b2 b3 b4 out n1 n3 ring_vco_kick",
        f"Cload out 0 {ring_div.RING_LOAD_FF:.3f}f",
        f"Vkshape ks 0 PWL({pwl})",
        f"Vkamp ka 0 {amp_a:.6e}",
        "Bkick 0 n1 I = v(ks)*v(ka)",
        f".ic v(n1)=0 v(xring.n2)={corner.vdd:.4f}",
    ])


def node_edges(time, value, level, after):
    """Rising and falling crossings of level after the given time, in order."""
    both = np.concatenate([measure.crossings(time, value, level, "rise"),
                           measure.crossings(time, value, level, "fall")])
    both = np.sort(both)
    return both[both > after]


def extract(t_ref, v_ref, t_kick, v_kick, centres, period, stop, level, pulse=KICK_WIDTH_S):
    """Each kick's phase, edge step and the settled shift levels, from the
    kicked node's waveform in the unkicked and kicked runs."""
    try:
        ref_edges = node_edges(t_ref, v_ref, level, 2 * period)
        ref_edges = ref_edges[ref_edges < min(t_ref[-1], t_kick[-1]) - period / 4]
        kick_edges = node_edges(t_kick, v_kick, level, 2 * period)
        kick_rises = measure.crossings(t_kick, v_kick, level, "rise")
    except measure.MeasureError as error:
        raise RingNoiseError(f"kick run waveform: {error}") from None
    shifts = paired_shifts(ref_edges, kick_edges, period)
    levels = shift_levels(ref_edges, shifts, centres, period, stop, pulse)
    return kick_phases(kick_rises, centres), np.diff(levels), levels


def runs_together(corner, folder, name, body, plans, what):
    """Plans (setup lines, tstep, tstop, uic) in one process at one step, the
    whole group retried at the next step when any stops short."""
    for attempt, (scale, options) in enumerate(ring_div.RETRIES):
        tag = name if attempt == 0 else f"{name}_retry{attempt}"
        found = ring_div._deck_once(corner, folder, tag, body, plans, ["v(n1)", "v(n3)"],
                                    scale, options)
        if all(run is not None for run in found):
            return found
    raise RingNoiseError(f"{what} stalled on every retry; see {folder}")


def unkicked_rises(corner, folder, copy, band, vctrl, tstep, stop):
    """Rising edges of node n1 in the kick deck, unkicked, at the kick runs'
    step: the kicks are placed on them, so no period estimate can drift."""
    body = kick_body(copy, corner, band, vctrl, "0 0", 0.0)
    run = runs_together(corner, folder, "isf_plan", body, [([], tstep, stop, False)],
                        "the unkicked run")[0]
    try:
        return measure.crossings(run["scale"], run["v(n1)"], corner.vdd / 2, "rise")
    except measure.MeasureError as error:
        raise RingNoiseError(f"unkicked run: {error}") from None


def measure_kicks(corner, folder, band, vctrl):
    """The kick runs of stage node n1 at the band and control given.

    Returns each kick's phase, edge step and charge, the node's slope at each
    kick, the unkicked run, the node's swing and the capacitance a kick sees
    in its 2 ps (less than the node's whole: the band capacitors' switches
    take about 3 ps).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    level = corner.vdd / 2
    copy = folder / "ring_vco_kick.sp"
    copy.write_text(kick_copy((SPICE_DIR / "ring_vco.sp").read_text()))
    # one step for both runs, from the band's target: the period must not move between them
    tstep = float(f"{1 / (ring_div.F_TOP * STEPS_PER_PERIOD):.3g}")
    # long enough at 10 % below the target frequency
    planned = 1.1 * (SETTLE_PERIODS + (KICKS + 1) * KICK_SPACING + 2) / ring_div.F_TOP
    rises = unkicked_rises(corner, folder, copy, band, vctrl, tstep, planned)
    start = rises[0] + SETTLE_PERIODS / ring_div.F_TOP
    period = float(np.median(np.diff(rises[rises > start])))
    f_hz = 1 / period
    centres = kick_times(rises, start, KICKS, KICK_SPACING)
    stop = centres[-1] + KICK_SPACING * period
    c_guess = (NODE_FIXED_FF + NODE_BAND_LSB_FF * band) * 1e-15 * corner.cap_scale
    charge = KICK_FRACTION * c_guess * corner.vdd
    # unit trapezoid: area width, so the amplitude is charge / width
    amp = charge / KICK_WIDTH_S
    body = kick_body(copy, corner, band, vctrl, pwl_pulses(centres, KICK_WIDTH_S, KICK_EDGE_S),
                     amp)
    # both runs share every source and breakpoint, the kick's level aside, so
    # their edges differ by the kicks and the numerical floor alone
    plans = [(["alter vkamp dc=0"], tstep, stop, False),
             ([f"alter vkamp dc={amp:.6e}"], tstep, stop, False)]
    ref, kicked = runs_together(corner, folder, "isf_kicks", body, plans, "the kick runs")

    phases, steps, levels = extract(ref["scale"], ref["v(n1)"], kicked["scale"], kicked["v(n1)"],
                                    centres, period, stop, level)
    charges = np.full(KICKS, charge)
    # each kick must move n1 its own way (the capacitance it sees is not used)
    ends = centres + KICK_WIDTH_S / 2 + KICK_EDGE_S / 2
    node_capacitance(ref["scale"], ref["v(n1)"], kicked["scale"], kicked["v(n1)"],
                     ends, charges, levels[:-1])
    settled = ref["scale"] > 2 * period
    # the kicked node's slope just before each kick starts
    slopes = np.interp(centres - KICK_WIDTH_S, kicked["scale"],
                       np.gradient(kicked["v(n1)"], kicked["scale"]))
    return {
        "f_hz": f_hz, "period": period, "phases": phases, "steps": steps, "charges": charges,
        "slopes": slopes, "centres": centres, "ref": ref, "copy": copy, "tstep": tstep,
        "swing": float(np.ptp(ref["v(n1)"][settled])),
    }


# ------------------------------------------------------------------------------
# Gamma's dc value from a dc current, a check on the kicks
# ------------------------------------------------------------------------------
DC_CHECK_A = 20e-6
DC_CHECK_PERIODS = 120
DC_CHECK_READ_FROM = 70       # periods: the header bias has settled
# kicks' Gamma_dc and the dc current's agree to this (0.0004 on the runs so far)
DC_CHECK_TOL = 0.03


def gamma_dc_from_current(f_plus, f_minus, current, q_max):
    """Gamma's mean from the frequencies with a dc current +I and -I into the node.

    A current I into a node of ISF Gamma moves the phase by Gamma I / q_max a
    radian a second, so its mean moves the frequency by Gamma_dc I / (2 pi q_max).
    """
    if not (current > 0 and q_max > 0 and f_plus > 0 and f_minus > 0):
        raise RingNoiseError("frequencies, current and q_max must be positive")
    return 2 * np.pi * q_max * (f_plus - f_minus) / (2 * current)


def check_gamma_dc(from_kicks, from_current, tol=DC_CHECK_TOL):
    """Raises unless the kicks' Gamma_dc and the dc current's agree within tol."""
    if not (np.isfinite(from_kicks) and np.isfinite(from_current)):
        raise RingNoiseError("Gamma_dc is not finite")
    if abs(from_kicks - from_current) > tol:
        raise RingNoiseError(f"Gamma_dc {from_kicks:.4f} from the kicks, {from_current:.4f} from "
                             f"a dc current: more than {tol} apart")


def dc_current_frequencies(corner, folder, copy, band, vctrl, tstep):
    """The ring's frequency with DC_CHECK_A into n1 and out of it, one process."""
    body = kick_body(copy, corner, band, vctrl, "0 1", 0.0)
    stop = DC_CHECK_PERIODS / ring_div.F_TOP
    plans = [([f"alter vkamp dc={sign * DC_CHECK_A:.6e}"], tstep, stop, False) for sign in (1, -1)]
    freqs = []
    for run in runs_together(corner, folder, "isf_dc", body, plans, "the dc current runs"):
        late = run["scale"] > DC_CHECK_READ_FROM / ring_div.F_TOP
        try:
            freqs.append(measure.frequency(run["scale"][late], run["v(n1)"][late], corner.vdd / 2))
        except measure.MeasureError as error:
            raise RingNoiseError(f"dc current run: {error}") from None
    return freqs


# ------------------------------------------------------------------------------
# Device noise at bias points along the cycle
# ------------------------------------------------------------------------------
BIAS_POINTS = 10
F_WHITE_HZ = 100e6
F_FLICKER_HZ = 10e3
F_FLICKER_CHECK_HZ = 100e3
F_CAP_HZ = 100e6
# flicker's slope between F_FLICKER_HZ and F_FLICKER_CHECK_HZ, decades a decade
FLICKER_SLOPE_RANGE = (0.7, 1.3)
# the device spectra must sum to the total within this fraction
SUM_TOL = 0.02
# the bias pair sets every stage's header: its noise reaches all nodes at once
COMMON_DEVICES = ("nmbn", "nmbp")
N_STAGES = 3


SUPPLIES = ("vdd", "vss")


def stage_devices(text, node="n1"):
    """Transistors whose noise node n1 carries: those reached from n1 through
    drains, sources and capacitors, short of the supplies (stage 1's pair,
    footers, headers and band switches), and the common bias pair.

    The other stages' devices belong to their own nodes; the output buffer's
    to no ring node.
    """
    devices, caps = {}, []
    for line in _subckt(text, "ring_vco")[1:-1]:
        words = line.split("$")[0].split()
        if len(words) >= 5 and words[0][0] in "Nn":
            devices[words[0].lower()] = (words[1].lower(), words[3].lower())
        elif len(words) >= 3 and words[0][0] in "Cc":
            caps.append((words[1].lower(), words[2].lower()))
    missing = [name for name in COMMON_DEVICES if name not in devices]
    if missing:
        raise RingNoiseError(f"ring_vco lacks the bias devices {', '.join(missing)}")
    reached, nodes, grown = set(), {node}, True
    while grown:
        grown = False
        for name, ends in devices.items():
            if name not in reached and set(ends) & nodes:
                reached.add(name)
                grown = True
                nodes |= set(ends) - set(SUPPLIES)
        for ends in caps:
            if set(ends) & nodes and not set(ends) <= nodes | set(SUPPLIES):
                nodes |= set(ends) - set(SUPPLIES)
                grown = True
    if not reached:
        raise RingNoiseError(f"no transistor drives {node}")
    return sorted(reached) + list(COMMON_DEVICES)


def noise_body(copy_path, corner, band, vctrl, v_in, v_out):
    """Stage 1 with its input at v_in and its output n1 held at v_out.

    The holding source's current is every device's noise into n1 (the node's
    short-circuit noise current), read as volts across a 1 Ohm CCVS.
    """
    return "\n".join(_supplies(copy_path, corner, band, vctrl) + [
        "Xr vdd 0 vctrl b0 b1 b2 b3 b4 out n1 in1 ring_vco_open",
        f"Cload out 0 {ring_div.RING_LOAD_FF:.3f}f",
        f"Vin in1 0 dc {v_in:.6f}",
        f"Vhold h 0 dc {v_out:.6f} ac 1",
        "Vmeas n1 h dc 0",
        "Hmeas m 0 Vmeas 1",
    ])


def _at(freqs, values, f_hz):
    """A spectrum's value at f_hz, log-log interpolated; f_hz must lie in the sweep."""
    if not freqs[0] * (1 - 1e-9) <= f_hz <= freqs[-1] * (1 + 1e-9):
        raise RingNoiseError(f"{f_hz:.3g} Hz lies outside the noise sweep")
    return float(np.exp(np.interp(np.log(f_hz), np.log(freqs), np.log(values))))


def point_noise(freqs, total, devices, flickers):
    """One bias point's densities, A^2/Hz: {device: (white, flicker at F_FLICKER_HZ)}.

    total, devices[name] and flickers[name] are ngspice's noise densities in
    A/rtHz (onoise_spectrum, each device's total and its 1/f part). A device's
    white density is its total less its 1/f part at F_WHITE_HZ.
    """
    freqs = _vector("frequencies", freqs)
    if freqs.size < 3 or np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
        raise RingNoiseError("noise frequencies must rise from above zero")
    total = _vector("total noise", total) ** 2
    if total.size != freqs.size or np.any(total <= 0):
        raise RingNoiseError("total noise must be positive at every frequency")
    if set(devices) != set(flickers) or not devices:
        raise RingNoiseError("every device needs its total and its 1/f spectrum")
    summed = np.zeros_like(total)
    out, flicker_low, flicker_high = {}, 0.0, 0.0
    for name in devices:
        dev = _vector(f"{name} noise", devices[name]) ** 2
        fl = _vector(f"{name} 1/f noise", flickers[name]) ** 2
        if dev.size != freqs.size or fl.size != freqs.size:
            raise RingNoiseError(f"{name}'s spectra differ in length from the sweep")
        summed += dev
        tiny = 1e-60
        white = _at(freqs, dev + tiny, F_WHITE_HZ) - _at(freqs, fl + tiny, F_WHITE_HZ)
        low = _at(freqs, fl + tiny, F_FLICKER_HZ)
        out[name] = (max(white, 0.0), low)
        flicker_low += low
        flicker_high += _at(freqs, fl + tiny, F_FLICKER_CHECK_HZ)
    if np.max(np.abs(summed / total - 1)) > SUM_TOL:
        raise RingNoiseError("the devices' noise does not sum to the total")
    slope = np.log10(flicker_low / flicker_high) / np.log10(F_FLICKER_CHECK_HZ / F_FLICKER_HZ)
    if not FLICKER_SLOPE_RANGE[0] <= slope <= FLICKER_SLOPE_RANGE[1]:
        raise RingNoiseError(f"flicker falls {slope:.2f} decades a decade, not about one")
    return out


def bias_point(corner, folder, name, copy, band, vctrl, v_in, v_out, devices):
    """Node n1's capacitance (ac, F_CAP_HZ) and point_noise at one frozen bias."""
    body = noise_body(copy, corner, band, vctrl, v_in, v_out)
    vectors = (["onoise_spectrum"] + [f"onoise_n.xr.{d}" for d in devices]
               + [f"onoise_n.xr.{d}_1overf" for d in devices])
    ac_file = Path(folder) / f"{name}_ac.dat"
    if ac_file.exists():
        ac_file.unlink()
    analysis = "\n".join([f"ac lin 1 {F_CAP_HZ:g} {F_CAP_HZ:g}",
                          f"wrdata {ac_file.name} imag(i(vmeas))",
                          "noise v(m) vhold dec 10 1k 10g 1"])
    data = spice.run_deck(corner, folder, name, body, analysis, vectors,
                          extra_control="setplot noise1")
    # the node draws j w C from the holding source, which flows back through Vmeas
    cap = -float(spice.read_wrdata(ac_file, ["imag"])["imag"][0]) / (2 * np.pi * F_CAP_HZ)
    if not cap > 0:
        raise RingNoiseError(f"{name}: node n1 shows {cap:.3g} F")
    spectra = point_noise(data["scale"], data["onoise_spectrum"],
                          {d: data[f"onoise_n.xr.{d}"] for d in devices},
                          {d: data[f"onoise_n.xr.{d}_1overf"] for d in devices})
    return cap, spectra


def bias_times(rises, period, first_kick, points=BIAS_POINTS):
    """points times over the last whole period before the first kick, from a rise."""
    rises = _vector("rising edges", rises)
    ready = rises[(rises > 2 * period) & (rises < first_kick - 1.5 * period)]
    if ready.size < 2:
        raise RingNoiseError("no whole settled period before the first kick")
    start, stop = ready[-2], ready[-1]
    return start + (stop - start) * np.arange(points) / points


def phase_noise(gamma_phases, gamma, bias_phases, points, q_max, common=COMMON_DEVICES,
                stages=N_STAGES, offset_hz=1e6):
    """L(offset) in dBc/Hz and the 1/f^3 corner in Hz, with the sums behind them.

    Hajimiri and Lee (1998), on the 1/f^2 and 1/f^3 regions: a white current
    of one-sided density i_n^2/df into a node of ISF Gamma gives, in the
    1/f^2 region,

        L(df) = 10 log10( Gamma_rms^2 / q_max^2 * (i_n^2/df) / (2 (2 pi df)^2) ),

    and 1/f noise of corner f_1/f gives the 1/f^3 region below

        f_1/f^3 = f_1/f * (c0 / (2 Gamma_rms))^2 = f_1/f * (Gamma_dc / Gamma_rms)^2,

    Gamma_dc = c0 / 2 being Gamma's mean. The noise is cyclostationary (their
    section on cyclostationary noise sources): a device's noise follows its
    bias along the cycle, so its density at the bias points, S_k(x), weights
    Gamma where it acts (Gamma_eff = Gamma alpha_k, alpha_k^2 = S_k(x) / S_k0):

        W = sum_k stages * mean_x( Gamma(x)^2 S_k,white(x) )
        F = sum_k stages * mean_x( Gamma(x) sqrt(S_k,1/f(x)) )^2

    over the devices of one node, which the three identical stages repeat a
    third of a period apart, uncorrelated. The common bias pair reaches every
    node at once, so its terms add coherently over the nodes, and the bias
    node's filter capacitor removes its noise near the harmonics (below a
    tenth of its 100 MHz level at 3 GHz), so only the mean of its effective
    ISF carries it, white and 1/f alike:

        W_c = (stages mean_x( Gamma(x) sqrt(S_c,white(x)) ))^2
        F_c = (stages mean_x( Gamma(x) sqrt(S_c,1/f(x)) ))^2

    Then

        L(df) = 10 log10( W / (2 q_max^2 (2 pi df)^2) )
        f_1/f^3 = F f_ref / W

    with the 1/f densities taken at f_ref = F_FLICKER_HZ. Gamma and the
    densities are interpolated linearly over the cycle between samples.
    """
    gamma_phases, gamma = _vector("gamma phases", gamma_phases), _vector("gamma", gamma)
    bias_phases = _vector("bias phases", bias_phases)
    if len(points) != bias_phases.size or bias_phases.size < 5:
        raise RingNoiseError("need five or more bias points, each with its densities")
    check_spread(bias_phases)
    if not (q_max > 0 and np.isfinite(q_max)) or stages < 1:
        raise RingNoiseError("q_max and the stage count must be positive")
    devices = set(points[0])
    if any(set(point) != devices for point in points) or not devices:
        raise RingNoiseError("every bias point must hold the same devices")
    curve = _periodic(gamma_phases, gamma, GRID)
    white_sum, flicker_sum, white_avg, flicker_avg = 0.0, 0.0, 0.0, 0.0
    for name in sorted(devices):
        white = np.array([point[name][0] for point in points])
        flick = np.array([point[name][1] for point in points])
        if not (np.all(np.isfinite(white)) and np.all(np.isfinite(flick))) or \
                np.any(white < 0) or np.any(flick < 0):
            raise RingNoiseError(f"{name}'s densities must be finite and not negative")
        white_avg += np.mean(_periodic(bias_phases, white, GRID))
        flicker_avg += np.mean(_periodic(bias_phases, flick, GRID))
        white_gain = np.mean(curve * np.sqrt(_periodic(bias_phases, white, GRID)))
        flicker_gain = np.mean(curve * np.sqrt(_periodic(bias_phases, flick, GRID)))
        if name in common:
            white_sum += (stages * white_gain) ** 2
            flicker_sum += (stages * flicker_gain) ** 2
        else:
            white_sum += stages * np.mean(curve ** 2 * _periodic(bias_phases, white, GRID))
            flicker_sum += stages * flicker_gain ** 2
    if not white_sum > 0:
        raise RingNoiseError("no white noise reaches the phase")
    l_dbc = 10 * np.log10(white_sum / (2 * q_max ** 2 * (2 * np.pi * offset_hz) ** 2))
    return {
        "l_dbc_hz": float(l_dbc),
        "corner_hz": float(flicker_sum * F_FLICKER_HZ / white_sum),
        "white_sum": float(white_sum), "flicker_sum": float(flicker_sum),
        "white_avg": float(white_avg), "flicker_avg": float(flicker_avg),
    }


# ------------------------------------------------------------------------------
# Block run
# ------------------------------------------------------------------------------
def measure_ring_noise(corner, folder, band, vctrl):
    """The ring's phase noise at its 4.75 GHz band and control: an estimate from
    its simulated ISF (charge kicks) and device noise (.noise at frozen bias
    points), per phase_noise.

    Gamma is normalised to q_max = C V_swing, C being node n1's small-signal
    capacitance at 100 MHz averaged over the bias points and V_swing its swing;
    L does not depend on that choice. Figures:
      ring_l1mhz_dbc_hz        L(1 MHz), the 1/f^2 line alone
      ring_flicker_corner_mhz  its 1/f^3 corner
      ring_gamma_rms, _dc      Gamma's rms and mean (c0 / 2) from the kicks
      ring_gamma_dc_check      Gamma's mean from a dc current instead
      ring_inoise_white_pa_rthz, ring_inoise_flicker_pa_rthz
                               the white and 1/f (at 10 kHz) noise current
                               into n1, averaged over the cycle
      ring_flicker_device_mhz  their corner
      ring_gamma_rms_eff, _dc_eff  the effective Gamma that those averages
                               need: L and the corner follow Hajimiri and Lee's
                               stationary formulae with them and three nodes
      ring_qmax_fc, ring_isf_node_ff, ring_isf_kick_fc, ring_isf_f_ghz,
      ring_isf_kicks           q_max, C, the kick's charge, the frequency of
                               the kick runs and the kicks counted
    """
    folder = Path(folder)
    kicks = measure_kicks(corner, folder, int(band), float(vctrl))
    ref, period = kicks["ref"], kicks["period"]
    rises = measure.crossings(ref["scale"], ref["v(n1)"], corner.vdd / 2, "rise")
    times = bias_times(rises, period, kicks["centres"][0])
    v_in = np.interp(times, ref["scale"], ref["v(n3)"])
    v_out = np.interp(times, ref["scale"], ref["v(n1)"])
    bias_phases = kick_phases(rises, times)
    text = (SPICE_DIR / "ring_vco.sp").read_text()
    devices = stage_devices(text)
    copy = folder / "ring_vco_open.sp"
    copy.write_text(open_copy(text))
    caps, points = [], []
    for index, (vi, vo) in enumerate(zip(v_in, v_out)):
        cap, spectra = bias_point(corner, folder, f"noise_p{index}", copy, int(band), float(vctrl),
                                  vi, vo, devices)
        caps.append(cap)
        points.append(spectra)
    cap = float(np.mean(caps))
    q_max = cap * kicks["swing"]
    kick = float(kicks["charges"][0])
    if not KICK_FRACTION_RANGE[0] <= kick / q_max <= KICK_FRACTION_RANGE[1]:
        raise RingNoiseError(f"kick of {kick / q_max:.4f} q_max, outside {KICK_FRACTION_RANGE}")
    gamma = isf_samples(kicks["phases"], kicks["steps"], kicks["charges"], period, q_max)
    check_sign(gamma, kicks["slopes"])
    gamma_rms, gamma_dc = isf_figures(kicks["phases"], gamma)
    f_plus, f_minus = dc_current_frequencies(corner, folder, kicks["copy"], int(band), float(vctrl),
                                             kicks["tstep"])
    gamma_dc_check = gamma_dc_from_current(f_plus, f_minus, DC_CHECK_A, q_max)
    check_gamma_dc(gamma_dc, gamma_dc_check)
    noise = phase_noise(kicks["phases"], gamma, bias_phases, points, q_max)
    white_eff = np.sqrt(noise["white_sum"] / (N_STAGES * noise["white_avg"]))
    flicker_eff = np.sqrt(noise["flicker_sum"] / (N_STAGES * noise["flicker_avg"]))
    return {
        "ring_l1mhz_dbc_hz": noise["l_dbc_hz"],
        "ring_flicker_corner_mhz": noise["corner_hz"] / 1e6,
        "ring_gamma_rms": gamma_rms,
        "ring_gamma_dc": gamma_dc,
        "ring_gamma_dc_check": gamma_dc_check,
        "ring_gamma_rms_eff": float(white_eff),
        "ring_gamma_dc_eff": float(flicker_eff),
        "ring_qmax_fc": q_max * 1e15,
        "ring_inoise_white_pa_rthz": np.sqrt(noise["white_avg"]) * 1e12,
        "ring_inoise_flicker_pa_rthz": np.sqrt(noise["flicker_avg"]) * 1e12,
        "ring_flicker_device_mhz": noise["flicker_avg"] * F_FLICKER_HZ / noise["white_avg"] / 1e6,
        "ring_isf_f_ghz": kicks["f_hz"] / 1e9,
        "ring_isf_node_ff": cap * 1e15,
        "ring_isf_kick_fc": kick * 1e15,
        "ring_isf_kicks": float(gamma.size),
        "_gamma": (kicks["phases"], gamma),
        "_bias": (bias_phases, points, caps),
    }
