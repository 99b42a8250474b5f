# ------------------------------------------------------------------------------
# inner.py  Benches and fits for the inner loop's analog blocks
# ------------------------------------------------------------------------------
"""Measurements of fv_conv, ota, ota1, vbuf, loop_int and vref: packet charges,
the C_F trim, OTA1 and its offset trim, SUM's step response, and the shift
bench, clvf_core's net charge per cycle against the divider's timing (k).

Every measure_* function takes a corner and a scratch folder and returns a
dict of figures; keys starting with '_' carry arrays for the model.
"""

import math
import string
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure
import spice

DECKS = Path(__file__).resolve().parent / "decks"
F_REF = 250e6

# trap with some damping: plain trap rings on the V_X buffer at the packet edges
TRAN_OPTIONS = "method=trap xmu=0.4"

# the lock bench's integrating capacitor and SUM's capacitor before cap_scale
C_I1_BENCH = 40e-12
C_S_BENCH = 240e-12
# loop_int's C_I1 and C_S before cap_scale, read by the shift bench through the core
C_I1_CORE = 40e-12
C_S_CORE = 240e-12

# shift bench: divider offsets from the reference, cycles run and cycles skipped
SHIFT_POINTS_S = tuple(np.linspace(-1e-9, 1e-9, 9))
# the charge into SUM settles within 3 cycles of the integrators' release at ss
SHIFT_CYCLES = 11
SHIFT_SKIP = 6
# FLLEN rises in this cycle, so the integrator starts from SUM's level
SHIFT_RELEASE = 2
SHIFT_STEP_S = 3.5e-12
# plain trap: the damped one stalls at the reference buffer's edges in the core
SHIFT_OPTIONS = "method=trap"
SHIFT_REF_START_S = 2e-9
SHIFT_VT_STEP_V = 4e-3
# staircase of shifts in one run, up and back down (stair_plan): a guard shift
# one step below the first holds through the integrators' release and
# STAIR_SKIP cycles; then every later shift holds for STAIR_SETTLE divider
# edges, whose cycles are dropped, and STAIR_MEASURE that are read, up to a
# guard one step above the last and back down. Each read shift is entered once
# by a step up and once by a step down of the same size, so the mean of its two
# readings cancels a step's residue and a drift linear in time (0.014 fC a
# cycle at tt). At ss the second cycle after a 0.25 ns step still carries 2 to
# 12 fC, the third 0.2 to 0.4 fC of either sign, which the mean takes to 0.05
# fC; the release's tail at ss is within 0.05 fC of its level 11 cycles on,
# where the first shift is read. A change of shift is a smooth step of the
# divider's delay, midway between two of its rising edges, with this time
# constant.
STAIR_SKIP = 9
STAIR_SETTLE = 2
STAIR_MEASURE = 1
STAIR_TAU_S = 0.15e-9
# the widest step: the change and its tails fit in the divider's 2 ns low phase
STAIR_MAX_STEP_S = 0.5e-9
# a staircase's cycles are read at this phase after each reference edge: after
# the last divider packet of a +1 ns shift has landed and before the first of a
# -1 ns one, so a change of shift never splits a packet across two cycles
STAIR_SAMPLE_PHASE_S = 2.4e-9
# the integrator is sampled at this phase after each reference edge
SHIFT_SAMPLE_PHASE_S = 3.6e-9
# nominal trim codes: vtrim 8, C_F 16, ostrim 32, level 8
TRIM_CODES = {"T0": 0, "T1": 0, "T2": 0, "T3": 1, "CF0": 0, "CF1": 0, "CF2": 0, "CF3": 0,
              "CF4": 1, "OS0": 0, "OS1": 0, "OS2": 0, "OS3": 0, "OS4": 0, "OS5": 1,
              "L0": 0, "L1": 0, "L2": 0, "L3": 1}
SHIFT_CONTROLS = {"EN": 1, "FLLEN": 1, "PLLEN": 0, "GEAR": 0, "PRE": 0, "F0": 0, "F1": 0,
                  "OSEN": 0, "IG0": 0, "IG1": 0, "IG2": 0, "IG3": 1, **TRIM_CODES}


class FitError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Fits and waveform arithmetic
# ------------------------------------------------------------------------------

def _finite(*arrays):
    out = []
    for array in arrays:
        array = np.asarray(array)
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise FitError("empty or non-finite input")
        out.append(array)
    return out


def fit_integrator_cap(freq, z):
    """Capacitance C of an inverting integrator behind its amplifier's lag,
    z = -1 / (j w C (1 + j w tau)): C is the mean of -Re(1 / (j w z)).

    The lag, OTA1's closed-loop pole, is the model's own (loops.ota1_pole, from
    SUM's step recovery); read into C as well, it counted twice: at ss, where
    that pole sits at 17 MHz, a fit of |z| over 1 to 20 MHz read 66.4 pF where
    the real part reads 55.8 and the same fit below 1 MHz 57.5. The finite dc
    gain, a factor 1 + 1 / (A0 beta) on C, stays in.
    """
    freq, z = _finite(freq, z)
    if freq.shape != z.shape or np.any(freq <= 0):
        raise FitError("frequency and impedance must match and be positive")
    if np.any(z == 0):
        raise FitError("the impedance is zero at some frequency")
    y = 1j * 2 * np.pi * freq * z          # -1 / (C (1 + j w tau))
    c = -float(np.mean(np.real(1.0 / y)))
    if c <= 0:
        raise FitError("response is not an inverting integrator")
    return c


def fit_integrator_zero_pole(freq, h, split=6e6, rounds=6):
    """tau_2, tau_z, tau_p of h = -(1 + s tau_z) / (s tau_2 (1 + s tau_p)).

    Below split, h (1 + s tau_p) s tau_2 + s tau_z = -1 is linear in
    (tau_2, tau_z) for a known tau_p and is solved on real and imaginary parts
    together. Above split, tau_p is the single pole that accounts for the phase
    lag left over, so it lumps the ripple pole with the OTAs' own lag. The two
    steps alternate a fixed number of rounds, starting from tau_p = 0.
    """
    freq, h = _finite(freq, h)
    if freq.shape != h.shape or np.any(freq <= 0):
        raise FitError("frequencies must be positive and match the response")
    low, high = freq < split, freq >= split
    if low.sum() < 3 or high.sum() < 2:
        raise FitError("need three frequencies below split and two above")
    s = 2j * np.pi * freq
    omega = np.abs(s[high])
    tau_p = 0.0
    for _ in range(rounds):
        g = h * (1 + s * tau_p)
        weight = 1.0 / np.abs(g * s)
        cols = np.stack([g * s, s], axis=1)[low] * weight[low, None]
        rhs = -np.ones(low.sum()) * weight[low]
        a = np.concatenate([cols.real, cols.imag])
        b = np.concatenate([rhs.real, rhs.imag])
        (tau_2, tau_z), *_ = np.linalg.lstsq(a, b, rcond=None)
        if tau_2 <= 0 or tau_z <= 0:
            raise FitError(f"fit gave a non-positive time constant: {tau_2}, {tau_z}")
        lag = np.angle(-(1 + s[high] * tau_z) / (s[high] * tau_2) / h[high])
        tau_p = float(np.sum(np.tan(lag) * omega) / np.sum(omega * omega))
        if not tau_p > 0:
            raise FitError("no phase lag above split: the ripple pole is missing")
    return float(tau_2), float(tau_z), tau_p


