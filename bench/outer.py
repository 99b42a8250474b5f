# ------------------------------------------------------------------------------
# outer.py  Outer loop, bias, monitor and reference buffer benches
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

DECKS = Path(__file__).resolve().parent / "decks"

F_REF = 250e6
T_REF = 1.0 / F_REF
EDGE = 30e-12
WINDOW_MARGIN = 0.26
PHASE_ERRORS_PS = (5.0, -5.0, 20.0, -20.0, 100.0, -100.0)

# Transient decks ramp the supply from zero and start from initial conditions
# (uic): the latches' operating point is bistable and often fails to converge.
# DC decks put a 100 MOhm shunt on every node for the same reason; the shunt's
# current at OUT is added back to the pump current.
R_SHUNT = 1e8
OPTIONS_DC = f"rshunt={R_SHUNT:g}"
OPTIONS_TRAN = "method=trap"


class BenchError(RuntimeError):
    pass


def deck(name, **values):
    return Template((DECKS / f"{name}.cir").read_text()).substitute(values)


def _series(*arrays):
    out = [np.asarray(a, dtype=float) for a in arrays]
    for array in out:
        if array.ndim != 1 or array.size != out[0].size or array.size < 2:
            raise BenchError("series must be 1-D arrays of equal length, two points or more")
        if not np.all(np.isfinite(array)):
            raise BenchError("series holds a non-finite value")
    return out


# ------------------------------------------------------------------------------
# Waveform figures
# ------------------------------------------------------------------------------
def mismatch_worst_pct(v_out, i_up, i_dn, v_low, v_high):
    """Worst |I_up - I_dn| / mean over v_low <= V_OUT <= v_high, and where.

    Currents are magnitudes (both positive); the window must hold two points.
    """
    v_out, i_up, i_dn = _series(v_out, i_up, i_dn)
    inside = (v_out >= v_low - 1e-9) & (v_out <= v_high + 1e-9)
    if np.count_nonzero(inside) < 2:
        raise BenchError("fewer than two sweep points inside the window")
    up, down = i_up[inside], i_dn[inside]
    if np.any(up <= 0) or np.any(down <= 0):
        raise BenchError("a pump current is zero or of the wrong sign")
    error = np.abs(up - down) / ((up + down) / 2) * 100
    worst = int(np.argmax(error))
    return float(error[worst]), float(v_out[inside][worst])


def high_pulses(time, value, level, start, stop):
    """Widths of the high pulses that both begin and end inside [start, stop]."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    widths = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size and later[0] <= stop:
            widths.append(later[0] - rise)
    return np.array(widths)


def charge_between(time, current, start, stop):
    """Integral of current over [start, stop], interpolated at both ends."""
    time, current = _series(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise BenchError("charge window lies outside the waveform")
    inner = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inner], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inner],
                        [np.interp(stop, time, current)]))
    return float(np.trapezoid(i, t))


def gain_faults(errors, charges):
    """Faults of the PFD and pump's gain: each nonzero phase error whose net
    charge has the wrong sign, and each pair of neighbouring errors (in order of
    error) whose charge does not rise with it."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 2:
        raise BenchError("errors and charges must be equal 1-D arrays, two or more")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise BenchError("a phase error or charge is non-finite")
    if np.unique(errors).size != errors.size:
        raise BenchError("a phase error is repeated")
    nonzero = errors != 0
    if not np.any(nonzero):
        raise BenchError("no nonzero phase error")
    signs = int(np.count_nonzero(np.sign(charges[nonzero]) != np.sign(errors[nonzero])))
    order = np.argsort(errors)
    steps = int(np.count_nonzero(np.diff(charges[order]) <= 0))
    return signs + steps


