# ------------------------------------------------------------------------------
# loop.py  Closed loop on transistors: settling run and transistor cycles
# ------------------------------------------------------------------------------
"""The loop bench's own runs, after its ring and converter runs.

settle  clvf_core on transistors closed around a behavioural oscillator and
        divider fitted to the ring bench at this corner; N = 19, the codes the
        calibration picks (while an input of it is missing, the nominal codes
        and the ring bench's band), V_CTRL preset from the ring bench and
        loaded with the ring's own input, V_T from the converter bench's
        balance at those codes, SUM, V_X and V_TB at the balance runs' lock
        levels, the OTAs at their reset state and the converter's latches
        idle. One continuous run: the integrators released at its start, a
        warm-up at zero phase error, then the divider's phase steps late by
        at least 0.5 ns. Gives lock_error_ps, V_T's drift, its gap to the
        balance over the warm-up (the pump's answer to the release's phase),
        the loop's own balance over the last cycles less the converter
        bench's and, against the model run from the same release,
        model_error_pct.
cycles  clvf_top wholly on transistors, started from the same presets with a
        small phase error, DIV held low until the divider's first real edge,
        ten reference cycles. Gives cycle_faults (wrong divider count or wrong
        correction sign) and power_mw.
full    (make loop-full) clvf_top wholly on transistors from a phase step.
"""

import math
import re
import sys
import threading
import time
from pathlib import Path
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import inner
import measure
import spice
from corner import ROOT

N_DIV = 19
F_REF_HZ = 250e6
T_REF_S = 1.0 / F_REF_HZ
F_TARGET_HZ = N_DIV * F_REF_HZ
START_ERROR_S = 0.6e-9
REF_DELAY_S = 1e-9
REF_EDGE_S = 30e-12
LAST_CYCLES = 20
SETTLE_OPTIONS = "method=trap"
SETTLE_STEP_S = 3.5e-12
SEGMENT_S = 60e-9
# The settling run (DR-29): the integrators are released at its start; a
# warm-up at zero phase error lasts three times the slowest memory of the
# charge path, 20 ns once every node that sets a packet or SUM's level
# settles within it; then the divider's phase steps STEP_S late, in the
# middle of its low phase, over some STEP_TAU_S.
WARMUP_S = 60e-9
STEP_S = 0.6e-9
STEP_TAU_S = 0.1e-9
# Cycles after the step: the model's settling time (the last cycle outside
# SETTLED_BAND_S, half the lock row's limit) plus LAST_CYCLES and a margin;
# every run checks that it reached LAST_CYCLES past its model's. The model
# fitted to the loop bench's block runs takes 42 cycles at tt and 53 at ss
# (sign-off run of commit a92eb0c, whose 65 cycles left ss 12 short); at the
# calibration's codes 38 / 67 / 49 at tt / ss / ff (signoff sim of the loop
# bench, commit 745ed0c, where 75 cycles left ss 12 short: igain 11 there
# leaves the inner loop 25 degrees of margin). A 5 ps band takes 88 at tt:
# the outer loop's overshoot of 7 ps decays over microseconds.
# The run's length then follows the model fitted at the corner (DR-49): it
# goes on to LAST_CYCLES and LENGTH_MARGIN_CYCLES past the model's settling
# time when that is longer (run_length), the model looking MODEL_LOOK_CYCLES
# past the step.
AFTER_STEP_CYCLES = 95
SETTLED_BAND_S = 10e-12
LENGTH_MARGIN_CYCLES = 5
MODEL_LOOK_CYCLES = 400
# the whole transistor loop (make loop-full) from a phase step at its start
FULL_CYCLES = 90
CHECK_CYCLES = 10
PROBE_S = 10e-9
# the core's step (doc/failures/core-time-step.md): 60 steps a ring cycle at 4.75 GHz
CYCLES_STEP_S = 3.5e-12
CYCLES_PHASE_S = 30e-12
ALIGN_TOLERANCE_S = 20e-12
HOLD_EDGE_S = 10e-12
HOLD_OHM = 2.0

# Static control codes of the loop runs (logic not in the loop).
CONTROLS = {"EN": 1, "FLLEN": 1, "PLLEN": 1, "GEAR": 0, "PRE": 0, "F0": 0, "F1": 0,
            "OSEN": 0, "IG0": 0, "IG1": 0, "IG2": 0, "IG3": 1, "T0": 1, "T1": 1, "T2": 0,
            "T3": 0, "CF0": 0, "CF1": 0, "CF2": 0, "CF3": 0, "CF4": 1,
            "OS0": 0, "OS1": 0, "OS2": 0, "OS3": 0, "OS4": 0, "OS5": 1,
            "L0": 0, "L1": 0, "L2": 0, "L3": 1}

# The divider's output select and buffer, which follow its cells.
DIVIDER_OUTPUT_NETS = ("nb4", "os", "ob", "ot", "ou", "oc", "od")

# Nodes that sources drive, left free when a segment takes over the state.
DRIVEN = ("vdd", "ctl_hi", "refsrc", "xvco.fghz", "xvco.sq", "xvco.gph_int1", "xvco.dstep")

# Nodes the settling run records beside its state, where they exist: SUM, V_X,
# V_TB, OTA1's output, both OTAs' class-AB gates, the common gates' biases and
# levels; sampled once a cycle they show which one drifts.
PROBE_NODES = ("xcore.sum", "xcore.vx", "xcore.vtb", "xcore.xint.x1.g6", "xcore.xint.x1.y",
               "xcore.xint.x2.g6", "xcore.xconv.vgn", "xcore.xconv.vgp", "xcore.xconv.vxl",
               "xcore.xconv.vxh")

# Integrator and filter states, preset from the lock estimate in the settling
# run and carried from its end into the transistor cycles.
STATE_NODES = ["vctrl", "xcore.vt", "xcore.xlf.c1top", "xcore.xint.v1", "xcore.xint.v2",
               "xcore.xint.zc"]


def ic_line(values):
    return ".ic " + " ".join(f"v({node})={volts:.6f}" for node, volts in values.items())


def bits(value, width, prefix):
    return {f"{prefix}{i}": (value >> i) & 1 for i in range(width)}


def control_lines(levels):
    """Static control levels from the logic, through 1 kOhm, with 5 fF of pin."""
    lines = ["Vhi_ctl ctl_hi 0 {vdd}"]
    for pin, level in levels.items():
        lines.append(f"R_{pin} {pin} {'ctl_hi' if level else '0'} 1k")
        lines.append(f"C_{pin} {pin} 0 5f")
    return lines


def reference_lines(delay_s, t0=0.0):
    """250 MHz from a 50 Ohm source with 30 ps (10-90 %) edges and a pad's 50 fF.

    The first rising edge is at delay_s; before it the source is held low, so
    no part-period reaches the blocks at the start. A tanh of a sine has no
    breakpoints: PULSE corners a few ps from other events stall ngspice's step
    control with these device models.
    """
    sharpness = 2.197 / (2 * np.pi * F_REF_HZ * REF_EDGE_S)
    start = delay_s - T_REF_S / 4
    wave = (f"{{vdd}}*0.5*(1+tanh({sharpness:.4f}*"
            f"sin(6.283185307*{F_REF_HZ:.6g}*(time+{t0:.9e}-{delay_s:.9e}))))")
    return [f"Brefsrc refsrc 0 V = 'time+{t0:.9e} < {start:.9e} ? 0 : {wave}'",
            "Rrefsrc refsrc ref_in 50",
            "Cpad ref_in 0 50f"]


