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
SETTLE_OPTIONS = "method=trap"
SETTLE_STEP_S = 3.5e-12
SEGMENT_S = 20e-9
SETTLE_CYCLES = 150
CHECK_CYCLES = 10
CYCLES_WARMUP = 2
CYCLES_STEP_S = 2e-12
CYCLES_PHASE_S = 30e-12
ALIGN_PASSES = 3

# Static control codes of the loop runs (logic not in the loop).
CONTROLS = {"EN": 1, "FLLEN": 1, "PLLEN": 1, "GEAR": 0, "PRE": 0, "F0": 0, "F1": 0,
            "IG0": 0, "IG1": 0, "IG2": 0, "IG3": 1, "T0": 1, "T1": 1, "T2": 0}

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
    lines = ["Vhi_ctl ctl_hi 0 {vdd}"]
    for pin, level in levels.items():
        lines.append(f"R_{pin} {pin} {'ctl_hi' if level else '0'} 1k")
        lines.append(f"C_{pin} {pin} 0 5f")
    return lines


def reference_lines(delay_s, t0=0.0):
    """250 MHz from a 50 Ohm source with 30 ps (10-90 %) edges and a pad's 50 fF.

    A tanh of a sine has no breakpoints: PULSE corners a few ps from other
    events stall ngspice's step control with these device models.
    """
    sharpness = 2.197 / (2 * np.pi * F_REF_HZ * REF_EDGE_S)
    return [f"Brefsrc refsrc 0 V = '{{vdd}}*0.5*(1+tanh({sharpness:.4f}*"
            f"sin(6.283185307*{F_REF_HZ:.6g}*(time+{t0:.9e}-{delay_s:.9e}))))'",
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


def vt_lock(measured, corner):
    """V_T at which the converter's packets balance at f_div = f_ref."""
    q_d = measured["conv_qd_pc"]
    q_f = measured["conv_qf_pc"]
    q_t = measured["conv_qt_pc"]
    v_x = corner.vdd / 2
    return v_x * (q_d - q_f) / q_t


def edge_trains(result, vdd):
    ref = measure.crossings(result["time"], result["v(ref)"], vdd / 2, "rise")
    div = measure.crossings(result["time"], result["v(div)"], vdd / 2, "rise")
    return ref, div


def settle_run(corner, folder, measured, tstop):
    band, vctrl, volts, freqs = pick_band(measured)
    band, presets = lock_presets(measured, corner)
    v_t = presets["xcore.vt"]
    # three tuning points around the target, for the behavioural stand-in
    picks = np.interp([volts[0], vctrl, volts[-1]], volts, freqs)
    first_div = REF_DELAY_S + START_ERROR_S
    ph0 = 1.0 - (first_div * F_REF_HZ) % 1.0

    def body_of(t0, first):
        return "\n".join([
            f'.include "{ROOT / "bench" / "decks" / "behav_vcodiv.cir"}"',
            "* settle: transistor core, behavioural ring and divider fitted at this corner",
            "Vdd vdd 0 {vdd}",
            *reference_lines(REF_DELAY_S, t0),
            *control_lines(CONTROLS),
            "Xcore vdd 0 ref_in div vctrl ref lo hi EN FLLEN PLLEN GEAR PRE F0 F1 "
            "IG0 IG1 IG2 IG3 T0 T1 T2 clvf_core",
            f"Xvco vdd 0 vctrl div behav_vcodiv ndiv={N_DIV} ph0={ph0:.6f} "
            f"tgate={0 if first else -1} "
            f"v0={volts[0]:.5f} f0={picks[0]:.6g} v1={vctrl:.5f} f1={picks[1]:.6g} "
            f"v2={volts[-1]:.5f} f2={picks[2]:.6g}",
            "Cdiv div 0 5f",
            ic_line(presets) if first else "",
        ])

    vectors = ["v(ref)", "v(div)"] + [f"v({node})" for node in STATE_NODES]
    result = spice.segmented_tran(corner, folder, "settle", body_of, SETTLE_STEP_S, tstop,
                                  SEGMENT_S, vectors, options=SETTLE_OPTIONS, driven=DRIVEN)
    return result, band, vctrl, v_t


def lock_error(result, vdd):
    ref, div = edge_trains(result, vdd)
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
        "Xtop vdd 0 ref_in clk_out div ref lo hi B0 B1 B2 B3 B4 N0 N1 N2 N3 N4 "
        "IG0 IG1 IG2 IG3 T0 T1 T2 EN FLLEN PLLEN GEAR PRE F0 F1 clvf_top",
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
    its own guess, so the first point is solved with the divider's nets held;
    released, it counts from that state like any other start-up state.
    """
    nets = re.findall(r"^Cw_(\S+)\s", (ROOT / "spice" / "divider.sp").read_text(), re.M)
    if not nets:
        raise RuntimeError("spice/divider.sp lists no wire loads to find its nets by")
    return {**{f"xtop.xdiv.{net}": 0.0 for net in nets}, "div": 0.0}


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


def cycles_run(corner, folder, band, state):
    """Ten reference cycles on transistors, REF placed just ahead of DIV.

    A short probe finds where the divider's edges fall after the warm-up; the
    reference is then delayed to lead them by CYCLES_PHASE_S, and the run is
    repeated with it, a bounded number of times, until the first checked cycle
    is within 100 ps of that.
    """
    warm_s = REF_DELAY_S + CYCLES_WARMUP * T_REF_S
    delay = REF_DELAY_S
    for attempt in range(ALIGN_PASSES):
        probe = cycles_deck(corner, folder / f"align{attempt}", f"align{attempt}", band, state,
                            delay, warm_s + 0.5 * T_REF_S)
        ref, div = edge_trains(probe, corner.vdd)
        late = div[div > warm_s - T_REF_S / 2]
        if late.size == 0:
            raise RuntimeError("no divider edge after the warm-up: the ring or divider did not start")
        error = late[0] - ref[np.argmin(np.abs(ref - late[0]))] if ref.size else np.inf
        if abs(error - CYCLES_PHASE_S) < 100e-12:
            break
        shift = (late[0] - CYCLES_PHASE_S - REF_DELAY_S + T_REF_S / 2) % T_REF_S - T_REF_S / 2
        delay = REF_DELAY_S + shift
    tstop = warm_s + (CHECK_CYCLES + 0.5) * T_REF_S
    result = cycles_deck(corner, folder / "cycles", "cycles", band, state, delay, tstop)
    return check_cycles(result, corner, warm_s - T_REF_S / 2)


def check_cycles(result, corner, warm_s):
    half = corner.vdd / 2
    time = result["time"]
    ref, div = edge_trains(result, corner.vdd)
    ring = measure.crossings(time, result["v(xtop.ring)"], half, "rise")
    ref = ref[ref > warm_s][:CHECK_CYCLES]
    if ref.size < CHECK_CYCLES:
        raise RuntimeError("fewer than ten reference edges after the warm-up")
    errors = measure.edge_errors(ref, div)
    div_at = ref + errors
    counts = measure.count_between(ring, np.concatenate([[div_at[0] - T_REF_S], div_at]))
    windows = [(t - T_REF_S / 2, t + T_REF_S / 2) for t in ref]
    up = pulse_widths(time, result["v(xtop.xcore.up)"], half, windows)
    dn = pulse_widths(time, result["v(xtop.xcore.dn)"], half, windows)
    net = up - dn
    wrong_count = counts != N_DIV
    wrong_sign = (np.abs(errors) > 2e-12) & (np.sign(net) != np.sign(errors))
    faults = int(np.sum(wrong_count | wrong_sign))
    inside = (time >= ref[0]) & (time <= ref[-1])
    power_w = -float(np.mean(result["i(vdd)"][inside])) * corner.vdd
    table = [(float(e), int(c), float(n)) for e, c, n in zip(errors, counts, net)]
    return {
        "cycle_faults": faults,
        "cycles_count_faults": int(np.sum(wrong_count)),
        "cycles_sign_faults": int(np.sum(wrong_sign)),
        "cycles_error_mean_ps": float(np.mean(errors)) * 1e12,
        "power_mw": power_w * 1e3,
        "_table": table,
    }


def lock_presets(measured, corner):
    """Band, V_CTRL and V_T of lock at 4.75 GHz, and the integrator states."""
    band, vctrl, volts, freqs = pick_band(measured)
    v_t = float(measured["_spur_vtlock_v"])
    presets = {"vctrl": vctrl, "xcore.vt": v_t, "xcore.xlf.c1top": v_t,
               "xcore.xint.v1": corner.vdd / 2, "xcore.xint.v2": vctrl, "xcore.xint.zc": vctrl,
               "xcore.sum": corner.vdd / 2, "xcore.xint.inn2": corner.vdd / 2}
    return band, presets


def run(corner, folder, measured, emit, full=False):
    """Settling run and transistor cycles side by side, then the comparison."""
    band, presets = lock_presets(measured, corner)
    tstop = REF_DELAY_S + SETTLE_CYCLES * T_REF_S
    with ThreadPoolExecutor(max_workers=2) as pool:
        settle_job = pool.submit(settle_run, corner, folder / "settle", measured, tstop)
        cycles_job = pool.submit(cycles_run, corner, folder / "cycles", band, presets)
        result, band, vctrl, v_t = settle_job.result()
        cycles = cycles_job.result()

    errors, worst = lock_error(result, corner.vdd)
    agreement, predicted = model_agreement(measured, errors)
    settle = {
        "lock_error_ps": worst * 1e12,
        "start_error_ps": errors[0] * 1e12,
        "settle_band": band,
        "settle_vctrl_preset_mv": vctrl * 1e3,
        "settle_vt_preset_mv": v_t * 1e3,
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