def fundamental_amplitude(time, value, freq, cycles):
    """Amplitude of the component at freq over the last whole cycles.

    A straight line through the cycle means is removed first, so a slow drift
    of the node does not leak into the result.
    """
    time, value = _series(time, value)
    if freq <= 0 or cycles < 1 or int(cycles) != cycles:
        raise BenchError("frequency must be positive and cycles a whole number")
    stop = time[-1]
    start = stop - cycles / freq
    if start < time[0]:
        raise BenchError("the waveform is shorter than the cycles asked for")
    cycles = int(cycles)
    per_cycle = 256
    grid = start + np.arange(per_cycle * cycles) / (per_cycle * freq)
    sample = np.interp(grid, time, value)

    # the drift line goes through the cycle means, which carry no ripple
    means = sample.reshape(cycles, per_cycle).mean(axis=1)
    if cycles > 1:
        centres = (np.arange(cycles) + 0.5) / freq
        slope, offset = np.polyfit(centres, means, 1)
        sample = sample - (offset + slope * (grid - start - 0.5 / (per_cycle * freq)))
    else:
        sample = sample - means[0]
    phasor = np.mean(sample * np.exp(-2j * np.pi * freq * (grid - start)))
    return float(2 * abs(phasor))


def spur_dbc(kvco_hz_per_v, amplitude_v, f_ref_hz):
    """Narrow-band FM sideband: 20 log10(K_vco A / (2 f_ref))."""
    if kvco_hz_per_v <= 0 or f_ref_hz <= 0 or amplitude_v <= 0:
        raise BenchError("spur needs a positive gain, ripple and reference")
    return 20 * math.log10(kvco_hz_per_v * amplitude_v / (2 * f_ref_hz))


def input_at_decision(time, clock, signal, output, level, edge, start, stop):
    """Signal at the clock rising edge that made the output's one transition
    (edge 'rise' or 'fall') inside [start, stop]."""
    time, clock, signal, output = _series(time, clock, signal, output)
    flips = measure.crossings(time, output, level, edge)
    flips = flips[(flips >= start) & (flips <= stop)]
    other = measure.crossings(time, output, level, "fall" if edge == "rise" else "rise")
    other = other[(other >= start) & (other <= stop)]
    if flips.size != 1 or other.size != 0:
        raise BenchError(f"expected one {edge} of the output in the ramp, got "
                         f"{flips.size} and {other.size} the other way")
    clocks = measure.crossings(time, clock, level, "rise")
    before = clocks[clocks < flips[0]]
    if before.size == 0:
        raise BenchError("no clock edge before the output moved")
    return float(np.interp(before[-1], time, signal))


def level_at(time, value, when):
    time, value = _series(time, value)
    if not (time[0] <= when <= time[-1]):
        raise BenchError("sample time lies outside the waveform")
    return float(np.interp(when, time, value))


def clock_expr(first_edge, period, offsets, vdd, tau=11e-12):
    """B-source expression of a clock whose rising edges are shifted by offsets.

    Each edge is a tanh step (10-90 % in 24 ps, as a 30 ps ramp). A smooth
    source has no breakpoints: two PWL sources with corners a few ps apart
    stall ngspice's step control with these models.
    """
    if len(offsets) < 1 or tau <= 0:
        raise BenchError("a clock needs one cycle or more")
    terms = []
    for index, offset in enumerate(offsets):
        rise = first_edge + index * period + offset
        fall = first_edge + index * period + period / 2
        if not abs(offset) < period / 4:
            raise BenchError("a clock offset reaches the falling edge")
        terms.append(f"tanh((time-{rise:.6e})/{tau:.3e})-tanh((time-{fall:.6e})/{tau:.3e})")
    return f"{vdd / 2:.6g}*(" + "+".join(terms) + ")"


# ------------------------------------------------------------------------------
# PFD and pump
# ------------------------------------------------------------------------------
def _pump_dc(corner, folder, name, up, dn, gear, sweep):
    body = deck("outer_cp_dc", up=up, dn=dn, gear=gear)
    result = spice.run_deck(corner, folder, name, body, sweep, ["i(Vout)"], options=OPTIONS_DC)
    return result["scale"], result["i(Vout)"] + result["scale"] / R_SHUNT