def pick_band(ring, band=None):
    """The band and control voltage that give 4.75 GHz; the ring bench's band by default."""
    tuning = ring["_tuning"]
    band = int(ring["ring_band_4g75"]) if band is None else int(band)
    if band not in tuning:
        raise RuntimeError(f"the ring bench did not measure band {band}")
    points = sorted(tuning[band])
    volts = np.array([p[0] for p in points])
    freqs = np.array([p[1] for p in points])
    if not (freqs[0] <= F_TARGET_HZ <= freqs[-1]):
        raise RuntimeError(f"band {band} does not hold {F_TARGET_HZ / 1e9:.2f} GHz")
    vctrl = float(np.interp(F_TARGET_HZ, freqs, volts))
    return band, vctrl, volts, freqs


# Calibration code -> (pin prefix, bits); pins named prefix0 (LSB) upward.
CODE_PINS = {"igain": ("IG", 4), "vtrim": ("T", 4), "cf": ("CF", 5), "ostrim": ("OS", 6),
             "level": ("L", 4)}


def code_levels(codes, controls=None):
    """Static control levels with the calibration's codes in place of the nominal ones."""
    levels = dict(CONTROLS if controls is None else controls)
    for key, (prefix, width) in CODE_PINS.items():
        if key not in codes:
            raise RuntimeError(f"the calibration gives no {key} code")
        code = int(codes[key])
        if not 0 <= code < 2 ** width:
            raise RuntimeError(f"{key} code {code} outside 0..{2 ** width - 1}")
        for pin, level in bits(code, width, prefix).items():
            if pin not in levels:
                raise RuntimeError(f"the loop's controls have no pin {pin} for the {key} code")
            levels[pin] = level
    return levels


def balance_vt(measured):
    """The converter bench's balance V_T and the figure it comes from."""
    if "conv_balance_vt_mv" in measured:
        return float(measured["conv_balance_vt_mv"]) * 1e-3, "conv_balance_vt_mv"
    return float(measured["_spur_vtlock_v"]), "converter run's lock value"


# The converter's two phase generators' latches (output, inverse). With both
# clocks low the operating point may hold a latch at its metastable point; it
# then resolves after the start, into a transfer on one side: a packet nobody
# sent, which shifts the inner loop's phase equilibrium.
PHASE_LATCHES = (("xcore.xconv.dq", "xcore.xconv.dqb"), ("xcore.xconv.rq", "xcore.xconv.rqb"))


def idle_phase_generators(vdd):
    """Presets holding both phase generators' latches reset, as between packets."""
    presets = {}
    for output, inverse in PHASE_LATCHES:
        presets[output], presets[inverse] = 0.0, vdd
    return presets


# Nets the balance runs give in lock, and the nodes each presets (the
# decoupling behind its 0.5 Ohm zero resistor as well).
LOCK_NETS = {"sum": ("xcore.sum",), "vx": ("xcore.vx", "xcore.xvref.xdec"),
             "vtb": ("xcore.vtb", "xcore.vtbd")}


def damping_bias_levels(measured):
    """The damping pump's bias (dpbias) at its running levels, from its block
    run's idle stretch: from its operating point, with no packets through its
    switched capacitors, it starts with no current and takes some 25 cycles at
    ss to settle. None when the run is absent."""
    nodes = measured.get("_dp_nodes_v")
    if nodes is None:
        return {}
    levels = {}
    for node, value in dict(nodes).items():
        if not (isinstance(value, (int, float, np.floating)) and np.isfinite(value)):
            raise RuntimeError(f"the damping pump run's level of {node} is not a number")
        levels[f"xcore.xdpb.{node}"] = float(value)
    return levels


def lock_levels(measured, v_t):
    """SUM, V_X and V_TB at their lock means, from the balance runs on the core;
    V_TB, which follows V_T, taken along the two runs' line to v_t.

    The operating point has no packets: V_X stands some 4 mV above its loaded
    level, and SUM, which OTA1 holds on V_X, follows it down once the packets
    run; the charge that leaves C_S moves v1 by (1 + C_S / C_I1) times as much,
    a start the model does not have. None when the balance runs are absent.
    """
    runs = measured.get("_balance_runs")
    if not runs:
        return {}
    levels = {}
    for net, nodes in LOCK_NETS.items():
        values = np.array([float(run[net]) for run in runs])
        if not np.all(np.isfinite(values)):
            raise RuntimeError(f"the balance runs' {net} is not finite")
        value = float(np.mean(values))
        if net == "vtb":
            levels_vt = np.array([float(run["vt"]) for run in runs])
            if len(runs) < 2 or np.ptp(levels_vt) <= 0:
                raise RuntimeError("the balance runs do not span V_T")
            slope, offset = np.polyfit(levels_vt, values, 1)
            value = float(slope * v_t + offset)
        for node in nodes:
            levels[node] = value
    return levels


def start_state(measured, corner):
    """Band, codes, control levels and node presets every loop run starts from.

    Nothing here comes from a run of the loop itself: the codes are the
    calibration's (nominal while it does not exist), V_CTRL comes from the
    ring bench's tuning at the chosen band and V_T from the converter bench.
    """
    import blocks  # blocks imports spur, which imports this module
    if "_cal_codes" in measured:
        codes, reason = measured["_cal_codes"], "the calibration's codes"
    else:
        codes, reason = blocks.calibration_codes(corner, measured, N_DIV)
    if codes is None:
        band, vctrl, volts, freqs = pick_band(measured)
        levels, source = dict(CONTROLS), f"nominal codes and the ring bench's band ({reason})"
    else:
        band, vctrl, volts, freqs = pick_band(measured, codes["band"])
        levels, source = code_levels(codes), reason
    v_t, vt_source = balance_vt(measured)
    presets = {"vctrl": vctrl, "xcore.vt": v_t, "xcore.xlf.c1top": v_t,
               "xcore.xint.v1": corner.vdd / 2, "xcore.xint.v2": vctrl, "xcore.xint.zc": vctrl,
               "xcore.sum": corner.vdd / 2, "xcore.xint.inn2": corner.vdd / 2,
               **idle_phase_generators(corner.vdd), **lock_levels(measured, v_t),
               **damping_bias_levels(measured)}
    return {"band": band, "vctrl": vctrl, "volts": volts, "freqs": freqs, "v_t": v_t,
            "levels": levels, "presets": presets, "codes": codes,
            "source": f"{source}, V_T from the {vt_source}"}


def edge_trains(result, vdd):
    ref = measure.crossings(result["time"], result["v(ref)"], vdd / 2, "rise")
    div = measure.crossings(result["time"], result["v(div)"], vdd / 2, "rise")
    return ref, div


def covered(ref, start_s, stop_s):
    """Reference edges from start_s whose whole interval lies before stop_s."""
    return ref[(ref >= start_s) & (ref + T_REF_S / 2 <= stop_s)]


def step_cycle(warmup_s=WARMUP_S):
    """Index of the reference edge (0 first) after which the phase step comes:
    the first whose low phase's middle lies at or after warmup_s."""
    if not warmup_s >= 0:
        raise RuntimeError(f"bad warm-up {warmup_s!r}")
    return max(0, math.ceil((warmup_s - REF_DELAY_S) / T_REF_S - 0.75 - 1e-9))


def step_time(cycle):
    """The phase step's time: three quarters of a period after reference edge cycle."""
    return REF_DELAY_S + (cycle + 0.75) * T_REF_S