def gain_steps(gains):
    """Largest relative step between neighbouring codes and the range about code 8, in %.

    gains[k] is the loop gain at code k; the steps must all have one sign.
    """
    (gains,) = _finite(gains)
    if gains.size != 16 or np.any(gains <= 0):
        raise FitError("need 16 positive gains")
    steps = np.diff(gains) / gains[:-1]
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise FitError("gain is not monotonic in the code")
    low, high = gains.min() / gains[8] - 1, gains.max() / gains[8] - 1
    return 100 * float(np.max(np.abs(steps))), 100 * float(min(-low, high))


def net_charge_per_cycle(time, v1, edges, c_int, guard=0.1e-9):
    """Net charge added to the summing node per cycle, from an integrator's output.

    v1 is sampled guard before each edge; an added charge Q lowers v1 by
    Q/c_int, so the result is -c_int times the mean step per cycle.
    """
    time, v1 = measure._check(time, v1)
    (edges,) = _finite(edges)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise FitError("need two or more rising edges in order")
    if edges[0] - guard < time[0] or edges[-1] - guard > time[-1]:
        raise FitError("edge outside the waveform")
    samples = np.interp(edges - guard, time, v1)
    return float(-c_int * (samples[-1] - samples[0]) / (edges.size - 1))


def charge_per_cycle(time, charge, first, period, count):
    """Charge added per cycle, sampled at first + k*period for k = 0..count.

    charge is the running charge into the summing node (the integrating
    capacitor's charge); at the same phase of every cycle the waveform repeats
    but for the net charge, so each increment is one cycle's net charge.
    """
    time, charge = measure._check(time, charge)
    if count < 1 or period <= 0:
        raise FitError("need one cycle or more and a positive period")
    samples_at = first + period * np.arange(count + 1)
    if samples_at[0] < time[0] or samples_at[-1] > time[-1]:
        raise FitError("sample outside the waveform")
    return np.diff(np.interp(samples_at, time, charge))


# an integrator output moving less than this over a run gives no slope to fit
# apart from the slow settling of bias nodes, so the mean is taken
LEVEL_SPAN_V = 10e-3


def charge_at_level(charges, levels, reference, skip):
    """Per-cycle charge at a reference level of the integrator's output.

    The loop is open, so the integrator's output ramps with the net charge and
    OTA1's finite gain moves SUM, and the charge, with it. In lock that output
    sits at VCM; charge against output level is fitted by a line over the
    cycles after skip and read at the reference. Returns the charge there and
    the rms residual of the line. With the output held within LEVEL_SPAN_V
    the cycles give no slope and the mean is taken.
    """
    charges, levels = _finite(charges, levels)
    if charges.shape != levels.shape:
        raise FitError("one level per cycle")
    q, v = charges[skip:], levels[skip:]
    if q.size < 4:
        raise FitError("fewer than four cycles after the start-up")
    if np.ptp(v) < LEVEL_SPAN_V:
        return float(np.mean(q)), float(np.std(q))
    slope, offset = np.polyfit(v - reference, q, 1)
    residual = q - (offset + slope * (v - reference))
    return float(offset), float(np.sqrt(np.mean(residual ** 2)))


def charge_slope(shifts, charges):
    """Least-squares slope of charge against shift and the largest neighbour slope.

    Both are magnitudes; the shifts must rise strictly.
    """
    shifts, charges = _finite(shifts, charges)
    if shifts.shape != charges.shape or shifts.size < 3:
        raise FitError("need three or more matching points")
    if np.any(np.diff(shifts) <= 0):
        raise FitError("shifts must rise strictly")
    slope = np.polyfit(shifts, charges, 1)[0]
    local = np.diff(charges) / np.diff(shifts)
    return float(abs(slope)), float(np.max(np.abs(local)))


def balance_vt(v_low, q_low, v_high, q_high):
    """V_T at which a charge linear in V_T through C_T is zero."""
    v_low, q_low, v_high, q_high = (float(x) for x in _finite([v_low, q_low, v_high, q_high])[0])
    if v_high == v_low or q_high == q_low:
        raise FitError("the two runs do not move the charge: no line to solve")
    if (q_high - q_low) / (v_high - v_low) <= 0:
        raise FitError("charge falls with V_T: C_T's packet has the wrong sign")
    return v_low - q_low * (v_high - v_low) / (q_high - q_low)


def window_charge(time, current, start, stop):
    """Integral of current from start to stop (trapezoidal, with end points interpolated)."""
    time, current = measure._check(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise FitError("window outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.concatenate([[np.interp(start, time, current)], current[inside],
                        [np.interp(stop, time, current)]])
    return float(np.trapezoid(i, t))


def charge_centroid(time, current, start, stop):
    """Mean time of a packet's charge inside [start, stop]."""
    inside = (time >= start) & (time <= stop)
    t, i = time[inside], current[inside]
    if t.size < 3:
        raise FitError("too few samples in the packet window")
    total = np.trapezoid(i, t)
    if total == 0 or not np.isfinite(total):
        raise FitError("no charge in the packet window")
    return float(np.trapezoid(i * t, t) / total)


def clvf_error_pct(q_d, q_f, q_t):
    """Untrimmed ratio error: f_div/f_ref - 1 where the net charge per cycle is zero, in %."""
    for q in (q_d, q_f, q_t):
        if not math.isfinite(q) or q <= 0:
            raise FitError("packet charges must be positive")
    return 100.0 * ((q_f + q_t) / q_d - 1.0)


def sag(time, value, reference):
    """Worst drop of value below reference, in the units of value (positive = below)."""
    time, value = measure._check(time, value)
    if not math.isfinite(reference):
        raise FitError("reference must be finite")
    return float(reference - np.min(value))