def measure_pfd_pump(corner, folder):
    folder = Path(folder)
    vdd = corner.vdd
    low, high = WINDOW_MARGIN, vdd - WINDOW_MARGIN
    step = (high - low) / 18
    sweep = f"dc Vout {low:.6f} {high + step / 2:.6f} {step:.6f}"

    # static currents over the window
    v_up, i_up = _pump_dc(corner, folder, "outer_cp_up", 1, 0, 0, sweep)
    v_dn, i_dn = _pump_dc(corner, folder, "outer_cp_dn", 0, 1, 0, sweep)
    if v_up.size != 19 or not np.allclose(v_up, v_dn):
        raise BenchError("pump sweeps disagree on their points")
    mismatch, v_worst = mismatch_worst_pct(v_up, i_up, -i_dn, low, high)
    mid = 9
    if not np.isclose(v_up[mid], vdd / 2, atol=1e-6):
        raise BenchError("pump sweep misses VDD/2")
    point = f"dc Vout {vdd / 2:.6f} {vdd / 2:.6f} 0.01"
    _, i_up_gear = _pump_dc(corner, folder, "outer_cp_up_gear", 1, 0, 1, point)
    _, i_dn_gear = _pump_dc(corner, folder, "outer_cp_dn_gear", 0, 1, 1, point)
    cp_up, cp_dn = i_up[mid], -i_dn[mid]
    if cp_up <= 0 or cp_dn <= 0:
        raise BenchError("pump current of the wrong sign at VDD/2")
    gear_ratio = (i_up_gear[0] - i_dn_gear[0]) / (cp_up + cp_dn)

    # phase steps: three cycles at zero error, then one cycle at each error;
    # the PFD clears every cycle, so a cycle does not depend on the one before
    offsets = [0.0, 0.0, 0.0] + [error * 1e-12 for error in PHASE_ERRORS_PS]
    first = 1e-9
    tstop = first + len(offsets) * T_REF
    body = deck("outer_pfd_pump",
                ref_clock=clock_expr(first, T_REF, [0.0] * len(offsets), vdd),
                div_clock=clock_expr(first, T_REF, offsets, vdd))
    wave = spice.tran(corner, folder, "outer_pfd_pump", body, 2e-12, tstop,
                      ["v(up)", "v(dn)", "i(Vout)", "i(Vdp)"], options=OPTIONS_TRAN, uic=True)
    time = wave["time"]

    def window(cycle):
        centre = first + cycle * T_REF
        return centre - T_REF / 4, centre + 3 * T_REF / 4

    # i(Vout) is positive for current the pump sources into OUT
    start, stop = window(2)
    charge_zero = charge_between(time, wave["i(Vout)"], start, stop)
    widths = np.concatenate([high_pulses(time, wave["v(up)"], vdd / 2, start, stop),
                             high_pulses(time, wave["v(dn)"], vdd / 2, start, stop)])
    if widths.size != 2:
        raise BenchError(f"expected one UP and one DN pulse at zero error, got {widths.size}")
    errors, charges = [0.0], [charge_zero]
    for index, error in enumerate(PHASE_ERRORS_PS):
        start, stop = window(3 + index)
        errors.append(error)
        charges.append(charge_between(time, wave["i(Vout)"], start, stop))

    start, stop = first + T_REF * 0.75, first + T_REF * 2.75
    supply = -charge_between(time, wave["i(Vdp)"], start, stop) / (stop - start)
    if supply <= 0:
        raise BenchError("no supply current in the PFD and pump")

    return {
        "pfd_reset_ps": float(np.mean(widths)) * 1e12,
        "cp_up_ua": float(cp_up) * 1e6,
        "cp_dn_ua": float(cp_dn) * 1e6,
        "cp_mismatch_max_pct": mismatch,
        "cp_gear_ratio": float(gear_ratio),
        "pfd_gain_faults": float(gain_faults(errors, charges)),
        "pfdcp_power_mw": supply * vdd * 1e3,
        "_cp_mismatch_at_v": v_worst,
        "_pfd_offset_ps": charge_zero / ((cp_up + cp_dn) / 2) * 1e12,
        "_cp_sweep": {"v_out": v_up, "i_up": i_up, "i_dn": -i_dn},
        "_pfd_charge": {"error_ps": np.array(errors), "charge_c": np.array(charges)},
    }