def settle_body(start, t0, first, levels=None, presets=None, step=None):
    """The settling run's deck body from t0; levels and presets default to the start's.

    DIV starts on the reference's edges; step (time_s, step_s) steps its phase
    step_s late at time_s.
    """
    volts, freqs, vctrl = start["volts"], start["freqs"], start["vctrl"]
    # three tuning points around the target, for the behavioural stand-in
    picks = np.interp([volts[0], vctrl, volts[-1]], volts, freqs)
    ph0 = 1.0 - (REF_DELAY_S * F_REF_HZ) % 1.0
    at, size = (1.0, 0.0) if step is None else step
    load = start["vctrl_load_f"]
    if not (np.isfinite(load) and load > 0):
        raise RuntimeError(f"bad V_CTRL load {load!r}")
    return "\n".join([
        f'.include "{ROOT / "bench" / "decks" / "behav_vcodiv.cir"}"',
        "* settle: transistor core, behavioural ring and divider fitted at this corner;",
        f"* V_CTRL loaded with the ring's own input, {load * 1e15:.1f} fF from a ring run at",
        "* this corner at the band and V_CTRL preset (ring_input_load)",
        "Vdd vdd 0 {vdd}",
        *reference_lines(REF_DELAY_S, t0),
        *control_lines(start["levels"] if levels is None else levels),
        # the VT pin's net keeps the name of the core's filter node, which the presets use
        "Xcore vdd 0 ref_in div vctrl ref lo hi osc xcore.vt EN FLLEN PLLEN GEAR PRE F0 F1 "
        "OSEN IG0 IG1 IG2 IG3 T0 T1 T2 T3 CF0 CF1 CF2 CF3 CF4 OS0 OS1 OS2 OS3 OS4 OS5 "
        "L0 L1 L2 L3 clvf_core",
        f"Xvco vdd 0 vctrl div behav_vcodiv ndiv={N_DIV} ph0={ph0:.6f} "
        f"tgate={0 if first else -1} cin={load:.6g} dph={size * F_REF_HZ:.6f} "
        f"tstep={at:.9e} ttau={STEP_TAU_S:.3e} t0={t0:.9e} "
        f"v0={volts[0]:.5f} f0={picks[0]:.6g} v1={vctrl:.5f} f1={picks[1]:.6g} "
        f"v2={volts[-1]:.5f} f2={picks[2]:.6g}",
        "Cdiv div 0 5f",
        ic_line(start["presets"] if presets is None else presets) if first else "",
    ])


def settle_run(corner, folder, start, cycles, step_after, probes=(), name="settle",
               step_s=SETTLE_STEP_S, segment_s=SEGMENT_S, more_cycles=None):
    """clvf_core on transistors around the behavioural oscillator and divider:
    cycles reference cycles, the phase step after reference edge step_after.
    more_cycles, when given, is called once those cycles are run and returns
    the run's whole length in cycles (the model's settling time and
    LAST_CYCLES past it): a longer one goes on to it."""
    def body_of(t0, first):
        return settle_body(start, t0, first, step=(step_time(step_after), STEP_S))

    def extend():
        return REF_DELAY_S + more_cycles() * T_REF_S

    tstop = REF_DELAY_S + cycles * T_REF_S
    nodes = dict.fromkeys((*STATE_NODES, *probes))
    vectors = ["v(ref)", "v(div)"] + [f"v({node})" for node in nodes]
    return spice.segmented_tran(corner, folder, name, body_of, step_s, tstop, segment_s,
                                vectors, options=SETTLE_OPTIONS, driven=DRIVEN,
                                extend=None if more_cycles is None else extend)


def ring_input_load(corner, folder, band, vctrl, amplitude_v=10e-3, f_mod_hz=0.5e9,
                    periods=8, settle_s=2e-9):
    """The ring's V_CTRL input capacitance at a band and control voltage (F).

    The ring runs at its bench's load with V_CTRL = vctrl + amplitude_v
    sin(2 pi f_mod t); the current into the pin, fitted over whole modulation
    periods after settle_s, is C dV/dt.
    """
    import ring_div
    levels = "\n".join(f"V{pin.lower()} {pin.lower()} 0 {level * corner.vdd:.4f}"
                       for pin, level in bits(int(band), 5, "B").items())
    body = "\n".join([
        "* ring_load: ring_vco's V_CTRL input at the settling run's band and preset",
        "Vdd vdd 0 {vdd}",
        f"Vctrl vctrl 0 SIN({vctrl:.5f} {amplitude_v:.4g} {f_mod_hz:.6g})",
        levels,
        "Xring vdd 0 vctrl b0 b1 b2 b3 b4 out ring_vco",
        f"Cload out 0 {ring_div.RING_LOAD_FF:.3f}f",
        f".ic v(xring.n1)=0 v(xring.n2)={corner.vdd:.4f}",
    ])
    tstop = settle_s + periods / f_mod_hz
    result = spice.tran(corner, folder, "ring_load", body, 2e-12, tstop,
                        ["v(vctrl)", "i(vctrl)"])
    return input_capacitance(result["time"], -result["i(vctrl)"], amplitude_v, f_mod_hz,
                             settle_s)


def input_capacitance(time, current, amplitude_v, f_mod_hz, start_s):
    """C of a pin driven with amplitude_v sin(omega t), from the current into it.

    The current's cosine part over whole periods from start_s is C omega
    amplitude_v; a load that is not a capacitance (C <= 0) raises.
    """
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or not np.all(np.isfinite(current)):
        raise RuntimeError("the pin's time and current are not equal finite sequences")
    omega = 2 * np.pi * f_mod_hz
    if not (amplitude_v > 0 and f_mod_hz > 0):
        raise RuntimeError("the drive's amplitude and frequency must be positive")
    periods = math.floor((time[-1] - start_s) * f_mod_hz + 1e-9)
    if start_s < time[0] or periods < 1:
        raise RuntimeError("the run holds no whole modulation period after its start")
    grid = np.linspace(start_s, start_s + periods / f_mod_hz, 200 * periods + 1)
    sampled = np.interp(grid, time, current)
    cosine = 2 * np.trapezoid(sampled * np.cos(omega * grid), grid) / (grid[-1] - grid[0])
    farads = cosine / (omega * amplitude_v)
    if not farads > 0:
        raise RuntimeError(f"the pin's load is no capacitance: {farads:.3g} F")
    return float(farads)


# The OTAs' own nodes. Solved with v1 and V_CTRL held by the presets, each OTA's
# output stage starts off its own balance; OTA1's class-AB gate then holds the
# error on its 200 ns coupling network, its offset moves by some 2 mV for
# hundreds of ns, and SUM's 280 pF turn that into 0.6 ns of phase. So they are
# solved with the integrators in reset, where each OTA closes on itself, as at
# the logic's start, and imposed with the presets.
OTA_PREFIXES = ("xcore.xint.x1.", "xcore.xint.x2.")
# the presets the reset replaces: the integrators' own nodes
INTEGRATOR_NODES = ("vctrl", "xcore.xint.v1", "xcore.xint.v2", "xcore.xint.zc", "xcore.sum",
                    "xcore.xint.inn2")


def node_table(log_path):
    """Every node voltage of a log's 'Initial Transient Solution' table."""
    values = {}
    for name in spice.node_names(log_path):
        values[name] = None
    inside = False
    for line in Path(log_path).read_text(errors="replace").splitlines():
        if line.startswith("Node") and "Voltage" in line:
            inside = True
            continue
        parts = line.split()
        if inside and len(parts) == 2 and parts[0] in values:
            try:
                values[parts[0]] = float(parts[1])
            except ValueError:
                raise spice.SimError(f"{log_path}: node {parts[0]} reads {parts[1]!r}") from None
    missing = [name for name, value in values.items() if value is None]
    if missing:
        raise spice.SimError(f"{log_path}: no value for {missing[0]}")
    return values