def fundamental(time, value, freq, cycles):
    """Amplitude of the component at freq over the last whole cycles.

    A line (offset and drift) and the sine are fitted together by least squares.
    """
    time, value = measure._check(time, value)
    if freq <= 0 or cycles < 1:
        raise FitError("frequency and cycle count must be positive")
    stop = time[-1]
    start = stop - cycles / freq
    if start < time[0]:
        raise FitError("waveform shorter than the cycles asked for")
    grid = np.linspace(start, stop, 200 * cycles, endpoint=False)
    v = np.interp(grid, time, value)
    phase = 2 * np.pi * freq * grid
    basis = np.stack([np.ones_like(grid), grid - start, np.cos(phase), np.sin(phase)], axis=1)
    coef, *_ = np.linalg.lstsq(basis, v, rcond=None)
    return float(math.hypot(coef[2], coef[3]))


def spur_dbc(kvco_hz_per_v, ripple_v, f_ref=F_REF):
    """Narrow-band FM sideband of a control ripple: 20 log10(K_vco A / (2 f_ref))."""
    if kvco_hz_per_v <= 0 or ripple_v <= 0 or f_ref <= 0:
        raise FitError("gain, ripple and reference must be positive")
    return 20 * math.log10(kvco_hz_per_v * ripple_v / (2 * f_ref))


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

# The shift decks' core: the whole clvf_core for the balance, which presets the
# loop's V_T; clvf_inner (clvf_core less the outer loop's blocks, generated from
# it) for the staircase's slope, where the pump is off and V_T forced. The loop
# bench's five-shift staircase at tt (schematic, V_T 354.4 mV) gave k 2.921 fC/ns
# on clvf_core and 2.919 on clvf_inner, every charge within 0.03 fC, for 1077
# and 850 CPU s.
CORE_LINES = {
    "clvf_core": ("Xcore vdd 0 ref_in div vctrl ref lo hi osc vt EN FLLEN PLLEN GEAR PRE F0 F1\n"
                  "+ OSEN IG0 IG1 IG2 IG3 T0 T1 T2 T3 CF0 CF1 CF2 CF3 CF4 OS0 OS1 OS2 OS3 OS4 OS5 "
                  "L0 L1 L2 L3 clvf_core",
                  "clvf_core whole"),
    "clvf_inner": ("Xcore vdd 0 ref_in div vctrl ref osc vt EN FLLEN F0 F1\n"
                   "+ OSEN IG0 IG1 IG2 IG3 T0 T1 T2 T3 CF0 CF1 CF2 CF3 CF4 OS0 OS1 OS2 OS3 OS4 OS5 "
                   "L0 L1 L2 L3 clvf_inner",
                   "clvf_inner: clvf_core less the PFD, pump, outer filter and control monitor"),
}


def _core(name):
    line, note = CORE_LINES[name]
    return {"core": line, "core_note": note}


def _deck(name, **values):
    return string.Template((DECKS / f"{name}.cir").read_text()).substitute(values)


def _clock(name, node, delay, high=1.98e-9, period=4e-9, edge=20e-12):
    """A 0/VDD clock through 50 Ohm with real edges."""
    return (f"V{name} {node}_src 0 pulse(0 {{vdd}} {delay:.6g} {edge:.3g} {edge:.3g} "
            f"{high:.6g} {period:.6g})\nR{name} {node}_src {node} 50\n")


def open_loop_figures(freq, gain_db, phase_rad):
    """DC gain (dB), unity-gain frequency (Hz, log-interpolated) and phase margin
    (degrees) of an open-loop ac sweep; the gain must cross 0 dB inside it."""
    freq, gain_db, phase_rad = _finite(freq, gain_db, phase_rad)
    if gain_db[0] < 20 or gain_db[-1] > 0:
        raise FitError("open-loop gain does not cross 0 dB in the sweep")
    k = int(np.argmax(gain_db < 0))
    ugf = np.exp(np.interp(0, [-gain_db[k - 1], -gain_db[k]], np.log(freq[k - 1:k + 1])))
    phase = np.unwrap(phase_rad) * 180 / np.pi
    return float(gain_db[0]), float(ugf), float(180 - (phase[0] - np.interp(ugf, freq, phase)))


def measure_ota(corner, folder):
    """GBW into 2 pF and 20 pF, dc gain, input noise at 10 MHz and power of one OTA."""
    out = {}
    for load in ("2p", "20p"):
        body = _deck("inner_ota", load=load)
        r = spice.run_deck(corner, folder, f"inner_ota_ac_{load}", body,
                           "ac dec 40 1k 10G", ["vdb(out)", "vp(out)"])
        dc_gain, ugf, margin = open_loop_figures(r["scale"], r["vdb(out)"], r["vp(out)"])
        key = "" if load == "2p" else "_20pf"
        out[f"ota_gbw{key}_mhz"] = float(ugf / 1e6)
        out[f"ota_pm{key}_deg"] = float(margin)
        if load == "2p":
            out["ota_dc_gain_db"] = dc_gain
    body = _deck("inner_ota", load="2p")
    r = spice.run_deck(corner, folder, "inner_ota_noise", body, "noise v(out) Vac dec 10 1meg 100meg",
                       ["inoise_spectrum"], extra_control="setplot noise1")
    out["ota_noise_nv_rthz"] = float(np.interp(1e7, r["scale"], r["inoise_spectrum"]) * 1e9)
    r = spice.run_deck(corner, folder, "inner_ota_op", body, "op", ["i(Vdd)"])
    out["ota_power_mw"] = float(-r["i(Vdd)"][0] * corner.vdd * 1e3)
    return out


def measure_vbuf(corner, folder):
    """Offset at the V_X load (3.3 mA), output noise at 10 MHz and power."""
    body = _deck("inner_vbuf", iload="3.3m")
    r = spice.run_deck(corner, folder, "inner_vbuf_op", body, "op", ["v(out)", "v(in)", "i(Vdd)"])
    out = {"vbuf_offset_mv": float((r["v(out)"][0] - r["v(in)"][0]) * 1e3),
           "vbuf_power_mw": float(-r["i(Vdd)"][0] * corner.vdd * 1e3)}
    r = spice.run_deck(corner, folder, "inner_vbuf_noise", body, "noise v(out) Vin dec 10 1meg 100meg",
                       ["onoise_spectrum"], extra_control="setplot noise1")
    out["vbuf_noise_nv_rthz"] = float(np.interp(1e7, r["scale"], r["onoise_spectrum"]) * 1e9)
    return out