def measure_vt_ripple(corner, folder, kvco_hz_per_v=4e9):
    folder = Path(folder)
    cycles = 4
    tstop = 1e-9 + (cycles + 2) * T_REF
    wave = spice.tran(corner, folder, "outer_vt_ripple", deck("outer_vt_ripple"), 2e-12, tstop,
                      ["v(vt)"], options=OPTIONS_TRAN, uic=True)
    amplitude = fundamental_amplitude(wave["time"], wave["v(vt)"], F_REF, cycles)
    if amplitude <= 0:
        raise BenchError("no ripple found on V_T")
    settled = wave["time"] >= tstop - cycles * T_REF
    drift = wave["v(vt)"][settled]
    return {
        "vt_ripple_uv": amplitude * 1e6,
        "spur_pfdcp_dbc": spur_dbc(kvco_hz_per_v, amplitude, F_REF),
        "_vt_drift_mv": float(drift[-1] - drift[0]) * 1e3,
    }


# ------------------------------------------------------------------------------
# Outer filter
# ------------------------------------------------------------------------------
LF_R_DC_OHM = 1e9
LF_FIT_TOLERANCE = 0.02
LF_FIT_ROUNDS = 8


def fit_lf_outer(freq, z):
    """R, C1 and C2 of lf_outer from its impedance z at IN.

    The admittance Y = s C2 + s C1 / (1 + s R C1) gives
    Y + s (R C1) Y = s (C1 + C2) + s^2 (R C1 C2), linear in R C1, C1 + C2 and
    R C1 C2, solved by least squares on real and imaginary parts, each point
    weighted by 1 / |Y (1 + s R C1)| with R C1 from the round before, a fixed
    number of rounds. Raises if a value is not positive or the fit misses a
    point by more than LF_FIT_TOLERANCE of |Y|.
    """
    try:
        (freq,) = _series(freq)
        z = np.asarray(z, dtype=complex)
    except (TypeError, ValueError):
        raise BenchError("frequencies and impedance must be numbers") from None
    if freq.size < 3:
        raise BenchError("a three-term fit needs three frequencies or more")
    if z.shape != freq.shape or not np.all(np.isfinite(z)) or np.any(z == 0):
        raise BenchError("impedance must be finite, non-zero and match the frequencies")
    if np.any(freq <= 0):
        raise BenchError("frequencies must be positive")
    s = 2j * np.pi * freq
    y = 1 / z
    rc1 = 0.0
    for _ in range(LF_FIT_ROUNDS):
        # each round weights the equation by the last round's 1 + s R C1
        weight = 1 / np.abs(y * (1 + s * rc1))
        columns = np.stack([s * y, -s, -s * s], axis=1) * weight[:, None]
        target = -y * weight
        matrix = np.concatenate([columns.real, columns.imag])
        rhs = np.concatenate([target.real, target.imag])
        # the three columns differ by orders of magnitude: solve on unit columns
        norms = np.linalg.norm(matrix, axis=0)
        solution, *_ = np.linalg.lstsq(matrix / norms, rhs, rcond=None)
        rc1, c_total, rc1c2 = solution / norms
        if not rc1 > 0:
            break
    if not (rc1 > 0 and c_total > 0 and rc1c2 > 0):
        raise BenchError("filter fit gave a non-positive term: not an R-C1 with C2 across")
    c2 = rc1c2 / rc1
    c1 = c_total - c2
    if not c1 > 0:
        raise BenchError("filter fit gave C2 above the total capacitance")
    r = rc1 / c1
    model = s * c2 + s * c1 / (1 + s * r * c1)
    miss = float(np.max(np.abs(model - y) / np.abs(y)))
    if miss > LF_FIT_TOLERANCE:
        raise BenchError(f"filter fit misses the response by {miss * 100:.1f} %")
    return float(r), float(c1), float(c2)