def ota_state(corner, folder, start):
    """The OTAs' own nodes at the operating point with the integrators in reset,
    and the names of every node that run lists."""
    levels = {**start["levels"], "FLLEN": 0}
    presets = {node: volts for node, volts in start["presets"].items()
               if node not in INTEGRATOR_NODES}
    body = settle_body(start, 0.0, True, levels=levels, presets=presets)
    folder = Path(folder)
    # at ff the held point solves only with a shunt on every node (spice.OP_RETRIES)
    solved, _ = spice.operating_point(corner, folder, "ota_reset", body, SETTLE_STEP_S,
                                      ["v(vctrl)"], SETTLE_OPTIONS)
    table = node_table(folder / f"{solved}.log")
    state = {node: volts for node, volts in table.items() if node.startswith(OTA_PREFIXES)}
    if len(state) < 2 * len(OTA_PREFIXES) or "xcore.xint.inn2" not in table:
        raise RuntimeError("the reset operating point lists no OTA nodes")
    # OTA2 closed on itself stands at its own balance, VCM and its offset: v1's lock level
    balance = table["xcore.xint.inn2"]
    nodes = set(spice.node_names(folder / f"{solved}.log"))
    return {**state, "xcore.xint.v1": balance, "xcore.xint.inn2": balance}, nodes


def lock_error(result, vdd):
    """Per-cycle divider edge errors, V_T before each reference edge, and the
    worst error of the last LAST_CYCLES.

    Every reference edge whose interval the run covers must hold exactly one
    divider edge (measure.edge_errors), or the run fails. V_T is read half a
    period before each reference edge (the run's start for the first), where
    the pump is idle, as the loop model reads it.
    """
    ref, div = edge_trains(result, vdd)
    ref = covered(ref, 0.0, result["time"][-1])
    errors = measure.edge_errors(ref, div)
    if errors.size < LAST_CYCLES + 5:
        raise RuntimeError("settling run too short for the last 20 reference cycles")
    v_t = np.interp(np.maximum(ref - T_REF_S / 2, 0.0), result["time"], result["v(xcore.vt)"])
    return errors, v_t, float(np.max(np.abs(errors[-LAST_CYCLES:])))


def stand_in_gains(start):
    """The behavioural oscillator's gains above and below V_CTRL's preset (Hz/V),
    from the same three tuning points settle_run gives it."""
    volts, freqs, vctrl = start["volts"], start["freqs"], start["vctrl"]
    low, lock, high = np.interp([volts[0], vctrl, volts[-1]], volts, freqs)
    if not (volts[0] < vctrl < volts[-1]):
        raise RuntimeError("V_CTRL's preset lies at an end of the band's tuning")
    return (high - lock) / (volts[-1] - vctrl), (lock - low) / (vctrl - volts[0])


def model_run(params, start, step_after, cycles):
    """The model from the settling run's release and presets, its divider stepped
    STEP_S late after reference edge step_after (0 first), its ring the run's
    behavioural oscillator: per-cycle edge error and V_T over cycles."""
    from model import timedomain
    above, below = stand_in_gains(start)
    params = params.with_changes(k_o_hz_per_v=above, k_o_below_hz_per_v=below,
                                 v_ctrl0_v=start["vctrl"])
    return timedomain.settle(params, 0.0, cycles, v_t_start_v=float(start["v_t"]),
                             step=(step_after + 1, STEP_S))


def run_length(params, start, step_after, floor, look=MODEL_LOOK_CYCLES):
    """The settling run's length in cycles: the model's settling time after the
    step at this corner, LAST_CYCLES past it and LENGTH_MARGIN_CYCLES more, and
    no fewer than floor. The model is run look cycles past the step."""
    from model import timedomain
    predicted = model_run(params, start, step_after, step_after + 1 + look)
    settling = timedomain.settling_cycles(predicted["error_s"], step_after + 1, SETTLED_BAND_S)
    return max(int(floor), step_after + 1 + settling + LAST_CYCLES + LENGTH_MARGIN_CYCLES)


def model_agreement(params, errors_s, v_t_v, start=None, step_after=None):
    """Model against the settling run on edge error and V_T, in %, from the run's start.

    With start given, the model's ring is the run's behavioural oscillator:
    its two gains about V_CTRL's preset, and its V_T starts at the run's
    preset. With step_after given, the model runs from the same release, at
    zero error, and its divider steps STEP_S late after the same reference
    edge (0 first); the edge part is then over the step. Without it the model
    starts with the run's first error.
    """
    from model import compare, timedomain
    if step_after is not None:
        if start is None:
            raise ValueError("the model's run from the release needs the run's presets")
        predicted = model_run(params, start, step_after, errors_s.size)
        step = STEP_S
    else:
        v_t_start = float(v_t_v[0])
        if start is not None:
            above, below = stand_in_gains(start)
            params = params.with_changes(k_o_hz_per_v=above, k_o_below_hz_per_v=below,
                                         v_ctrl0_v=start["vctrl"])
            v_t_start = float(start["v_t"])
        predicted = timedomain.settle(params, float(errors_s[0]), errors_s.size,
                                      v_t_start_v=v_t_start)
        step = None
    edge, tune = compare.model_error_parts_pct(predicted["error_s"], errors_s,
                                               predicted["v_t_v"], v_t_v, step)
    return max(edge, tune), edge, tune, predicted["error_s"], predicted["v_t_v"]


def model_settling(predicted_s, step_after, cycles):
    """Cycles the model takes to settle within SETTLED_BAND_S after the step, and
    how many cycles the run goes on past them; fewer than LAST_CYCLES raises."""
    from model import timedomain
    settling = timedomain.settling_cycles(predicted_s, step_after + 1, SETTLED_BAND_S)
    past = cycles - (step_after + 1) - settling
    return {"settle_model_settling_cycles": settling, "settle_cycles_past_model": past}


def pump_offset_s(gap_v, i_cp_a, r_ohm):
    """The divider offset the pump's proportional path holds for V_T gap_v off
    the loop's balance: T dV / (I_cp R) (DR-35)."""
    if not (i_cp_a > 0 and r_ohm > 0 and math.isfinite(gap_v)):
        raise RuntimeError(f"bad pump current {i_cp_a!r} A, filter R {r_ohm!r} Ohm "
                           f"or gap {gap_v!r} V")
    return T_REF_S * gap_v / (i_cp_a * r_ohm)


def pump_figures(measured):
    """The pump's mean current (A) and the outer filter's R (Ohm), from the model's
    pfd_pump and lf_outer runs."""
    missing = [key for key in ("cp_up_ua", "cp_dn_ua", "lf_r_kohm") if key not in measured]
    if missing:
        raise RuntimeError("the pump offset needs the block runs' " + ", ".join(missing))
    i_cp = 0.5 * (float(measured["cp_up_ua"]) + float(measured["cp_dn_ua"])) * 1e-6
    return i_cp, float(measured["lf_r_kohm"]) * 1e3


# The loop's own balance (DR-35). The warm-up's mean V_T is not it: V_T stands
# above C1 by the pump's proportional answer to the phase error the release
# leaves (+20 to +29 ps at tt), which the inner loop keeps, since the phase's only
# restoring force is the converter's charge slope k, of the wrong sign at lock
# (doc/failures/loop-warmup-memories.md). The balance is read as the balance
# deck reads it: the converter's net charge per cycle into SUM, taken back to
# zero divider error through k and to zero charge through C_T's slope.

def signed_slope_at_zero(shifts_s, charges_c):
    """Signed slope of the net charge per cycle against the divider's shift at
    zero shift (C/s): the chord between the nearest shifts either side of zero."""
    try:        # the same checks as a waveform's: equal finite sequences, rising shifts
        shifts, charges = measure._check(shifts_s, charges_c)
    except measure.MeasureError as error:
        raise RuntimeError(f"the staircase's shifts and charges: {error}") from error
    below, above = np.nonzero(shifts < 0)[0], np.nonzero(shifts > 0)[0]
    if below.size == 0 or above.size == 0:
        raise RuntimeError("the staircase has no shift on one side of zero")
    low, high = below[-1], above[0]
    return float((charges[high] - charges[low]) / (shifts[high] - shifts[low]))