def measure_loop_int(corner, folder):
    """C_I1, tau_2, tau_z, the ripple pole, the igain steps and power, from ac runs."""
    body = _deck("inner_loopint", ig0=0, ig1=0, ig2=0, ig3="{vdd}")
    vectors = ["real(v(xli.v1))", "imag(v(xli.v1))", "real(v(vctrl))", "imag(v(vctrl))"]
    r = spice.run_deck(corner, folder, "inner_loopint_ac", body, "ac dec 20 100k 1G", vectors)
    freq = r["scale"]
    v1 = r["real(v(xli.v1))"] + 1j * r["imag(v(xli.v1))"]
    vc = r["real(v(vctrl))"] + 1j * r["imag(v(vctrl))"]
    # the bench drives 1 A ac into SUM, so v1 is the integrator's impedance
    band = (freq >= 1e6) & (freq <= 2e7)
    c_i1 = fit_integrator_cap(freq[band], v1[band])
    band = (freq >= 2e5) & (freq <= 1e8)
    tau_2, tau_z, tau_p = fit_integrator_zero_pole(freq[band], vc[band] / v1[band])
    out = {"li_ci1_pf": c_i1 * 1e12, "li_tau2_ns": tau_2 * 1e9, "li_tauz_ns": tau_z * 1e9,
           "li_ripple_pole_mhz": 1e-6 / (2 * np.pi * tau_p)}
    gains = []
    for code in range(16):
        bits = {f"ig{i}": ("{vdd}" if (code >> i) & 1 else 0) for i in range(4)}
        body_code = _deck("inner_loopint", **bits)
        r = spice.run_deck(corner, folder, "inner_loopint_ig", body_code, "ac lin 1 1meg 1meg",
                           ["mag(v(vctrl))", "mag(v(xli.v1))"])
        gains.append(r["mag(v(vctrl))"][0] / r["mag(v(xli.v1))"][0])
    step, span = gain_steps(np.array(gains))
    out["li_igain_step_pct"] = step
    out["li_igain_range_pct"] = span
    out["_li_igain_gains"] = np.array(gains) / gains[8]
    r = spice.run_deck(corner, folder, "inner_loopint_op", body, "op", ["i(Vdd)"])
    out["li_power_mw"] = float(-r["i(Vdd)"][0] * corner.vdd * 1e3)
    return out


def _edges(result, node, vdd):
    return measure.crossings(result["time"], result[node], vdd / 2, "rise")


def _code_sources(prefix, width, code):
    """0/VDD sources for a binary code, bit 0 first, on nodes prefix0.."""
    return "\n".join(f"V{prefix}{i} {prefix}{i} 0 {'{vdd}' if (code >> i) & 1 else 0}"
                     for i in range(width))


def _packets(corner, folder, name, cf_code=16):
    """Packets one at a time on an ideal summing node: the run and its charges."""
    vdd = corner.vdd
    slow = 2 / F_REF
    body = _deck("inner_conv", ref=_clock("ref", "ref", 1e-9, high=slow / 2, period=slow),
                 div=_clock("div", "div", 1e-9 + slow / 2, high=0.8e-9, period=slow),
                 cf=_code_sources("cf", 5, cf_code), code=cf_code)
    r = spice.tran_retried(corner, folder, name, body, 5e-12, 4 * slow,
                   ["v(ref)", "v(div)", "i(Vsum)", "i(Vvtb)", "v(vx)", "v(vtb)"], options=TRAN_OPTIONS,
                   refuse_source_stepping=True)
    t = r["time"]
    refs = _edges(r, "v(ref)", vdd)[1:]
    divs = _edges(r, "v(div)", vdd)[1:]
    refs, divs = refs[refs + slow / 2 < t[-1]], divs[divs + slow / 2 < t[-1]]
    if refs.size < 2 or divs.size < 2:
        raise FitError("clock edges missing in the packet run")
    lead = 0.1e-9
    q_ref = np.array([window_charge(t, r["i(Vsum)"], e - lead, e + slow / 2 - lead) for e in refs])
    q_d = np.array([-window_charge(t, r["i(Vsum)"], e - lead, e + slow / 2 - lead) for e in divs])
    q_t = np.array([window_charge(t, r["i(Vvtb)"], e - lead, e + slow / 2 - lead) for e in refs])
    q_d, q_t = float(np.mean(q_d)), float(np.mean(q_t))
    q_f = float(np.mean(q_ref)) - q_t
    return r, refs, q_d, q_f, q_t


def cf_trim_steps(ratios):
    """Mean step and the range either side of code 16, in % of the ratio at code 16.

    ratios maps codes 0, 16 and 31 to the converter's ratio; the ratio must
    rise with the code.
    """
    if set(ratios) != {0, 16, 31}:
        raise FitError("need the ratio at codes 0, 16 and 31")
    r0, r16, r31 = (ratios[k] for k in (0, 16, 31))
    _finite([r0, r16, r31])
    if not r0 < r16 < r31:
        raise FitError("ratio does not rise with the C_F code")
    step = 100 * (r31 - r0) / 31 / r16
    return step, 100 * min(1 - r0 / r16, r31 / r16 - 1)


def measure_cf_trim(corner, folder):
    """The converter's ratio (Q_F + Q_T)/Q_D at C_F codes 0, 16 and 31, the
    three runs side by side (the lock range waits for this table)."""
    def ratio(code):
        _, _, q_d, q_f, q_t = _packets(corner, folder, f"inner_conv_cf{code}", code)
        return (q_f + q_t) / q_d

    codes = (0, 16, 31)
    with ThreadPoolExecutor(max_workers=len(codes)) as pool:
        ratios = dict(zip(codes, pool.map(ratio, codes)))
    step, span = cf_trim_steps(ratios)
    return {"conv_cf_step_pct": step, "conv_cf_range_pct": span,
            "conv_ratio_cf0": ratios[0], "conv_ratio_cf16": ratios[16], "conv_ratio_cf31": ratios[31]}