def measure_lf_outer(corner, folder):
    """R, C1 and C2 of lf_outer in the normal gear, from an ac run of the block alone."""
    folder = Path(folder)
    result = spice.run_deck(corner, folder, "outer_lf_ac", deck("outer_lf_ac"),
                            "ac dec 20 10k 300meg", ["real(v(vt))", "imag(v(vt))"])
    freq = result["scale"]
    z = result["real(v(vt))"] + 1j * result["imag(v(vt))"]
    # the dc path's admittance out
    z = 1 / (1 / z - 1 / LF_R_DC_OHM)
    r, c1, c2 = fit_lf_outer(freq, z)
    return {"lf_r_kohm": r * 1e-3, "lf_c1_pf": c1 * 1e12, "lf_c2_pf": c2 * 1e12}


# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------
BIAS_OUTPUTS = (("icp", "Vcp", 5e-6), ("iota", "Vota", 10e-6), ("ibuf", "Vbuf", 10e-6),
                ("iref", "Vref", 10e-6), ("imon", "Vmon", 10e-6))


def start_faults(time, currents, nominals, enable, final_start, res_scale):
    """Bias outputs that do not start: each output whose current over the last
    stretch (final_start to the end) is under half its nominal (scaled by the
    corner's resistance), or that 1 us after the enable still differs from that
    by more than 2 %. currents and nominals map every output to its waveform and
    its nominal current (amperes, positive out of the block); returns the
    faults and each output's final current."""
    if set(currents) != set(nominals) or not currents:
        raise BenchError("a current for exactly the outputs with a nominal is needed")
    if not res_scale > 0:
        raise BenchError("the resistance scale must be positive")
    stop = float(np.asarray(time, dtype=float)[-1])
    faults, finals = 0, {}
    for name, current in currents.items():
        final = charge_between(time, current, final_start, stop) / (stop - final_start)
        at_limit = level_at(time, current, enable + 1e-6)
        if final < nominals[name] / res_scale * 0.5 or abs(at_limit - final) > 0.02 * abs(final):
            faults += 1
        finals[name] = final
    return faults, finals


def measure_bias(corner, folder):
    folder = Path(folder)
    enable, tstop = 120e-9, 1.3e-6
    vectors = [f"i({source})" for _, source, _ in BIAS_OUTPUTS] + ["i(Vdd)"]
    wave = spice.tran(corner, folder, "outer_bias", deck("outer_bias"), 0.1e-9, tstop, vectors,
                      options=OPTIONS_TRAN, uic=True)
    time = wave["time"]
    final_start = tstop - 100e-9
    faults, finals = start_faults(
        time, {name: wave[f"i({source})"] for name, source, _ in BIAS_OUTPUTS},
        {name: nominal for name, _, nominal in BIAS_OUTPUTS}, enable, final_start,
        corner.res_scale)
    figures = {f"bias_{name}_ua": final * 1e6 for name, final in finals.items()}
    supply = -charge_between(time, wave["i(Vdd)"], final_start, tstop) / (tstop - final_start)
    off = -level_at(time, wave["i(Vdd)"], 90e-9)
    figures["bias_power_mw"] = supply * corner.vdd * 1e3
    figures["bias_start_faults"] = float(faults)
    figures["_bias_off_ua"] = off * 1e6
    return figures