def cycle_charges(time, sum_v, v1_v, v_t_v, ref_s, c_i1, c_s, phase_s=None):
    """Net charge into SUM and V_T's mean over each whole cycle of a run.

    Cycle n runs from phase_s after reference edge n to phase_s after edge n+1
    (the balance deck's sample phase by default) and holds divider edge n+1.
    Its net charge into SUM is the step of C_I1 (SUM - v1) + C_S SUM; its V_T
    is V_T's mean over the cycle. Returns (the divider edge each whole cycle
    holds, q in C, V_T's mean in V)."""
    phase_s = inner.SHIFT_SAMPLE_PHASE_S if phase_s is None else phase_s
    arrays = [np.asarray(a, dtype=float) for a in (time, sum_v, v1_v, v_t_v)]
    if arrays[0].ndim != 1 or any(a.shape != arrays[0].shape for a in arrays) \
            or arrays[0].size < 2 or not all(np.all(np.isfinite(a)) for a in arrays):
        raise RuntimeError("the run's time, SUM, v1 and V_T are not equal finite sequences")
    time, sum_v, v1_v, v_t_v = arrays
    if np.any(np.diff(time) <= 0):
        raise RuntimeError("the run's time does not rise")
    ref = np.asarray(ref_s, dtype=float)
    if ref.ndim != 1 or ref.size < 2 or not np.all(np.isfinite(ref)):
        raise RuntimeError("fewer than two finite reference edges")
    if not (c_i1 > 0 and c_s > 0):
        raise RuntimeError(f"bad C_I1 {c_i1!r} or C_S {c_s!r}")
    starts = ref + phase_s
    whole = np.nonzero((starts[:-1] >= time[0]) & (starts[1:] <= time[-1]))[0]
    charge = c_i1 * (sum_v - v1_v) + c_s * sum_v
    q = np.interp(starts[whole + 1], time, charge) - np.interp(starts[whole], time, charge)
    v_mean = np.array([measure.average(time, v_t_v, starts[n], starts[n + 1]) for n in whole])
    return whole + 1, q, v_mean


def loop_balance(time, sum_v, v1_v, v_t_v, ref_s, errors_s, c_i1, c_s, slope_c_per_v,
                 k_c_per_s, cycles, phase_s=None):
    """The V_T at which the run's own converter would give zero net charge per
    cycle at zero divider error, over its last `cycles` whole cycles
    (cycle_charges): the mean of V_T - (q - k e) / s over them, e the error of
    the divider edge each holds, and the per-cycle values.
    """
    ref, errors = np.asarray(ref_s, dtype=float), np.asarray(errors_s, dtype=float)
    if ref.shape != errors.shape or not (np.all(np.isfinite(ref)) and np.all(np.isfinite(errors))):
        raise RuntimeError("one finite divider error per reference edge is needed")
    if not (slope_c_per_v > 0 and math.isfinite(k_c_per_s)):
        raise RuntimeError(f"bad V_T slope {slope_c_per_v!r} or charge slope {k_c_per_s!r}")
    held, q, v_mean = cycle_charges(time, sum_v, v1_v, v_t_v, ref, c_i1, c_s, phase_s)
    if cycles < 1 or held.size < cycles:
        raise RuntimeError(f"the run holds {held.size} whole cycles, not {cycles}")
    held, q, v_mean = held[-cycles:], q[-cycles:], v_mean[-cycles:]
    values = v_mean - (q - k_c_per_s * errors[held]) / slope_c_per_v
    return float(np.mean(values)), values


def balance_gap_figures(result, ref, errors, corner, measured, balance_v, i_cp_a, r_ohm):
    """The settling run's own balance over its last LAST_CYCLES cycles less the
    converter bench's, the divider offset that gap holds through the pump's
    proportional path, and the spread of the per-cycle values.

    The charge read on SUM holds the damping pump's as well as the
    converter's, so it is taken to zero divider error through both slopes:
    the staircase's signed chord and the damping pump's mean current (its
    block run's dp_up_ua and dp_dn_ua), which the settling run has on."""
    missing = [key for key in ("conv_vt_slope_fc_per_mv", "_shift_dt_s", "_shift_charge_c",
                               "dp_up_ua", "dp_dn_ua") if key not in measured]
    if missing:
        raise RuntimeError("the loop's balance needs the shift and damping pump runs' "
                           + ", ".join(missing))
    for vector in ("v(xcore.sum)", "v(xcore.xint.v1)", "v(xcore.vt)"):
        if vector not in result:
            raise RuntimeError(f"the settling run did not record {vector}")
    k = signed_slope_at_zero(measured["_shift_dt_s"], measured["_shift_charge_c"])
    damping = 0.5 * (float(measured["dp_up_ua"]) + float(measured["dp_dn_ua"])) * 1e-6
    if not (np.isfinite(damping) and damping >= 0):
        raise RuntimeError(f"the damping pump's current {damping!r} A is not a current")
    slope = float(measured["conv_vt_slope_fc_per_mv"]) * 1e-15 / 1e-3
    own, values = loop_balance(result["time"], result["v(xcore.sum)"], result["v(xcore.xint.v1)"],
                               result["v(xcore.vt)"], ref, errors,
                               inner.C_I1_CORE * corner.cap_scale,
                               inner.C_S_CORE * corner.cap_scale, slope, k + damping, LAST_CYCLES)
    gap = own - balance_v
    return {"settle_balance_gap_mv": gap * 1e3,
            "settle_balance_offset_ps": pump_offset_s(gap, i_cp_a, r_ohm) * 1e12,
            "settle_balance_spread_mv": float(np.std(values)) * 1e3,
            "settle_charge_slope_fc_per_ns": k * 1e15 * 1e-9,
            "settle_net_slope_fc_per_ns": (k + damping) * 1e15 * 1e-9}


def warmup_mean(result, node, stop_s):
    """Time average of a node's voltage from the run's start to stop_s."""
    time, value = result["time"], result[f"v({node})"]
    if not 0 < stop_s <= time[-1]:
        raise RuntimeError(f"the warm-up's end {stop_s!r} s lies outside the run")
    inside = time <= stop_s
    t = np.append(time[inside], stop_s)
    v = np.append(value[inside], np.interp(stop_s, time, value))
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def at_gain_code(figures, codes):
    """The model's figures with tau_2 at the calibration's igain code.

    The loop_int bench fits tau_2 at code 8; the gain code scales the loop's
    gain, tau_2 inversely, by its measured gain against code 8.
    """
    if codes is None or int(codes["igain"]) == 8:
        return figures
    gains = np.asarray(figures["_li_igain_gains"], dtype=float)
    if gains.shape != (16,) or not np.all(gains > 0):
        raise RuntimeError("loop_int's gains by code are garbled")
    scale = gains[int(codes["igain"])] / gains[8]
    return {**figures, "li_tau2_ns": figures["li_tau2_ns"] / scale}


def top_lines(band, levels):
    pins = {**levels, **bits(band, 5, "B"), **bits(N_DIV, 5, "N")}
    return [
        *control_lines(pins),
        # the VT pin's net keeps the name of the core's filter node, which the presets use
        "Xtop vdd 0 ref_in clk_out div ref lo hi osc xtop.xcore.vt B0 B1 B2 B3 B4 N0 N1 N2 N3 N4 "
        "IG0 IG1 IG2 IG3 T0 T1 T2 T3 CF0 CF1 CF2 CF3 CF4 OS0 OS1 OS2 OS3 OS4 OS5 "
        "EN FLLEN PLLEN GEAR PRE F0 F1 OSEN L0 L1 L2 L3 clvf_top",
        "Cload clk_out 0 30f",
    ]


def top_state(state):
    """Settling-run node names mapped into clvf_top."""
    mapped = {}
    for node, volts in state.items():
        mapped["xtop.vctrl" if node == "vctrl" else "xtop." + node] = volts
    return mapped