def measure_converter(corner, folder, kvco_hz_per_v=4e9, spur=True):
    """Packet charges, V_X sag, untrimmed ratio error, power and, with spur, the
    converter spur. The lock V_T the spur run starts from (_spur_vtlock_v) comes
    from the run in lock either way."""
    vdd = corner.vdd
    period = 1 / F_REF

    # packets one at a time on an ideal summing node
    r, refs, q_d, q_f, q_t = _packets(corner, folder, "inner_conv")
    t = r["time"]
    lead = 0.1e-9
    slow = 2 * period
    after = t > refs[0]
    vx = float(np.mean(r["v(vx)"][after]))
    vtb = float(np.mean(r["v(vtb)"][after]))
    delay = float(np.mean([charge_centroid(t, r["i(Vsum)"], e - lead, e + slow / 2 - lead) - e
                           for e in refs]))
    out = {"conv_qd_pc": q_d * 1e12, "conv_qf_pc": q_f * 1e12, "conv_qt_pc": q_t * 1e12,
           "conv_vx_mv": vx * 1e3, "conv_vt_mv": vtb * 1e3, "conv_delay_ns": delay * 1e9}

    # in lock on OTA1: net charge per cycle into SUM, on C_I1 and C_S, after
    # three cycles of start-up
    cycles = 8
    body = _deck("inner_convlock", ref=_clock("ref", "ref", 1e-9),
                 div=_clock("div", "div", 1e-9, high=0.8e-9))
    r = spice.tran_retried(corner, folder, "inner_convlock", body, 5e-12, (cycles + 1.5) * period,
                   ["v(ref)", "v(v1)", "v(sum)", "v(vx)", "v(vtb)", "i(Vconv)", "i(Vvref)"],
                   options=TRAN_OPTIONS, refuse_source_stepping=True)
    t = r["time"]
    refs = _edges(r, "v(ref)", vdd)
    # a charge Q into SUM lowers v1 - (1 + C_S/C_I1) V_SUM by Q / C_I1
    lowered = r["v(v1)"] - (1 + C_S_BENCH / C_I1_BENCH) * r["v(sum)"]
    q_net = net_charge_per_cycle(t, lowered, refs[3:], C_I1_BENCH * corner.cap_scale)
    after = t > refs[1]
    vtb_lock = float(np.mean(r["v(vtb)"][after]))
    vx_lock = float(np.mean(r["v(vx)"][after]))
    out["vx_sag_mv"] = 1e3 * sag(t[after], r["v(vx)"][after], float(r["v(vx)"][0]))
    out["conv_power_mw"] = float(-np.mean(r["i(Vconv)"][after]) * vdd * 1e3)
    out["vref_power_mw"] = float(-np.mean(r["i(Vvref)"][after]) * vdd * 1e3)
    # the middle of the taps is V_T0 = V_X; C_T's charge scales with V_TB
    q_net_mid = q_net + q_t * (vx_lock / vtb_lock - 1)
    out["clvf_error_pct"] = clvf_error_pct(q_d, q_d + q_net_mid - q_t, q_t)
    out["_conv_vx_v"] = vx_lock
    out["_conv_vtb_v"] = vtb_lock

    # spur: loop_int in lock, edges aligned, V_TB at the lock value
    v_lock = vtb_lock * (1 - q_net / q_t)
    out["_spur_vtlock_v"] = v_lock
    if not spur:
        return out
    return {**out, **measure_converter_spur(corner, folder, kvco_hz_per_v, v_lock)}


def measure_converter_spur(corner, folder, kvco_hz_per_v, vt_lock_v):
    """The converter spur: loop_int in lock with REF and DIV aligned, V_TB at the
    converter run's lock value vt_lock_v (its '_spur_vtlock_v'), V_CTRL loaded by
    the ring's control input, the window monitor and the wire; the 250 MHz ripple
    of V_CTRL times kvco_hz_per_v, the largest band gain."""
    if not (np.isfinite(vt_lock_v) and 0 < vt_lock_v < corner.vdd):
        raise RuntimeError(f"the spur run needs a lock V_T inside the supply, not {vt_lock_v!r}")
    period = 1 / F_REF
    body = _deck("inner_spur", ref=_clock("ref", "ref", 1e-9),
                 div=_clock("div", "div", 1e-9, high=0.8e-9), vtlock=f"{vt_lock_v:.6f}")
    cycles = 8
    r = spice.tran_retried(corner, folder, "inner_spur", body, 5e-12, (cycles + 2) * period,
                   ["v(vctrl)", "v(ref)"], options=TRAN_OPTIONS, refuse_source_stepping=True)
    ripple = fundamental(r["time"], r["v(vctrl)"], F_REF, cycles)
    return {"spur_fv_dbc": spur_dbc(kvco_hz_per_v, ripple), "_spur_ripple_v": ripple}


def _controls(levels, release=None):
    """Static control levels through 1 kOhm, with 5 fF of pin, as the loop bench does.

    With release set, FLLEN is held low (integrators reset) until that time,
    then rises in 20 ps.
    """
    lines = ["Vhi_ctl ctl_hi 0 {vdd}"]
    for pin, level in levels.items():
        if pin == "FLLEN" and release is not None:
            lines.append(f"V_{pin} {pin}_src 0 pwl(0 0 {release:.6g} 0 {release + 20e-12:.6g} {{vdd}})")
            lines += [f"R_{pin} {pin} {pin}_src 1k", f"C_{pin} {pin} 0 5f"]
            continue
        lines += [f"R_{pin} {pin} {'ctl_hi' if level else '0'} 1k", f"C_{pin} {pin} 0 5f"]
    return "\n".join(lines)


def _smooth_clock(name, first_rise_s, edge_s, freq=F_REF):
    """0/VDD square wave as a tanh of a sine, edge_s from 10 to 90 %, held low before."""
    sharpness = 2.197 / (2 * np.pi * freq * edge_s)
    start = first_rise_s - 1 / (4 * freq)
    wave = (f"{{vdd}}*0.5*(1+tanh({sharpness:.4f}*"
            f"sin({2 * np.pi * freq:.9g}*(time-{first_rise_s:.9e}))))")
    return f"B{name} {name} 0 V = 'time < {start:.9e} ? 0 : {wave}'"


def stair_visits(shifts):
    """The shifts a staircase run holds in turn, and the point each reads (None
    for a guard): a guard one step below the first, the shifts up, a guard one
    step above the last, the shifts back down. The shifts must rise strictly."""
    shifts = [float(x) for x in shifts]
    if len(shifts) < 2:
        raise FitError("need two shifts or more")
    if np.any(np.diff(shifts) <= 0) or not np.all(np.isfinite(shifts)):
        raise FitError("shifts must be finite and rise strictly")
    low = 2 * shifts[0] - shifts[1]
    high = 2 * shifts[-1] - shifts[-2]
    visits = [low] + shifts + [high] + shifts[::-1]
    count = len(shifts)
    points = [None] + list(range(count)) + [None] + list(range(count - 1, -1, -1))
    return visits, points


def stair_plan(shifts, release=SHIFT_RELEASE, skip=STAIR_SKIP, settle=STAIR_SETTLE,
               measure_count=STAIR_MEASURE):
    """The divider edges of a staircase run up and back down (stair_visits): for
    each visit its shift, the point it reads, its first edge and the cycles
    (windows) read for it, and the number of reference cycles run.

    Divider edge m comes at REF_START + m * period + the shift of its visit; the
    cycle window j runs from the sample STAIR_SAMPLE_PHASE_S after reference edge
    j to the one after edge j + 1 and holds divider edge j + 1 for shifts of
    -1..+1 ns. The first visit (the low guard) holds for the release cycles and
    the skipped ones; each later one for settle + measure_count edges, the last
    measure_count of them read (none for the high guard).
    """
    visits, points = stair_visits(shifts)
    if measure_count < 1 or settle < 0 or skip < 0 or release < 1:
        raise FitError("need one read cycle or more and no negative count")
    lengths = [release + skip] + [settle + measure_count] * (len(visits) - 1)
    starts = [int(x) for x in np.concatenate([[0], np.cumsum(lengths)[:-1]])]
    ends = starts[1:] + [starts[-1] + lengths[-1]]
    windows = [[] if point is None else list(range(end - measure_count - 1, end - 1))
               for end, point in zip(ends, points)]
    return {"visits": visits, "points": points, "starts": starts, "windows": windows,
            "cycles": ends[-1] + 1}


