# ------------------------------------------------------------------------------
# loop.py  Closed loop on transistors: settling run and transistor cycles
# ------------------------------------------------------------------------------
"""The loop bench's own runs, after the block runs of the model bench.

settle  clvf_core on transistors closed around a behavioural oscillator and
        divider fitted to the ring bench at this corner; N = 19, the band that
        holds 4.75 GHz, V_CTRL and V_T preset, DIV started late by at least
        0.5 ns. Gives lock_error_ps and, against the model, model_error_pct.
cycles  clvf_top wholly on transistors, started in lock from the settling
        run's state with a small phase error, ten reference cycles. Gives
        cycle_faults (wrong divider count or wrong correction sign) and
        power_mw.
full    (make loop-full) the settle run with the transistor ring and divider.
"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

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
TRIM_CYCLES = 45
TRIM_TAIL = 5
TRIM_STEP_V = 3e-3
TRIM_RANGE_V = 20e-3
SETTLE_OPTIONS = "method=trap"
SETTLE_STEP_S = 3.5e-12
SEGMENT_S = 20e-9
SETTLE_CYCLES = 90
CHECK_CYCLES = 10
PROBE_S = 6e-9
FIRST_EDGE_AFTER_S = 0.5e-9
CYCLES_STEP_S = 2e-12
CYCLES_PHASE_S = 30e-12
ALIGN_PASSES = 3

# Static control codes of the loop runs (logic not in the loop).
CONTROLS = {"EN": 1, "FLLEN": 1, "PLLEN": 1, "GEAR": 0, "PRE": 0, "F0": 0, "F1": 0,
            "OSEN": 0, "IG0": 0, "IG1": 0, "IG2": 0, "IG3": 1, "T0": 1, "T1": 1, "T2": 0,
            "T3": 0, "CF0": 0, "CF1": 0, "CF2": 0, "CF3": 0, "CF4": 1,
            "OS0": 0, "OS1": 0, "OS2": 0, "OS3": 0, "OS4": 0, "OS5": 1}

# The divider's output select and buffer, which follow its cells.
DIVIDER_OUTPUT_NETS = ("nb4", "os", "ob", "ot", "ou", "oc", "od")

# Nodes that sources drive, left free when a segment takes over the state.
DRIVEN = ("vdd", "ctl_hi", "refsrc", "xvco.fghz", "xvco.sq", "xvco.gph_int1")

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


def pick_band(ring):
    """The band and control voltage that give 4.75 GHz nearest mid-control."""
    tuning = ring["_tuning"]
    band = int(ring["ring_band_4g75"])
    points = sorted(tuning[band])
    volts = np.array([p[0] for p in points])
    freqs = np.array([p[1] for p in points])
    if not (freqs[0] <= F_TARGET_HZ <= freqs[-1]):
        raise RuntimeError(f"band {band} does not hold {F_TARGET_HZ / 1e9:.2f} GHz")
    vctrl = float(np.interp(F_TARGET_HZ, freqs, volts))
    return band, vctrl, volts, freqs


def edge_trains(result, vdd):
    ref = measure.crossings(result["time"], result["v(ref)"], vdd / 2, "rise")
    div = measure.crossings(result["time"], result["v(div)"], vdd / 2, "rise")
    return ref, div


def settle_run(corner, folder, measured, tstop, v_t=None, start_error_s=START_ERROR_S,
               name="settle"):
    """clvf_core on transistors around the behavioural oscillator and divider."""
    band, vctrl, volts, freqs = pick_band(measured)
    band, presets = lock_presets(measured, corner)
    if v_t is not None:
        presets.update({"xcore.vt": v_t, "xcore.xlf.c1top": v_t})
    v_t = presets["xcore.vt"]
    # three tuning points around the target, for the behavioural stand-in
    picks = np.interp([volts[0], vctrl, volts[-1]], volts, freqs)
    first_div = REF_DELAY_S + start_error_s
    ph0 = 1.0 - (first_div * F_REF_HZ) % 1.0

    def body_of(t0, first):
        return "\n".join([
            f'.include "{ROOT / "bench" / "decks" / "behav_vcodiv.cir"}"',
            "* settle: transistor core, behavioural ring and divider fitted at this corner",
            "Vdd vdd 0 {vdd}",
            *reference_lines(REF_DELAY_S, t0),
            *control_lines(CONTROLS),
            # the VT pin's net keeps the name of the core's filter node, which the presets use
            "Xcore vdd 0 ref_in div vctrl ref lo hi osc xcore.vt EN FLLEN PLLEN GEAR PRE F0 F1 "
            "OSEN IG0 IG1 IG2 IG3 T0 T1 T2 T3 CF0 CF1 CF2 CF3 CF4 OS0 OS1 OS2 OS3 OS4 OS5 "
            "clvf_core",
            f"Xvco vdd 0 vctrl div behav_vcodiv ndiv={N_DIV} ph0={ph0:.6f} "
            f"tgate={0 if first else -1} "
            f"v0={volts[0]:.5f} f0={picks[0]:.6g} v1={vctrl:.5f} f1={picks[1]:.6g} "
            f"v2={volts[-1]:.5f} f2={picks[2]:.6g}",
            "Cdiv div 0 5f",
            ic_line(presets) if first else "",
        ])

    vectors = ["v(ref)", "v(div)"] + [f"v({node})" for node in STATE_NODES]
    result = spice.segmented_tran(corner, folder, name, body_of, SETTLE_STEP_S, tstop,
                                  SEGMENT_S, vectors, options=SETTLE_OPTIONS, driven=DRIVEN)
    return result, band, vctrl, v_t


def lock_vt(errors_low_s, errors_high_s, v_low, v_high):
    """V_T at which the loop holds the divider on the reference.

    Each trim run settles to a static divider edge error set by the charge the
    converter leaves over at its V_T; the mean of the last TRIM_TAIL cycles of
    two runs at two V_T gives the line through zero error.
    """
    if len(errors_low_s) < TRIM_TAIL or len(errors_high_s) < TRIM_TAIL:
        raise RuntimeError("trim runs too short")
    e_low = float(np.mean(np.asarray(errors_low_s)[-TRIM_TAIL:]))
    e_high = float(np.mean(np.asarray(errors_high_s)[-TRIM_TAIL:]))
    if not np.isfinite(e_high - e_low) or abs(e_high - e_low) < 1e-13:
        raise RuntimeError("the trim runs' edge errors do not move with V_T: no line to solve")
    v_lock = v_low - e_low * (v_high - v_low) / (e_high - e_low)
    if abs(v_lock - v_low) > TRIM_RANGE_V:
        raise RuntimeError(f"V_T trim gives {v_lock:.4f} V, over {TRIM_RANGE_V * 1e3:.0f} mV "
                           "from the converter bench's lock value")
    return v_lock


def trim_vt(corner, folder, measured):
    """Lock V_T from two short runs in lock at two V_T presets, side by side."""
    _, presets = lock_presets(measured, corner)
    v_low = presets["xcore.vt"]
    v_high = v_low + TRIM_STEP_V
    tstop = REF_DELAY_S + TRIM_CYCLES * T_REF_S
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(settle_run, corner, folder / f"trim{k}", measured, tstop, v, 0.0,
                            f"trim{k}") for k, v in enumerate((v_low, v_high))]
        runs = [job.result()[0] for job in jobs]
    errors = [lock_error(run, corner.vdd)[0] for run in runs]
    return lock_vt(errors[0], errors[1], v_low, v_high), errors


def lock_error(result, vdd):
    """Per-cycle divider edge errors and the worst of the last LAST_CYCLES.

    Reference edges beyond half a period past the divider's first or last edge
    are ends of the run, not errors, and are left out.
    """
    ref, div = edge_trains(result, vdd)
    if div.size == 0:
        raise RuntimeError("no divider edge in the settling run")
    ref = ref[(ref > div[0] - T_REF_S / 2) & (ref < div[-1] + T_REF_S / 2)]
    errors = measure.edge_errors(ref, div)
    if errors.size < LAST_CYCLES + 5:
        raise RuntimeError("settling run too short for the last 20 reference cycles")
    return errors, float(np.max(np.abs(errors[-LAST_CYCLES:])))


def model_agreement(measured, errors_s):
    from model import compare, timedomain
    params = measured["_params"]
    predicted = timedomain.settle(params, float(errors_s[0]), errors_s.size)["error_s"]
    return compare.agreement_pct(predicted, errors_s, float(errors_s[0])), predicted


def top_lines(band, levels):
    pins = {**levels, **bits(band, 5, "B"), **bits(N_DIV, 5, "N")}
    return [
        *control_lines(pins),
        # the VT pin's net keeps the name of the core's filter node, which the presets use
        "Xtop vdd 0 ref_in clk_out div ref lo hi osc xtop.xcore.vt B0 B1 B2 B3 B4 N0 N1 N2 N3 N4 "
        "IG0 IG1 IG2 IG3 T0 T1 T2 T3 CF0 CF1 CF2 CF3 CF4 OS0 OS1 OS2 OS3 OS4 OS5 "
        "EN FLLEN PLLEN GEAR PRE F0 F1 OSEN clvf_top",
        "Cload clk_out 0 30f",
    ]


def top_state(state):
    """Settling-run node names mapped into clvf_top."""
    mapped = {}
    for node, volts in state.items():
        mapped["xtop.vctrl" if node == "vctrl" else "xtop." + node] = volts
    return mapped


def pulse_widths(time, value, level, windows):
    """Time value spends above level inside each window (start, stop)."""
    above = value > level
    widths = []
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        t = time[inside]
        if t.size < 2:
            raise RuntimeError("a window holds no samples")
        high = above[inside][:-1]
        widths.append(float(np.sum(np.diff(t)[high])))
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


def cycles_deck(corner, folder, name, band, state, ref_delay_s, tstop):
    def body_of(t0, first):
        return "\n".join([
            "* cycles: clvf_top wholly on transistors, started near lock",
            "Vdd vdd 0 {vdd}",
            *reference_lines(ref_delay_s, t0),
            *top_lines(band, CONTROLS),
            ic_line({**top_state(state), **divider_start(), "xtop.xring.n1": 0.0,
                     "xtop.xring.n2": corner.vdd})
            if first else "",
        ])

    vectors = ["v(ref)", "v(div)", "v(xtop.ring)", "v(xtop.xcore.up)", "v(xtop.xcore.dn)",
               "v(xtop.vctrl)", "v(xtop.xcore.vt)", "i(vdd)"]
    return spice.segmented_tran(corner, folder, name, body_of, CYCLES_STEP_S, tstop,
                                SEGMENT_S, vectors, options=SETTLE_OPTIONS,
                                driven=("vdd", "ctl_hi", "refsrc"))


def aligned_delay(corner, folder, band, state, lead_s):
    """Reference delay that makes REF lead the divider's first edge by lead_s.

    The divider starts from the state held for the operating point, so its
    first edge falls where it falls. A short probe finds it; the reference
    is placed lead_s ahead and the probe repeated, a bounded number of times,
    until the first edges are within 20 ps of that lead.
    """
    delay = REF_DELAY_S
    for attempt in range(ALIGN_PASSES):
        probe = cycles_deck(corner, folder / f"align{attempt}", f"align{attempt}", band, state,
                            delay, PROBE_S)
        ref, div = edge_trains(probe, corner.vdd)
        div = div[div > FIRST_EDGE_AFTER_S]
        if div.size == 0:
            raise RuntimeError("no divider edge in the probe: the ring or divider did not start")
        error = div[0] - ref[np.argmin(np.abs(ref - div[0]))] if ref.size else np.inf
        if abs(error - lead_s) < 20e-12:
            break
        delay = div[0] - lead_s
    return delay, delay - T_REF_S / 2


def cycles_run(corner, folder, band, state):
    """Ten reference cycles on transistors, REF just ahead of DIV."""
    delay, start_s = aligned_delay(corner, folder, band, state, CYCLES_PHASE_S)
    tstop = delay + (CHECK_CYCLES + 0.5) * T_REF_S
    result = cycles_deck(corner, folder / "cycles", "cycles", band, state, delay, tstop)
    return check_cycles(result, corner, start_s)


def full_run(corner, folder, band, state):
    """The whole loop on transistors from a phase step of START_ERROR_S."""
    delay, start_s = aligned_delay(corner, folder, band, state, START_ERROR_S)
    tstop = delay + SETTLE_CYCLES * T_REF_S
    result = cycles_deck(corner, folder / "full", "full", band, state, delay, tstop)
    ref, div = edge_trains(result, corner.vdd)
    errors = measure.edge_errors(ref[ref > start_s], div)
    if errors.size < LAST_CYCLES + 5:
        raise RuntimeError("whole-loop run too short for the last 20 reference cycles")
    return result, errors


def check_cycles(result, corner, start_s):
    """Cycle faults over CHECK_CYCLES reference cycles after the first edge pair.

    A cycle is faulty when the ring made other than N rising edges between the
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
    errors = measure.edge_errors(ref, div)
    div_at = ref + errors
    counts = measure.count_between(ring, div_at)
    windows = [(t - T_REF_S / 2, t + T_REF_S / 2) for t in ref[1:]]
    up = pulse_widths(time, result["v(xtop.xcore.up)"], half, windows)
    dn = pulse_widths(time, result["v(xtop.xcore.dn)"], half, windows)
    net = up - dn
    checked = errors[1:]
    wrong_count = counts != N_DIV
    wrong_sign = (np.abs(checked) > 2e-12) & (np.sign(net) != np.sign(checked))
    faults = int(np.sum(wrong_count | wrong_sign))
    inside = (time >= ref[1]) & (time <= ref[-1])
    power_w = -float(np.mean(result["i(vdd)"][inside])) * corner.vdd
    table = [(float(e), int(c), float(n)) for e, c, n in zip(checked, counts, net)]
    return {
        "cycle_faults": faults,
        "cycles_count_faults": int(np.sum(wrong_count)),
        "cycles_sign_faults": int(np.sum(wrong_sign)),
        "cycles_error_mean_ps": float(np.mean(checked)) * 1e12,
        "cycles_error_max_ps": float(np.max(np.abs(checked))) * 1e12,
        "cycles_up_duty_pct": float(np.mean(up)) / T_REF_S * 100,
        "cycles_dn_duty_pct": float(np.mean(dn)) / T_REF_S * 100,
        "power_mw": power_w * 1e3,
        "_table": table,
    }


