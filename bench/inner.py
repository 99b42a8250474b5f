# ------------------------------------------------------------------------------
# inner.py  Benches and fits for the inner loop's analog blocks
# ------------------------------------------------------------------------------
"""Measurements of fv_conv, ota, vbuf, loop_int and vref, and the inner-loop
settling run with the behavioural oscillator and divider.

Every measure_* function takes a corner and a scratch folder and returns a
dict of figures; keys starting with '_' carry arrays for the model.
"""

import math
import string
from pathlib import Path

import numpy as np

import measure
import spice

DECKS = Path(__file__).resolve().parent / "decks"
F_REF = 250e6

# trap with some damping: plain trap rings on the V_X buffer at the packet edges
TRAN_OPTIONS = "method=trap xmu=0.4"

# the bench's integrating capacitor before cap_scale
C_I1_BENCH = 40e-12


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
    """Capacitance C of an ideal inverting integrator z = -1/(j w C), least squares."""
    freq, z = _finite(freq, z)
    if freq.shape != z.shape or np.any(freq <= 0):
        raise FitError("frequency and impedance must match and be positive")
    y = 1j * 2 * np.pi * freq * z          # ideally -1/C
    inv_c = -np.real(np.vdot(y, np.ones_like(y)) / y.size)
    if inv_c <= 0:
        raise FitError("response is not an inverting integrator")
    return 1.0 / inv_c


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

def _deck(name, **values):
    return string.Template((DECKS / f"{name}.cir").read_text()).substitute(values)


def _clock(name, node, delay, high=1.98e-9, period=4e-9, edge=20e-12):
    """A 0/VDD clock through 50 Ohm with real edges."""
    return (f"V{name} {node}_src 0 pulse(0 {{vdd}} {delay:.6g} {edge:.3g} {edge:.3g} "
            f"{high:.6g} {period:.6g})\nR{name} {node}_src {node} 50\n")


def measure_ota(corner, folder):
    """GBW into 2 pF and 20 pF, dc gain, input noise at 10 MHz and power of one OTA."""
    out = {}
    for load in ("2p", "20p"):
        body = _deck("inner_ota", load=load)
        r = spice.run_deck(corner, folder, f"inner_ota_ac_{load}", body,
                           "ac dec 40 1k 10G", ["vdb(out)", "vp(out)"])
        freq, gain = r["scale"], r["vdb(out)"]
        if gain[0] < 20 or gain[-1] > 0:
            raise FitError("open-loop gain does not cross 0 dB in the sweep")
        k = int(np.argmax(gain < 0))
        ugf = np.exp(np.interp(0, [-gain[k - 1], -gain[k]], np.log(freq[k - 1:k + 1])))
        phase = np.unwrap(r["vp(out)"]) * 180 / np.pi
        margin = 180 - (phase[0] - np.interp(ugf, freq, phase))
        key = "" if load == "2p" else "_20pf"
        out[f"ota_gbw{key}_mhz"] = float(ugf / 1e6)
        out[f"ota_pm{key}_deg"] = float(margin)
        if load == "2p":
            out["ota_dc_gain_db"] = float(gain[0])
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


def measure_converter(corner, folder, kvco_hz_per_v=4e9):
    """Packet charges, V_X sag, untrimmed ratio error, power and the converter spur."""
    vdd = corner.vdd
    period = 1 / F_REF

    # packets one at a time on an ideal summing node
    slow = 2 * period
    body = _deck("inner_conv", ref=_clock("ref", "ref", 1e-9, high=slow / 2, period=slow),
                 div=_clock("div", "div", 1e-9 + slow / 2, high=0.8e-9, period=slow))
    r = spice.tran_retried(corner, folder, "inner_conv", body, 5e-12, 4 * slow,
                   ["v(ref)", "v(div)", "i(Vsum)", "i(Vvtb)", "v(vx)", "v(vtb)"], options=TRAN_OPTIONS)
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
    after = t > refs[0]
    vx = float(np.mean(r["v(vx)"][after]))
    vtb = float(np.mean(r["v(vtb)"][after]))
    delay = float(np.mean([charge_centroid(t, r["i(Vsum)"], e - lead, e + slow / 2 - lead) - e
                           for e in refs]))
    out = {"conv_qd_pc": q_d * 1e12, "conv_qf_pc": q_f * 1e12, "conv_qt_pc": q_t * 1e12,
           "conv_vx_mv": vx * 1e3, "conv_vt_mv": vtb * 1e3, "conv_delay_ns": delay * 1e9}

    # in lock on OTA1: net charge per cycle from the drift of v1
    cycles = 5
    body = _deck("inner_convlock", ref=_clock("ref", "ref", 1e-9),
                 div=_clock("div", "div", 1e-9, high=0.8e-9))
    r = spice.tran_retried(corner, folder, "inner_convlock", body, 5e-12, (cycles + 1.5) * period,
                   ["v(ref)", "v(v1)", "v(vx)", "v(vtb)", "i(Vconv)", "i(Vvref)"],
                   options=TRAN_OPTIONS)
    t = r["time"]
    refs = _edges(r, "v(ref)", vdd)
    q_net = net_charge_per_cycle(t, r["v(v1)"], refs[1:], C_I1_BENCH * corner.cap_scale)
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
    body = _deck("inner_spur", ref=_clock("ref", "ref", 1e-9),
                 div=_clock("div", "div", 1e-9, high=0.8e-9), vtlock=f"{v_lock:.6f}")
    cycles = 8
    r = spice.tran_retried(corner, folder, "inner_spur", body, 5e-12, (cycles + 2) * period,
                   ["v(vctrl)", "v(ref)"], options=TRAN_OPTIONS)
    ripple = fundamental(r["time"], r["v(vctrl)"], F_REF, cycles)
    out["spur_fv_dbc"] = spur_dbc(kvco_hz_per_v, ripple)
    out["_spur_ripple_v"] = ripple
    out["_spur_vtlock_v"] = v_lock
    return out