def stair_delay(shifts, starts, ref_start, period=1 / F_REF, tau=STAIR_TAU_S):
    """Expression of the divider's delay: smooth steps in the middle of the divider's
    low phase, between the falling edge after the last rise of one shift and the
    first rise of the next (a step across an edge would add or drop one)."""
    if np.any(np.abs(np.diff(shifts)) > STAIR_MAX_STEP_S * (1 + 1e-9)):
        raise FitError(f"a step of shift wider than {STAIR_MAX_STEP_S * 1e9:g} ns")
    terms = [f"{shifts[0]:.6e}"]
    for i in range(1, len(shifts)):
        last_rise = ref_start + (starts[i] - 1) * period + shifts[i - 1]
        at = last_rise + 0.75 * period + 0.5 * (shifts[i] - shifts[i - 1])
        terms.append(f"{shifts[i] - shifts[i - 1]:.6e}*0.5*(1+tanh((time-{at:.9e})/{tau:.3e}))")
    return "+".join(terms)


def _moving_clock(name, first_rise_s, edge_s, delay_expr, first_delay_s, freq=F_REF):
    """_smooth_clock with its edges moved by a delay that is an expression of time,
    first_delay_s at the start; held low until a quarter period before its first
    rise."""
    sharpness = 2.197 / (2 * np.pi * freq * edge_s)
    start = first_rise_s + first_delay_s - 1 / (4 * freq)
    wave = (f"{{vdd}}*0.5*(1+tanh({sharpness:.4f}*"
            f"sin({2 * np.pi * freq:.9g}*(time-{first_rise_s:.9e}-({delay_expr})))))")
    return f"B{name} {name} 0 V = 'time < {start:.9e} ? 0 : {wave}'"


SHIFT_VECTORS = ["v(xcore.xint.v1)", "v(xcore.sum)", "v(xcore.vx)", "v(xcore.vtb)", "v(xcore.vcm)"]


def shift_figures(r, cycles, c_i1, c_s, skip=SHIFT_SKIP):
    """Net charge per cycle at the integrator's lock level (VCM), and the charge pulse.

    r holds the shift run's vectors with 'time'.
    """
    period = 1 / F_REF
    t = r["time"]
    # charge into SUM: on C_I1 and on C_S. C_I1's alone would also carry C_S's
    # charge as SUM settles on OTA1's slow pole, some 100 fC a cycle at ss
    charge = c_i1 * (r["v(xcore.sum)"] - r["v(xcore.xint.v1)"]) + c_s * r["v(xcore.sum)"]
    first = SHIFT_REF_START_S + SHIFT_SAMPLE_PHASE_S
    per_cycle = charge_per_cycle(t, charge, first, period, cycles - 1)
    at = first + period * np.arange(cycles)
    v1 = np.interp(at, t, r["v(xcore.xint.v1)"])
    v1_cycle = 0.5 * (v1[1:] + v1[:-1])
    vcm = float(np.mean(r["v(xcore.vcm)"]))
    q_lock, residual = charge_at_level(per_cycle, v1_cycle, vcm, skip)
    # the phase detector: the charge pulse into SUM around the last reference
    # edge, from 1.2 ns before it, where no packet of either side runs, to
    # 2.8 ns after; its area grows by the divider's packet per second of shift
    into_sum = charge
    edge = SHIFT_REF_START_S + (cycles - 1) * period
    window = (t >= edge - 1.2e-9) & (t <= edge + 2.8e-9)
    base = np.interp(edge - 1.2e-9, t, into_sum)
    pulse = float(np.trapezoid(into_sum[window] - base, t[window]))
    late = t > SHIFT_REF_START_S + (skip + 1) * period
    return {"per_cycle": per_cycle, "charge": q_lock, "residual": residual, "pulse": pulse,
            "sum": float(np.mean(r["v(xcore.sum)"][late])),
            "vx": float(np.mean(r["v(xcore.vx)"][late])),
            "vtb": float(np.mean(r["v(xcore.vtb)"][late]))}


def _shift_run(corner, folder, name, shift_s, vt_v, cycles, step_s, levels, skip=SHIFT_SKIP):
    """One shift run of the core at a divider shift and a forced V_T."""
    period = 1 / F_REF
    # the integrators start from reset, released just before a sample
    release = SHIFT_REF_START_S + SHIFT_SAMPLE_PHASE_S + (SHIFT_RELEASE - 1) * period - 0.2e-9
    body = _deck("inner_shift", ref_start=f"{SHIFT_REF_START_S * 1e9:g} ns",
                 shift=f"{shift_s * 1e9:+.3f} ns",
                 ref_source=_smooth_clock("refsrc", SHIFT_REF_START_S, 30e-12),
                 div_source=_smooth_clock("divsrc", SHIFT_REF_START_S + shift_s, 20e-12),
                 vt=f"{vt_v:.6f}", controls=_controls(levels, release), **_core("clvf_core"))
    tstop = SHIFT_REF_START_S + (cycles + 1) * period
    r = spice.tran_retried(corner, folder, name, body, step_s, tstop, SHIFT_VECTORS,
                           options=SHIFT_OPTIONS)
    return shift_figures(r, cycles, C_I1_CORE * corner.cap_scale, C_S_CORE * corner.cap_scale, skip)