def pulse_widths(time, value, level, windows):
    """Time value spends above level inside each window (start, stop), its
    crossings linearly interpolated between the run's points.

    Summed over whole time steps the width moved in steps of the run's step
    (2.31 ps at ff), so an UP and a DN pulse 2.75 ps apart read equal and a
    correction of the right sign read as none (the loop bench at ff, commit
    745ed0c). A window is cut to the run; one wholly outside it raises.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    # the high intervals: one open at the start if the run starts high, one
    # left open at the end if it ends high
    starts = np.concatenate(([time[0]] if value[0] > level else [], rises))
    stops = np.concatenate((falls, [time[-1]] if value[-1] > level else []))
    if starts.size != stops.size or np.any(stops < starts):
        raise RuntimeError("the pulse train's rising and falling crossings do not pair")
    widths = []
    for start, stop in windows:
        # a window is cut to the run, as the last one of the cycles run is
        start, stop = max(start, time[0]), min(stop, time[-1])
        if not start < stop:
            raise RuntimeError(f"the window {start:.4g} s to {stop:.4g} s lies outside the run")
        overlap = np.minimum(stops, stop) - np.maximum(starts, start)
        widths.append(float(np.sum(np.clip(overlap, 0.0, None))))
    return np.array(widths)


def divider_start():
    """Every net of the divider held low for the operating point.

    The TSPC cells' feedback loops have no dc solution that ngspice finds from
    its own guess, so the first point is solved with the cells' nets held;
    released, it counts from that state like any other start-up state. The
    output stage is left to follow the held cells, so DIV starts at the level
    they give and sends no false edge to the converter.
    """
    nets = re.findall(r"^Cw_(\S+)\s", (ROOT / "spice" / "divider.sp").read_text(), re.M)
    cells = [net for net in nets if net not in DIVIDER_OUTPUT_NETS]
    if not cells:
        raise RuntimeError("spice/divider.sp lists no wire loads to find its nets by")
    return {f"xtop.xdiv.{net}": 0.0 for net in cells}


def hold_line(release_s, t0):
    """DIV pulled to ground through HOLD_OHM until release_s, then let go.

    The divider starts from a held state that is no count of the ring, so its
    first edges are not real ones; the converter and the PFD see DIV from
    its first real edge on. A conductance, not a switch, so no breakpoint.
    """
    if release_s is None:
        return ""
    return (f"Bhold div 0 I = 'v(div) * {0.5 / HOLD_OHM:.6g} * "
            f"(1 - tanh((time + {t0:.9e} - {release_s:.9e}) / {HOLD_EDGE_S:.3e}))'")


CYCLES_VECTORS = ["v(ref)", "v(div)", "v(xtop.xdiv.oc)", "v(xtop.ring)", "v(xtop.xcore.up)",
                  "v(xtop.xcore.dn)", "v(xtop.vctrl)", "v(xtop.xcore.vt)", "i(vdd)"]


def cycles_deck(corner, folder, name, start, ref_delay_s, release_s, tstop):
    def body_of(t0, first):
        return "\n".join([
            "* cycles: clvf_top wholly on transistors, started near lock",
            "Vdd vdd 0 {vdd}",
            *reference_lines(ref_delay_s, t0),
            *top_lines(start["band"], start["levels"]),
            hold_line(release_s, t0),
            ic_line({**top_state(start["presets"]), **divider_start(), "xtop.xring.n1": 0.0,
                     "xtop.xring.n2": corner.vdd})
            if first else "",
        ])

    return spice.segmented_tran(corner, folder, name, body_of, CYCLES_STEP_S, tstop,
                                SEGMENT_S, CYCLES_VECTORS, options=SETTLE_OPTIONS,
                                driven=("vdd", "ctl_hi", "refsrc"))


def divider_edges(result, vdd):
    """The divider's own rising edges (before the hold), the ring's and DIV's."""
    time, half = result["time"], vdd / 2
    own = measure.crossings(time, result["v(xtop.xdiv.oc)"], half, "rise")
    ring = measure.crossings(time, result["v(xtop.ring)"], half, "rise")
    div = measure.crossings(time, result["v(div)"], half, "rise")
    return own, ring, div


def first_real_edge(own, ring, n_div=N_DIV):
    """Index of the divider's first edge that ends a whole count of n_div ring edges.

    Edges before it follow the held start state and are not real ones.
    """
    if own.size < 2:
        raise RuntimeError("fewer than two divider edges: no whole count to find")
    counts = measure.count_between(ring, own)
    whole = np.nonzero(counts == n_div)[0]
    if whole.size == 0:
        raise RuntimeError(f"no divider interval holds {n_div} ring edges: "
                           f"counts {list(map(int, counts))}")
    return int(whole[0]) + 1


def release_time(result, vdd, n_div=N_DIV):
    """First real divider edge, and the release of DIV's hold halfway through the
    low phase before it."""
    own, ring, _ = divider_edges(result, vdd)
    k = first_real_edge(own, ring, n_div)
    falls = measure.crossings(result["time"], result["v(xtop.xdiv.oc)"], vdd / 2, "fall")
    low = falls[(falls > own[k - 1]) & (falls < own[k])]
    if low.size == 0:
        raise RuntimeError("the divider output does not fall before its first real edge")
    return float(own[k]), float((low[-1] + own[k]) / 2)


def aligned_start(corner, folder, start, lead_s):
    """Reference delay and DIV release that put REF lead_s ahead of the first real
    divider edge, with nothing on DIV before it.

    One probe with DIV held and REF low throughout is the run itself up to a
    quarter period before REF's first edge, so the first real divider edge it
    finds is where the run will have it; start_check checks that REF leads DIV.
    """
    probe = cycles_deck(corner, folder / "probe", "probe", start, 2 * PROBE_S, PROBE_S, PROBE_S)
    first_edge, release = release_time(probe, corner.vdd)
    if first_edge - lead_s - T_REF_S / 4 < 0:
        raise RuntimeError("the divider's first real edge comes too early to place REF ahead")
    return first_edge - lead_s, release


def start_check(result, vdd, ref_delay_s, release_s, n_div=N_DIV):
    """The first edges of a transistor run: DIV's first edge must be the divider's
    first real edge, and no DIV edge may come before it.

    Returns the first reference and DIV edge times, the ring edges counted into
    the first real edge, and the false DIV edges (one more when no DIV edge
    follows the first real one).
    """
    own, ring, div = divider_edges(result, vdd)
    ref = measure.crossings(result["time"], result["v(ref)"], vdd / 2, "rise")
    k = first_real_edge(own, ring, n_div)
    if div.size == 0 or ref.size == 0:
        raise RuntimeError("no DIV or reference edge in the run")
    # DIV follows the divider's own output through two inverters, within 0.1 ns
    false_edges = int(np.sum(div < own[k]))
    missing = int(not np.any((div >= own[k]) & (div <= own[k] + 0.1e-9)))
    count = int(measure.count_between(ring, own[k - 1:k + 1])[0])
    lead = div[0] - ref[0]
    return {"start_first_ref_ns": ref[0] * 1e9, "start_first_div_ns": div[0] * 1e9,
            "start_first_own_ns": own[k] * 1e9, "start_release_ns": release_s * 1e9,
            "start_ref_delay_ns": ref_delay_s * 1e9, "start_first_count": count,
            "start_lead_ps": lead * 1e12,
            "start_false_edges": false_edges + missing}