# ------------------------------------------------------------------------------
# V_CTRL monitor
# ------------------------------------------------------------------------------
def measure_ctrl_mon(corner, folder):
    folder = Path(folder)
    vdd = corner.vdd
    # 2 ps steps: at 5 ps the refbuf input stalls ngspice's step control at ff
    wave = spice.tran(corner, folder, "outer_ctrl_mon", deck("outer_ctrl_mon"), 2e-12, 124e-9,
                      ["v(clk)", "v(vctrl)", "v(lo)", "v(hi)", "i(Vmon)"], options=OPTIONS_TRAN,
                      uic=True)
    time = wave["time"]
    half = vdd / 2
    if level_at(time, wave["v(lo)"], 5e-9) < half or level_at(time, wave["v(hi)"], 5e-9) > half:
        raise BenchError("monitor outputs wrong below the low threshold")
    low = input_at_decision(time, wave["v(clk)"], wave["v(vctrl)"], wave["v(lo)"], half,
                            "fall", 5e-9, 63e-9)
    high = input_at_decision(time, wave["v(clk)"], wave["v(vctrl)"], wave["v(hi)"], half,
                             "rise", 65e-9, 124e-9)
    if level_at(time, wave["v(hi)"], 60e-9) > half or level_at(time, wave["v(lo)"], 120e-9) > half:
        raise BenchError("a monitor output is high outside its own ramp")
    supply = -charge_between(time, wave["i(Vmon)"], 5e-9, 121e-9) / 116e-9
    return {
        "mon_lo_mv": low * 1e3,
        "mon_hi_mv": high * 1e3,
        "mon_power_mw": supply * vdd * 1e3,
    }


# ------------------------------------------------------------------------------
# Reference buffer
# ------------------------------------------------------------------------------
def edge_delays(time, source, output, level, edge, start):
    """Delay from each source crossing after start to the next output crossing."""
    ins = measure.crossings(time, source, level, edge)
    outs = measure.crossings(time, output, level, edge)
    delays = []
    for moment in ins[ins >= start]:
        later = outs[outs > moment]
        if later.size:
            delays.append(later[0] - moment)
    if not delays:
        raise BenchError(f"no {edge} edge passed the buffer")
    return np.array(delays)


def measure_refbuf(corner, folder):
    folder = Path(folder)
    vdd = corner.vdd
    cycles = 4
    tstop = 1e-9 + (cycles + 1) * T_REF
    wave = spice.tran(corner, folder, "outer_refbuf", deck("outer_refbuf"), 1e-12, tstop,
                      ["v(pin)", "v(out)", "i(Vbuf)"], options=OPTIONS_TRAN, uic=True)
    time = wave["time"]
    start = 1e-9 + T_REF / 2
    rise = edge_delays(time, wave["v(pin)"], wave["v(out)"], vdd / 2, "rise", start)
    fall = edge_delays(time, wave["v(pin)"], wave["v(out)"], vdd / 2, "fall", start)
    if np.ptp(rise) > 2e-12 or np.ptp(fall) > 2e-12:
        raise BenchError("buffer delay not settled from cycle to cycle")
    duty = measure.duty(time, wave["v(out)"], vdd / 2, skip=1)
    edges = measure.crossings(time, wave["v(out)"], vdd / 2, "rise")
    span = edges[edges > start]
    if span.size < 2:
        raise BenchError("too few buffer cycles for power")
    supply = -charge_between(time, wave["i(Vbuf)"], span[0], span[-1]) / (span[-1] - span[0])
    return {
        "refbuf_delay_ps": float(np.mean(np.concatenate([rise, fall]))) * 1e12,
        "refbuf_duty_pct": duty * 100,
        "refbuf_power_mw": supply * vdd * 1e3,
        "_refbuf_skew_ps": float(np.mean(rise) - np.mean(fall)) * 1e12,
    }


MEASUREMENTS = {
    "pfd_pump": measure_pfd_pump,
    "vt_ripple": measure_vt_ripple,
    "lf_outer": measure_lf_outer,
    "bias": measure_bias,
    "ctrl_mon": measure_ctrl_mon,
    "refbuf": measure_refbuf,
}


if __name__ == "__main__":
    import corner as corners

    run = corners.current(sys.argv[2] if len(sys.argv) > 2 else "tt_0p70v_25c")
    names = [sys.argv[1]] if len(sys.argv) > 1 and sys.argv[1] != "all" else list(MEASUREMENTS)
    root = corners.ROOT / "build" / "bench" / "outer" / run.name
    for name in names:
        for key, value in MEASUREMENTS[name](run, root / name).items():
            if not key.startswith("_"):
                print(f"{key} = {value:.6g}")