def stair_figures(r, plan, shifts, c_i1, c_s):
    """Net charge per cycle at each shift of a staircase run: the mean of its
    reading going up and its reading going down (each the mean of its read
    cycles), their difference (up minus down), the spread of the read cycles,
    and the mean charge pulse around the last reference edge of each reading."""
    period = 1 / F_REF
    t = r["time"]
    charge = c_i1 * (r["v(xcore.sum)"] - r["v(xcore.xint.v1)"]) + c_s * r["v(xcore.sum)"]
    first = SHIFT_REF_START_S + STAIR_SAMPLE_PHASE_S
    per_cycle = charge_per_cycle(t, charge, first, period, plan["cycles"] - 1)
    readings = {index: [] for index in range(len(shifts))}
    for visit, (point, windows) in enumerate(zip(plan["points"], plan["windows"])):
        if point is None:
            continue
        if point >= len(shifts) or abs(plan["visits"][visit] - shifts[point]) > 1e-15:
            raise FitError("the plan's visits do not match the shifts")
        readings[point].append(windows)
    points = []
    for index, shift in enumerate(shifts):
        if len(readings[index]) != 2:
            raise FitError(f"shift {index} is not read once up and once down")
        values, pulses, spans = [], [], []
        for windows in readings[index]:
            values.append(float(np.mean(per_cycle[windows])))
            edge = SHIFT_REF_START_S + (windows[-1] + 1) * period
            window = (t >= edge - 1.2e-9) & (t <= edge + 2.8e-9)
            base = np.interp(edge - 1.2e-9, t, charge)
            pulses.append(float(np.trapezoid(charge[window] - base, t[window])))
            spans.append((t >= first + windows[0] * period)
                         & (t <= first + (windows[-1] + 1) * period))
        span = spans[0] | spans[1]
        cycles = per_cycle[readings[index][0] + readings[index][1]]
        points.append({"shift": shift, "charge": float(np.mean(values)),
                       "up": values[0], "down": values[1], "updown": values[0] - values[1],
                       "residual": float(np.std(cycles)),
                       "pulse": float(np.mean(pulses)),
                       "per_cycle": cycles,
                       "sum": float(np.mean(r["v(xcore.sum)"][span])),
                       "vx": float(np.mean(r["v(xcore.vx)"][span])),
                       "vtb": float(np.mean(r["v(xcore.vtb)"][span]))})
    return points


def _stair_deck(corner, shifts, vt_v, levels, plan, core="clvf_inner"):
    """The staircase run's deck and stop time."""
    period = 1 / F_REF
    release = SHIFT_REF_START_S + SHIFT_SAMPLE_PHASE_S + (SHIFT_RELEASE - 1) * period - 0.2e-9
    visits = plan["visits"]
    delay = stair_delay(visits, plan["starts"], SHIFT_REF_START_S)
    body = _deck("inner_shift", ref_start=f"{SHIFT_REF_START_S * 1e9:g} ns",
                 shift=" then ".join(f"{x * 1e9:+.3f}" for x in visits) + " ns in turn",
                 ref_source=_smooth_clock("refsrc", SHIFT_REF_START_S, 30e-12),
                 div_source=_moving_clock("divsrc", SHIFT_REF_START_S, 20e-12, delay,
                                           visits[0]),
                 vt=f"{vt_v:.6f}", controls=_controls(levels, release), **_core(core))
    return body, SHIFT_REF_START_S + (plan["cycles"] + 1) * period


def _stair_run(corner, folder, name, shifts, vt_v, step_s, levels, core="clvf_inner"):
    """One run of the core through every shift up and back down, at a forced V_T."""
    plan = stair_plan(shifts)
    body, tstop = _stair_deck(corner, shifts, vt_v, levels, plan, core)
    r = spice.tran_retried(corner, folder, name, body, step_s, tstop, SHIFT_VECTORS,
                           options=SHIFT_OPTIONS)
    return stair_figures(r, plan, shifts, C_I1_CORE * corner.cap_scale,
                         C_S_CORE * corner.cap_scale)


def measure_balance(corner, folder, vt_guess=None, cycles=SHIFT_CYCLES, step_s=SHIFT_STEP_S,
                    levels=None, skip=SHIFT_SKIP):
    """Balance V_T of clvf_core: two runs at zero shift, V_T SHIFT_VT_STEP_V apart,
    side by side; the charge is linear in V_T through C_T. The first half of
    measure_shift, which the loop bench runs alone for its V_T preset."""
    folder = Path(folder)
    levels = dict(SHIFT_CONTROLS if levels is None else levels)
    v_low = corner.vdd / 2 * 0.985 if vt_guess is None else vt_guess
    v_high = v_low + SHIFT_VT_STEP_V
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(_shift_run, corner, folder, f"inner_shift_vt{k}", 0.0, v,
                            cycles, step_s, levels, skip) for k, v in enumerate((v_low, v_high))]
        runs = [{**job.result(), "vt": v} for job, v in zip(jobs, (v_low, v_high))]
    q_low, q_high = runs[0]["charge"], runs[1]["charge"]
    v_bal = balance_vt(v_low, q_low, v_high, q_high)
    return {
        "conv_balance_vt_mv": v_bal * 1e3,
        "conv_vt_slope_fc_per_mv": (q_high - q_low) / (v_high - v_low) * 1e15 * 1e-3,
        "_balance_runs": runs,
    }


def measure_shift(corner, folder, vt_guess=None, shifts=SHIFT_POINTS_S,
                  cycles=SHIFT_CYCLES, step_s=SHIFT_STEP_S, levels=None, skip=SHIFT_SKIP,
                  balance=None):
    """Net charge per reference cycle against the divider's shift, on clvf_core.

    The core runs with its own converter, integrators, V_T buffer and wiring,
    the inner loop open, V_T forced at the VT pin. Each run holds the
    integrators in reset for two cycles, then reads the net charge of each
    later cycle from C_I1's voltage at one phase, and takes it at the
    integrator's lock level, VCM (charge_at_level). Two runs at zero shift,
    V_T SHIFT_VT_STEP_V apart, give the balance V_T (the charge is linear in
    V_T through C_T); the shift points then run at that V_T as one staircase
    run (stair_plan): the divider's delay steps through the shifts up and
    back down, and each shift's charge is the mean of its reading going up
    and its reading going down; the integrator's output moves well under
    LEVEL_SPAN_V over the run, so no level fit is needed. Figures: the
    least-squares slope k, the largest slope between neighbouring points, the
    balance V_T, the charge left at zero shift, the largest rms spread of a
    point's cycles, the largest difference of a point's two readings, C_T's
    charge per mV of V_T and the phase detector's gain (the charge pulse into
    SUM grows by the DIV packet per second of shift). A balance already measured
    (measure_balance) is taken as it is.
    """
    folder = Path(folder)
    levels = dict(SHIFT_CONTROLS if levels is None else levels)
    if balance is None:
        balance = measure_balance(corner, folder, vt_guess, cycles, step_s, levels, skip)
    runs = balance["_balance_runs"]
    v_bal = balance["conv_balance_vt_mv"] * 1e-3
    points = _stair_run(corner, folder, "inner_shift_stair", list(shifts), v_bal, step_s, levels)
    charges = np.array([p["charge"] for p in points])
    residuals = np.array([p["residual"] for p in points + runs])
    k, k_local = charge_slope(np.array(shifts), charges)
    phase_gain = np.polyfit(np.array(shifts), [p["pulse"] for p in points], 1)[0]
    zero = int(np.argmin(np.abs(np.array(shifts))))
    return {
        "conv_k_fc_per_ns": k * 1e15 * 1e-9,
        "conv_k_local_max_fc_per_ns": k_local * 1e15 * 1e-9,
        "conv_balance_vt_mv": v_bal * 1e3,
        "conv_balance_check_fc": float(charges[zero]) * 1e15,
        "conv_shift_residual_fc": float(np.max(residuals)) * 1e15,
        "conv_stair_updown_max_fc": float(np.max(np.abs([p["updown"] for p in points]))) * 1e15,
        "conv_vt_slope_fc_per_mv": balance["conv_vt_slope_fc_per_mv"],
        "conv_phase_gain_pc": float(abs(phase_gain)) * 1e12,
        "conv_shift_sum_mv": points[zero]["sum"] * 1e3,
        "conv_shift_vx_mv": points[zero]["vx"] * 1e3,
        "_shift_dt_s": np.array(shifts),
        "_shift_charge_c": charges,
        "_shift_cycles_c": np.array([p["per_cycle"] for p in points]),
        "_shift_updown_c": np.array([p["updown"] for p in points]),
    }