def cycles_run(corner, folder, start):
    """Ten reference cycles on transistors, REF just ahead of the first real DIV edge."""
    delay, release = aligned_start(corner, folder, start, CYCLES_PHASE_S)
    tstop = delay + (CHECK_CYCLES + 0.5) * T_REF_S
    result = cycles_deck(corner, folder / "cycles", "cycles", start, delay, release, tstop)
    first = start_check(result, corner.vdd, delay, release)
    if abs(first["start_lead_ps"] * 1e-12 - CYCLES_PHASE_S) > ALIGN_TOLERANCE_S:
        raise RuntimeError(f"REF leads the first DIV edge by {first['start_lead_ps']:.1f} ps, "
                           f"not {CYCLES_PHASE_S * 1e12:.0f} ps: the probe did not hold")
    checked = check_cycles(result, corner, delay - T_REF_S / 2)
    checked["cycle_faults"] += first["start_false_edges"]
    return {**first, **checked}


def full_run(corner, folder, start):
    """The whole loop on transistors from a phase step of START_ERROR_S."""
    delay, release = aligned_start(corner, folder, start, START_ERROR_S)
    tstop = delay + FULL_CYCLES * T_REF_S
    result = cycles_deck(corner, folder / "full", "full", start, delay, release, tstop)
    first = start_check(result, corner.vdd, delay, release)
    if first["start_false_edges"]:
        raise RuntimeError("the whole-loop run starts with a false divider edge")
    ref, div = edge_trains(result, corner.vdd)
    ref = covered(ref, delay - T_REF_S / 2, result["time"][-1])
    errors = measure.edge_errors(ref, div)
    if errors.size < LAST_CYCLES + 5:
        raise RuntimeError("whole-loop run too short for the last 20 reference cycles")
    return result, errors, ref


def check_cycles(result, corner, start_s):
    """Cycle faults over CHECK_CYCLES reference cycles after the first edge pair.

    A cycle is faulty when its reference interval holds other than one divider
    edge (a slip), when the ring made other than N rising edges between the
    two divider edges that bound it, or when the pump's net correction (UP high
    time less DN high time around the reference edge) has the other sign than
    the divider's edge error, beyond 2 ps of error.
    """
    half = corner.vdd / 2
    time = result["time"]
    ref, div = edge_trains(result, corner.vdd)
    ring = measure.crossings(time, result["v(xtop.ring)"], half, "rise")
    ref = ref[ref > start_s][:CHECK_CYCLES + 1]
    if ref.size < CHECK_CYCLES + 1:
        raise RuntimeError("fewer than eleven reference edges in the cycles run")
    starts, stops = measure.reference_windows(ref)
    first = np.searchsorted(div, starts, side="left")
    single = (np.searchsorted(div, stops, side="left") - first) == 1
    if not single[0]:
        raise RuntimeError("the first reference interval of the cycles run holds no single "
                           "divider edge")
    div_at = np.where(single, div[np.minimum(first, div.size - 1)], np.nan)
    errors = div_at - ref
    slipped = ~single[1:]
    bounded = single[1:] & single[:-1]
    counts = np.full(CHECK_CYCLES, -1)
    counts[bounded] = [int(measure.count_between(ring, [a, b])[0])
                       for a, b in zip(div_at[:-1][bounded], div_at[1:][bounded])]
    windows = [(t - T_REF_S / 2, t + T_REF_S / 2) for t in ref[1:]]
    up = pulse_widths(time, result["v(xtop.xcore.up)"], half, windows)
    dn = pulse_widths(time, result["v(xtop.xcore.dn)"], half, windows)
    net = up - dn
    checked = errors[1:]
    wrong_count = bounded & (counts != N_DIV)
    wrong_sign = single[1:] & (np.abs(np.nan_to_num(checked)) > 2e-12) & (
        np.sign(net) != np.sign(np.nan_to_num(checked)))
    faults = int(np.sum(slipped | wrong_count | wrong_sign))
    good = checked[single[1:]]
    if good.size == 0:
        raise RuntimeError("no cycle of the cycles run holds a single divider edge")
    # whole reference periods; the run's points crowd at the edges
    power_w = -measure.average(time, result["i(vdd)"], ref[1], ref[-1]) * corner.vdd
    table = [(float(e), int(c), float(n)) for e, c, n in zip(checked, counts, net)]
    return {
        "cycle_faults": faults,
        "cycles_slip_faults": int(np.sum(slipped)),
        "cycles_count_faults": int(np.sum(wrong_count)),
        "cycles_sign_faults": int(np.sum(wrong_sign)),
        "cycles_error_mean_ps": float(np.mean(good)) * 1e12,
        "cycles_error_max_ps": float(np.max(np.abs(good))) * 1e12,
        "cycles_up_duty_pct": float(np.mean(up)) / T_REF_S * 100,
        "cycles_dn_duty_pct": float(np.mean(dn)) / T_REF_S * 100,
        "power_mw": power_w * 1e3,
        "_table": table,
    }


def write_errors(path, errors_s, v_t_v, predicted_s, predicted_vt_v):
    """Per-cycle divider edge errors and V_T of the settling run and the model."""
    arrays = [np.asarray(a, dtype=float) for a in (errors_s, v_t_v, predicted_s, predicted_vt_v)]
    if len({a.size for a in arrays}) != 1 or arrays[0].size == 0:
        raise RuntimeError("the settling run's and the model's sequences differ in length")
    lines = ["cycle,transistor_ps,model_ps,transistor_vt_mv,model_vt_mv"]
    lines += [f"{k},{e * 1e12:.3f},{m * 1e12:.3f},{v * 1e3:.4f},{w * 1e3:.4f}"
              for k, (e, v, m, w) in enumerate(zip(*arrays))]
    path.write_text("\n".join(lines) + "\n")


def settle_figures(errors, v_t, worst, start, balance_v, step_after, warm_vt_v, i_cp_a,
                   r_ohm):
    """The settling run's printed figures: its lock error, the error it held over
    the warm-up and just after the step, V_T's drift over the run, the gap from
    the balance to the run's mean V_T over the warm-up and the divider offset
    that gap holds through the pump's proportional path. That gap is mostly the
    pump's proportional answer to the phase error the release leaves, not a
    balance error: balance_gap_figures reads the loop's own balance."""
    if not 0 <= step_after < errors.size - 1:
        raise RuntimeError(f"the step after cycle {step_after} lies outside the run")
    gap = warm_vt_v - balance_v
    return {
        "lock_error_ps": worst * 1e12,
        "settle_cycles": errors.size,
        "settle_step_after_cycle": step_after,
        "settle_warmup_error_max_ps": float(np.max(np.abs(errors[:step_after + 1]))) * 1e12,
        "settle_warmup_error_end_ps": errors[step_after] * 1e12,
        "step_error_ps": errors[step_after + 1] * 1e12,
        "settle_band": start["band"],
        "settle_vctrl_preset_mv": start["vctrl"] * 1e3,
        "settle_vctrl_load_ff": start["vctrl_load_f"] * 1e15,
        "settle_vt_preset_mv": start["v_t"] * 1e3,
        "settle_vt_final_mv": v_t[-1] * 1e3,
        "settle_vt_drift_mv": (v_t[-1] - v_t[0]) * 1e3,
        "settle_vt_gap_mv": gap * 1e3,
        "settle_vt_end_gap_mv": (v_t[-1] - balance_v) * 1e3,
        "settle_pump_offset_ps": pump_offset_s(gap, i_cp_a, r_ohm) * 1e12,
    }


def write_probes(path, result, ref, nodes):
    """Each probed node once a reference cycle, half a period before each edge."""
    at = np.maximum(np.asarray(ref) - T_REF_S / 2, 0.0)
    columns = [np.interp(at, result["time"], result[f"v({node})"]) for node in nodes]
    lines = ["cycle,time_ns," + ",".join(f"{node}_mv" for node in nodes)]
    lines += [f"{k},{t * 1e9:.4f}," + ",".join(f"{c[k] * 1e3:.4f}" for c in columns)
              for k, t in enumerate(at)]
    Path(path).write_text("\n".join(lines) + "\n")