def write_errors(path, errors_s, predicted_s):
    """Per-cycle edge errors of the settling run and the model, for the plots."""
    lines = ["cycle,transistor_ps,model_ps"]
    lines += [f"{k},{e * 1e12:.3f},{m * 1e12:.3f}" for k, (e, m) in enumerate(zip(errors_s, predicted_s))]
    path.write_text("\n".join(lines) + "\n")


def lock_presets(measured, corner):
    """Band, V_CTRL and V_T of lock at 4.75 GHz, and the integrator states."""
    band, vctrl, volts, freqs = pick_band(measured)
    v_t = float(measured["_spur_vtlock_v"])
    presets = {"vctrl": vctrl, "xcore.vt": v_t, "xcore.xlf.c1top": v_t,
               "xcore.xint.v1": corner.vdd / 2, "xcore.xint.v2": vctrl, "xcore.xint.zc": vctrl,
               "xcore.sum": corner.vdd / 2, "xcore.xint.inn2": corner.vdd / 2}
    return band, presets


def run(corner, folder, measured, emit, full=False, rest=None):
    """Settling run and transistor cycles side by side, then the comparison.

    measured holds the ring and converter runs; rest() makes the other block
    runs and the model's parameters while the loop runs go on.
    """
    band, presets = lock_presets(measured, corner)
    if full:
        with ThreadPoolExecutor(max_workers=1) as pool:
            full_job = pool.submit(full_run, corner, folder / "full", band, presets)
            measured = rest() if rest else measured
            result, errors = full_job.result()
        agreement, _ = model_agreement(measured, errors)
        figures = {"full_lock_error_ps": float(np.max(np.abs(errors[-LAST_CYCLES:]))) * 1e12,
                   "full_start_error_ps": errors[0] * 1e12,
                   "full_model_error_pct": agreement}
        emit(figures, f"full: clvf_top wholly on transistors from a phase step, N = {N_DIV}, "
                      f"{SETTLE_CYCLES} cycles")
        return figures

    tstop = REF_DELAY_S + SETTLE_CYCLES * T_REF_S
    with ThreadPoolExecutor(max_workers=2) as pool:
        cycles_job = pool.submit(cycles_run, corner, folder / "cycles", band, presets)
        trim_job = pool.submit(trim_vt, corner, folder, measured)
        measured = rest() if rest else measured
        try:
            v_lock, trim_errors = trim_job.result()
            trim_ok = 1
        except RuntimeError as failure:
            # the settling run then starts from the converter bench's V_T, and
            # the figures say so (trim_ok = 0)
            print(f"V_T trim failed: {failure}", file=sys.stderr, flush=True)
            v_lock, trim_errors, trim_ok = None, None, 0
        result, band, vctrl, v_t = settle_run(corner, folder / "settle", measured, tstop,
                                              v_t=v_lock)
        cycles = cycles_job.result()

    errors, worst = lock_error(result, corner.vdd)
    agreement, predicted = model_agreement(measured, errors)
    write_errors(folder / "settle_errors.csv", errors, predicted)
    if trim_ok:
        trim = {"trim_error_low_ps": float(np.mean(trim_errors[0][-TRIM_TAIL:])) * 1e12,
                "trim_error_high_ps": float(np.mean(trim_errors[1][-TRIM_TAIL:])) * 1e12}
    else:
        trim = {}
    settle = {
        **trim,
        "lock_error_ps": worst * 1e12,
        "start_error_ps": errors[0] * 1e12,
        "settle_band": band,
        "settle_vctrl_preset_mv": vctrl * 1e3,
        "settle_vt_preset_mv": v_t * 1e3,
        "trim_vt_bench_mv": presets["xcore.vt"] * 1e3,
        "trim_ok": trim_ok,
        "settle_vt_final_mv": float(result["v(xcore.vt)"][-1]) * 1e3,
        "settle_vctrl_final_mv": float(result["v(vctrl)"][-1]) * 1e3,
    }
    emit(settle, "settle: clvf_core on transistors around a behavioural oscillator and divider "
                 f"fitted to the ring bench at this corner, N = {N_DIV}, {SETTLE_CYCLES} cycles")
    emit({"model_error_pct": agreement},
         "settle against the model: largest per-cycle edge-error difference over the start error")
    emit(cycles, "cycles: clvf_top wholly on transistors, started from the lock presets with the "
                 f"reference leading by about {CYCLES_PHASE_S * 1e12:.0f} ps, "
                 f"{CHECK_CYCLES} reference cycles")
    figures = {**settle, "model_error_pct": agreement, **cycles,
               "_settle": result, "_errors": errors, "_predicted": predicted}
    return figures