def offset_trim(offsets):
    """Mean step, the step at the middle carry and the range either side of code 32, in V.

    offsets maps codes 0, 31, 32, 33 and 63 to the input offset; it must rise
    with the code.
    """
    if set(offsets) != {0, 31, 32, 33, 63}:
        raise FitError("need the offset at codes 0, 31, 32, 33 and 63")
    o = {code: float(value) for code, value in offsets.items()}
    _finite(list(o.values()))
    if not o[0] < o[31] < o[32] < o[33] < o[63]:
        raise FitError("offset does not rise with the code")
    lsb = (o[63] - o[0]) / 63
    return lsb, o[32] - o[31], min(o[63] - o[32], o[32] - o[0])


def measure_ota1(corner, folder):
    """OTA1 in its real load: dc gain, GBW, phase margin, input noise, power, offset trim."""
    body = _deck("inner_ota1", os=_code_sources("os", 6, 32), code=32)
    r = spice.run_deck(corner, folder, "inner_ota1_ac", body, "ac dec 40 1k 10G",
                       ["vdb(out)", "vp(out)"])
    dc_gain, ugf, margin = open_loop_figures(r["scale"], r["vdb(out)"], r["vp(out)"])
    out = {"ota1_gain_db": dc_gain, "ota1_gbw_mhz": ugf / 1e6, "ota1_pm_deg": margin}
    r = spice.run_deck(corner, folder, "inner_ota1_noise", body,
                       "noise v(out) Vac dec 10 1meg 100meg", ["inoise_spectrum"],
                       extra_control="setplot noise1")
    out["ota1_noise_nv_rthz"] = float(np.interp(1e7, r["scale"], r["inoise_spectrum"]) * 1e9)
    offsets = {}
    for code in (0, 31, 32, 33, 63):
        body = _deck("inner_ota1", os=_code_sources("os", 6, code), code=code)
        r = spice.run_deck(corner, folder, f"inner_ota1_op{code}", body, "op",
                           ["v(out)", "v(vx)", "i(Vdd)"])
        offsets[code] = float(r["v(out)"][0] - r["v(vx)"][0])
        if code == 32:
            out["ota1_power_mw"] = float(-r["i(Vdd)"][0] * corner.vdd * 1e3)
            out["ota1_offset_mv"] = offsets[code] * 1e3
    lsb, carry, span = offset_trim(offsets)
    out.update({"ota1_trim_lsb_mv": lsb * 1e3, "ota1_trim_carry_mv": carry * 1e3,
                "ota1_trim_range_mv": span * 1e3})
    return out


# SUM step bench: pulse start and the two charges
SUMSTEP_AT_S = 6e-9
SUMSTEP_SMALL_C = 0.5e-12
SUMSTEP_PACKET_C = 7e-12


def recovery_fit(time, value, start, final):
    """Amplitude at start and time constant of value decaying toward final.

    ln|value - final| is fitted by a line from start over the part above 5 %
    of the first deviation; the deviation must keep one sign and shrink.
    """
    time, value = measure._check(time, value)
    after = time >= start
    t, dev = time[after], value[after] - final
    if t.size < 5 or dev[0] == 0:
        raise FitError("no deviation after the step")
    sign = np.sign(dev[0])
    keep = sign * dev > 0.05 * abs(dev[0])
    stop = int(np.argmin(keep)) if not np.all(keep) else keep.size
    if stop < 5:
        raise FitError("the deviation vanishes at once")
    slope, offset = np.polyfit(t[:stop] - start, np.log(sign * dev[:stop]), 1)
    if slope >= 0:
        raise FitError("the deviation does not decay")
    return float(sign * np.exp(offset)), float(-1 / slope)


def measure_sum_step(corner, folder):
    """SUM's capacitance, its closed-loop recovery time constant and OTA1's slew rate."""
    codes = "\n".join([_code_sources("cf", 5, 16), _code_sources("os", 6, 32)])
    out = {}
    for name, charge in (("small", SUMSTEP_SMALL_C), ("packet", SUMSTEP_PACKET_C)):
        body = _deck("inner_sumstep", codes=codes, charge=f"{charge * 1e12:g} pC",
                     current=f"{charge / 60e-12:.6g}")
        r = spice.tran_retried(corner, folder, f"inner_sumstep_{name}", body, 2e-12, 30e-9,
                               ["v(sum)", "v(xli.v1)"], options="method=trap")
        t = r["time"]
        if name == "small":
            before = float(np.interp(SUMSTEP_AT_S - 0.1e-9, t, r["v(sum)"]))
            final = float(r["v(sum)"][-1])
            late = t > SUMSTEP_AT_S + 70e-12
            peak = float(t[late][np.argmax(np.abs(r["v(sum)"][late] - final))])
            # the jump is read at its peak, within 40 ps of the pulse's end,
            # before OTA1 has moved; the decay from there gives the time constant
            jump = float(np.interp(peak, t, r["v(sum)"])) - before
            _, tau = recovery_fit(t, r["v(sum)"], peak, final)
            out["li_sum_pf"] = charge / jump * 1e12
            out["sum_recovery_ns"] = tau * 1e9
            # what is left 24 ns on: mostly the integrators' release moving SUM (0.5 mV
            # over some 300 ns at tt, doc/failures/loop-settle-start-state.md), not
            # OTA1's response to the step
            out["sum_tail_uv"] = (final - before) * 1e6
        else:
            window = (t > SUMSTEP_AT_S) & (t < SUMSTEP_AT_S + 10e-9)
            slope = np.gradient(r["v(xli.v1)"][window], t[window])
            out["ota1_slew_v_per_ns"] = float(np.max(np.abs(slope))) * 1e-9
    return out