def slip_figures(result, vdd):
    """How many reference intervals of a run hold other than one divider edge, and
    where V_CTRL and V_T end."""
    ref, div = edge_trains(result, vdd)
    starts, stops = measure.reference_windows(covered(ref, 0.0, result["time"][-1]))
    counts = np.searchsorted(div, stops) - np.searchsorted(div, starts)
    return {"settle_bad_intervals": int(np.sum(counts != 1)),
            "settle_first_bad_interval": int(np.argmax(counts != 1)),
            "settle_vctrl_final_mv": float(result["v(vctrl)"][-1]) * 1e3,
            "settle_vt_final_mv": float(result["v(xcore.vt)"][-1]) * 1e3}


def timed(label, function, *args, **options):
    begin = time.monotonic()
    result = function(*args, **options)
    print(f"time: {label} {time.monotonic() - begin:.0f} s", file=sys.stderr, flush=True)
    return result


def keep_figures(path, figures):
    """The block runs' figures in the run folder, for a refit of the model
    outside the bench (a convenience: no row reads the file)."""
    import pickle
    try:
        with open(path, "wb") as handle:
            pickle.dump(figures, handle)
    except (pickle.PicklingError, TypeError, AttributeError) as error:
        print(f"note: the block runs' figures were not kept: {error}", file=sys.stderr)


def run(corner, folder, measured, emit, fit, full=False, rest=None):
    """Settling run and transistor cycles side by side, then the comparison.

    measured holds the block runs the presets come from; rest(), run beside
    the loop's runs, returns every figure the model needs (measured when it is
    None); fit(figures) gives the model's parameters, after the loop's own
    figures are printed.
    """
    if "_dp_nodes_v" not in measured:
        raise RuntimeError("the loop's presets need the damping pump's run (_dp_nodes_v)")
    start = start_state(measured, corner)
    start["vctrl_load_f"] = timed("ring_load", ring_input_load, corner, folder / "ring_load",
                                  start["band"], start["vctrl"])
    reset, found = timed("ota_reset", ota_state, corner, folder / "settle", start)
    start["presets"].update(reset)
    probes = [node for node in PROBE_NODES if node in found]
    emit({"start_band": start["band"], "start_vctrl_mv": start["vctrl"] * 1e3,
          "start_vt_mv": start["v_t"] * 1e3, "start_vctrl_load_ff": start["vctrl_load_f"] * 1e15},
         f"start: presets of every loop run, from {start['source']}; V_CTRL's load from a "
         "ring run at the band and V_CTRL preset")
    if full:
        with ThreadPoolExecutor(max_workers=1) as pool:
            full_job = pool.submit(timed, "full", full_run, corner, folder / "full", start)
            measured = rest() if rest else measured
            result, errors, ref = full_job.result()
        v_t = np.interp(np.maximum(ref - T_REF_S / 2, 0.0), result["time"],
                        result["v(xtop.xcore.vt)"])
        figures = {"full_lock_error_ps": float(np.max(np.abs(errors[-LAST_CYCLES:]))) * 1e12,
                   "full_start_error_ps": errors[0] * 1e12,
                   "full_vt_drift_mv": (v_t[-1] - v_t[0]) * 1e3}
        emit(figures, f"full: clvf_top wholly on transistors from a phase step, N = {N_DIV}, "
                      f"{FULL_CYCLES} cycles")
        agreement = model_agreement(fit(at_gain_code(measured, start["codes"])), errors, v_t)[0]
        emit({"full_model_error_pct": agreement}, "full against the model")
        return {**figures, "full_model_error_pct": agreement}

    step_after = step_cycle()
    length = step_after + 1 + AFTER_STEP_CYCLES
    # the model's length for the run, once its block runs are in (rest)
    planned = {"cycles": None}
    ready = threading.Event()

    def more_cycles():
        ready.wait()
        if planned["cycles"] is None:
            raise RuntimeError("the model gave the settling run no length")
        return planned["cycles"]

    with ThreadPoolExecutor(max_workers=2) as pool:
        settle_job = pool.submit(timed, "settle", settle_run, corner, folder / "settle", start,
                                 length, step_after, probes, more_cycles=more_cycles)
        cycles_job = pool.submit(timed, "cycles", cycles_run, corner, folder / "cycles", start)
        try:
            measured = rest() if rest else measured
            keep_figures(folder / "figures.pkl", measured)
            planned["cycles"] = run_length(fit(at_gain_code(measured, start["codes"])), start,
                                           step_after, length)
        finally:
            ready.set()
        result = settle_job.result()
        try:
            errors, v_t, worst = lock_error(result, corner.vdd)
        except measure.MeasureError:
            # the run fails; what it did is printed first
            emit(slip_figures(result, corner.vdd), "settle: cycle slips, the run has no lock "
                                                   "figure")
            raise
        ref = covered(edge_trains(result, corner.vdd)[0], 0.0, result["time"][-1])
        write_probes(folder / "settle_nodes.csv", result, ref, ["vctrl", "xcore.vt", *probes])
        settle = settle_figures(errors, v_t, worst, start, balance_vt(measured)[0], step_after,
                                warmup_mean(result, "xcore.vt", step_time(step_after)),
                                *pump_figures(measured))
        emit(settle, "settle: clvf_core on transistors around a behavioural oscillator and "
                     f"divider fitted to the ring bench at this corner, N = {N_DIV}, the "
                     f"integrators released at the start, {WARMUP_S * 1e9:.0f} ns at zero "
                     f"phase error, the divider's phase stepped {STEP_S * 1e9:.2f} ns late "
                     f"after reference edge {step_after}, {errors.size} cycles")
        balance = balance_gap_figures(result, ref, errors, corner, measured,
                                      balance_vt(measured)[0], *pump_figures(measured))
        emit(balance, f"settle: the loop's own balance over its last {LAST_CYCLES} cycles (the "
                      "converter's net charge per cycle into SUM, taken to zero divider error "
                      "through the staircase's signed slope at zero shift and to zero charge "
                      "through C_T's slope) less the converter bench's, and the divider offset "
                      "that gap holds through the pump's proportional path")
        settle.update(balance)
        cycles = cycles_job.result()
    emit(cycles, "cycles: clvf_top wholly on transistors, started from the presets with DIV "
                 "held until the divider's first real edge and the reference leading it by "
                 f"about {CYCLES_PHASE_S * 1e12:.0f} ps, {CHECK_CYCLES} reference cycles")
    # the per-cycle record is written before the model, which may fail
    write_errors(folder / "settle_errors.csv", errors, v_t, np.full(errors.size, np.nan),
                 np.full(errors.size, np.nan))
    agreement, edge, tune, predicted, predicted_vt = model_agreement(
        fit(at_gain_code(measured, start["codes"])), errors, v_t, start, step_after)
    write_errors(folder / "settle_errors.csv", errors, v_t, predicted, predicted_vt)
    emit({"model_error_pct": agreement, "model_edge_error_pct": edge,
          "model_vt_error_pct": tune},
         "settle against the model run from the same release, presets, warm-up and step: the "
         "larger of the largest edge-error difference over the step and the largest V_T "
         "difference over V_T's excursion")
    settling = model_settling(predicted, step_after, errors.size)
    emit(settling, f"settle: cycles the model takes to settle within "
                   f"{SETTLED_BAND_S * 1e12:.0f} ps after the step, and the run's cycles past them")
    if settling["settle_cycles_past_model"] < LAST_CYCLES:
        raise RuntimeError(f"the settling run ends {settling['settle_cycles_past_model']} cycles "
                           f"past the model's settling time, not {LAST_CYCLES}")
    return {**settle, "model_error_pct": agreement, **cycles, **settling,
            "_settle": result, "_errors": errors, "_predicted": predicted}
