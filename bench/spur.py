# ------------------------------------------------------------------------------
# spur.py  Reference spurs: a detector-and-pump bench and a converter bench
# ------------------------------------------------------------------------------
"""The two spur rows from two smaller benches, and the same rows on the core.

V_T reaches the ring only through the V_T buffer, C_T, the converter and both
integrators, so both rows are read on V_CTRL, each times the ring's largest
band gain.

The detector-and-pump bench (outer.measure_vt_ripple) holds refbuf, pfd,
cpump, lf_outer and the V_T buffer with the converter's sampling on V_TB, in
lock: V_T's periodic ripple there is everything that moves V_T in lock (the
pump's pulses and the sampling's kick back through the buffer). The converter
bench (decks/spur_conv.cir) holds refbuf, vref, fv_conv, loop_int and the V_T
buffer on the core's wiring, in lock at 250 MHz with edges aligned, V_T
forced. It runs three times: V_T constant (its V_CTRL ripple gives the
converter's spur), V_T carrying the pump bench's ripple, referred to the same
reference edges (the difference of V_CTRL's 250 MHz phasors gives the pump's
spur), and V_T constant again at a step 5 % shorter, whose difference from
the first is what numerics alone make. The pump's spur is printed from the
larger of its difference and that floor, so it is never below what the runs
resolve; the converter's from the larger of its two constant-V_T runs.

measure_pump_spur makes both rows on the whole clvf_core instead (pump on,
off, and off at the shorter step), outside CI.
"""

import math
import string
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import loop
import outer
import spice

DECKS = Path(__file__).resolve().parent / "decks"
F_REF_HZ = 250e6
T_REF_S = 1.0 / F_REF_HZ
REF_DELAY_S = 1e-9
WARM_CYCLES = 2
CYCLES = 6
# 2 ps, not the core's 3.5 ps: a 3.5 ps run at tt read the converter's ripple at
# 384 uV against 178 uV at 2 ps (that run also started the latches set, so the
# two causes are not separated)
STEP_S = 2e-12
FLOOR_STEP_RATIO = 0.95
PER_CYCLE = 256
# harmonics of V_T's ripple replayed in the converter bench: to 8 GHz, four
# steps of the run a period at the highest
HARMONICS = 32
# the replayed ripple's fundamental must match the pump bench's this closely
REPLAY_TOLERANCE = 0.02
CORE_PINS = ("EN", "FLLEN", "PLLEN", "GEAR", "PRE", "F0", "F1", "OSEN",
             "IG0", "IG1", "IG2", "IG3", "T0", "T1", "T2", "T3",
             "CF0", "CF1", "CF2", "CF3", "CF4", "OS0", "OS1", "OS2", "OS3", "OS4", "OS5",
             "L0", "L1", "L2", "L3")
# the converter bench's pins: the core's less the pump's and the bias's
CONVERTER_PINS = tuple(pin for pin in CORE_PINS if pin not in ("EN", "PLLEN", "GEAR", "PRE"))
CORE_RUN = ("spur_core: clvf_core with REF_IN and DIV aligned at 250 MHz, V_T at the converter's "
            "balance, pump on and off, V_CTRL's 250 MHz phasors times the largest band gain, "
            "transistors")


class SpurError(ValueError):
    pass


def _window(time, value, freq, cycles, origin):
    """The last whole cycles of a waveform on a fine grid, its drift line taken
    off, and the grid's start. With origin, the cycles are whole periods
    counted from origin."""
    try:
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise SpurError("waveform is not numbers") from None
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise SpurError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SpurError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise SpurError("time must rise strictly")
    if not freq > 0 or int(cycles) != cycles or cycles < 2:
        raise SpurError("frequency must be positive and cycles a whole number of two or more")
    cycles = int(cycles)
    if origin is None:
        start = time[-1] - cycles / freq
    else:
        if not math.isfinite(origin):
            raise SpurError("origin must be finite")
        # a hair of tolerance: a run's last point may fall a rounding short of a period
        whole = math.floor((time[-1] - origin) * freq + 1e-6)
        start = origin + (whole - cycles) / freq
    if start < time[0] - 1e-6 / freq:
        raise SpurError("waveform shorter than the cycles asked for")
    grid = start + np.arange(PER_CYCLE * cycles) / (PER_CYCLE * freq)
    sample = np.interp(grid, time, value)
    means = sample.reshape(cycles, PER_CYCLE).mean(axis=1)
    centres = start + (np.arange(cycles) + 0.5) / freq
    slope, offset = np.polyfit(centres, means, 1)
    # the cycle means of a line sampled on this grid sit half a step before the centre
    sample = sample - (offset + slope * (grid + 0.5 / (PER_CYCLE * freq)))
    return grid, sample, start


def phasor(time, value, freq, cycles, origin=None):
    """Complex amplitude (peak) at freq over the last whole cycles of a waveform.

    A straight line through the cycle means is taken off first, so the node's
    slow drift does not leak into the result. The phase is that of a cosine
    from the window's start, which both runs of a pair share; with origin, from
    origin, and the window is whole periods after it.
    """
    grid, sample, start = _window(time, value, freq, cycles, origin)
    zero = start if origin is None else origin
    return complex(2 * np.mean(sample * np.exp(-2j * np.pi * freq * (grid - zero))))


def folded(time, value, freq, cycles, origin):
    """The mean cycle of a waveform's last whole cycles after origin, drift line
    off: PER_CYCLE points from one reference edge to the next."""
    if origin is None:
        raise SpurError("a folded ripple needs the reference edge it is timed from")
    _, sample, _ = _window(time, value, freq, cycles, origin)
    return sample.reshape(int(cycles), PER_CYCLE).mean(axis=0)


def periodic_ripple(time, value, freq, cycles, origin, harmonics=HARMONICS):
    """A waveform's ripple folded into one period after origin: the complex
    amplitudes (peak, cosine phase from origin) of harmonics 1..harmonics of
    the mean cycle, drift line off, and the rms of what lies above them.

    The ripple is sum_k Re(c_k exp(j 2 pi k freq (t - origin))).
    """
    if int(harmonics) != harmonics or not 1 <= harmonics < PER_CYCLE // 2:
        raise SpurError(f"harmonics must be whole, 1 to {PER_CYCLE // 2 - 1}")
    spectrum = np.fft.rfft(folded(time, value, freq, cycles, origin)) / PER_CYCLE
    coefficients = 2 * spectrum[1:int(harmonics) + 1]
    rest = 2 * spectrum[int(harmonics) + 1:]
    # the Nyquist bin holds its whole amplitude once
    rest[-1] /= 2
    rest_rms = math.sqrt(float(np.sum(np.abs(rest[:-1]) ** 2) / 2 + abs(rest[-1]) ** 2))
    return coefficients, rest_rms


def ripple_expression(level, coefficients, freq, origin):
    """A B-source expression: level plus the ripple of periodic_ripple's
    coefficients, timed from origin. A sum of cosines has no breakpoints."""
    coefficients = np.asarray(coefficients, dtype=complex)
    if coefficients.ndim != 1 or coefficients.size < 1 or not np.all(np.isfinite(coefficients)):
        raise SpurError("ripple coefficients must be a finite 1-D array")
    if not (math.isfinite(level) and freq > 0 and math.isfinite(origin)):
        raise SpurError("ripple level, frequency and origin must be finite")
    terms = [f"{level:.9g}"]
    for k, c in enumerate(coefficients, start=1):
        terms.append(f"({abs(c):.6e})*cos({2 * math.pi * k * freq:.9e}*(time-({origin:.9e}))"
                     f"+({np.angle(c):.9f}))")
    return "+".join(terms)


def contribution(phasor_with, phasor_without):
    """Amplitude of what the one run has and the other lacks, at the same frequency."""
    for value in (phasor_with, phasor_without):
        if not isinstance(value, complex) or not (math.isfinite(value.real)
                                                  and math.isfinite(value.imag)):
            raise SpurError("phasors must be finite complex numbers")
    return abs(phasor_with - phasor_without)


def spur_dbc(kvco_hz_per_v, amplitude_v, f_ref_hz=F_REF_HZ):
    """Narrow-band FM sideband of a control ripple: 20 log10(K_vco A / (2 f_ref))."""
    if not (kvco_hz_per_v > 0 and amplitude_v > 0 and f_ref_hz > 0):
        raise SpurError("spur needs a positive gain, ripple and reference")
    return 20 * math.log10(kvco_hz_per_v * amplitude_v / (2 * f_ref_hz))


def resolved(pump_v, floor_v):
    """The pump's ripple if the runs resolve it, else the floor; and whether they do."""
    if not (math.isfinite(pump_v) and math.isfinite(floor_v)) or pump_v < 0 or floor_v < 0:
        raise SpurError("ripples must be finite and not negative")
    return max(pump_v, floor_v), pump_v > 2 * floor_v


def combine(kvco_hz_per_v, without, with_ripple, again):
    """Both spurs from V_CTRL's 250 MHz phasors: V_T without the pump's ripple,
    with it, and without it at the shorter step.

    The pump's spur is the larger of its contribution and the floor; the
    converter's the larger of the two runs without the pump's ripple.
    """
    pump = contribution(with_ripple, without)
    floor = contribution(again, without)
    ripple, clear = resolved(pump, floor)
    converter = max(abs(without), abs(again))
    return {
        "spur_pfdcp_dbc": spur_dbc(kvco_hz_per_v, ripple),
        "spur_fv_dbc": spur_dbc(kvco_hz_per_v, converter),
        "spur_pump_resolved": int(clear),
        "spur_pump_floor_uv": floor * 1e6,
        "spur_pump_ripple_uv": pump * 1e6,
        "spur_conv_ripple_uv": converter * 1e6,
    }


# ------------------------------------------------------------------------------
# the converter bench
# ------------------------------------------------------------------------------
def converter_levels(controls=None):
    """The loop bench's static controls (or the controls given) on the converter
    bench's pins."""
    levels = dict(loop.CONTROLS if controls is None else controls)
    missing = [pin for pin in CONVERTER_PINS if pin not in levels]
    if missing:
        raise SpurError("the loop's controls lack converter pins: " + " ".join(missing))
    return {pin: levels[pin] for pin in CONVERTER_PINS}


def converter_deck(corner, vt_v, vctrl_v, ripple=None, levels=None):
    """The converter bench with V_T at vt_v, plus the pump bench's ripple if given
    (its coefficients, timed from the first reference edge)."""
    if ripple is None:
        vt_source, note = f"Vvt vt 0 {vt_v:.6f}", f"{vt_v * 1e3:.3f} mV"
    else:
        vt_source = f"Bvt vt 0 V = '{ripple_expression(vt_v, ripple, F_REF_HZ, REF_DELAY_S)}'"
        note = (f"{vt_v * 1e3:.3f} mV plus the pump bench's ripple, {len(ripple)} harmonics "
                "from the first reference edge")
    presets = {"vctrl": vctrl_v, "xint.v1": corner.vdd / 2, "xint.v2": vctrl_v,
               "xint.zc": vctrl_v, "sum": corner.vdd / 2}
    return string.Template((DECKS / "spur_conv.cir").read_text()).substitute(
        ref_start=f"{REF_DELAY_S * 1e9:g} ns", vt_note=note,
        reference="\n".join(loop.reference_lines(REF_DELAY_S)),
        controls="\n".join(loop.control_lines(converter_levels(levels))),
        vt_source=vt_source, presets=loop.ic_line(presets))


CONVERTER_VECTORS = ["v(vctrl)", "v(vt)", "v(vtb)", "v(ref)"]


def converter_run(corner, folder, name, vt_v, vctrl_v, ripple=None, step=STEP_S, levels=None):
    tstop = REF_DELAY_S + (WARM_CYCLES + CYCLES) * T_REF_S
    return spice.tran_retried(corner, folder, name,
                              converter_deck(corner, vt_v, vctrl_v, ripple, levels),
                              step, tstop, CONVERTER_VECTORS)


def _vector(run, name):
    """One vector of a run with its time; a missing one fails."""
    if not isinstance(run, dict) or "time" not in run or name not in run:
        raise SpurError(f"a run lacks {name} or its time")
    return run["time"], run[name]


def spur_figures(kvco_hz_per_v, pump, runs):
    """Both rows from the pump bench's result and the converter bench's runs
    'off', 'on' and 'floor'; the ripple replayed in 'on' must be the pump
    bench's in size and timing."""
    wave = pump.get("_vt_wave") if isinstance(pump, dict) else None
    if wave is None or "_vt_drift_mv" not in pump:
        raise SpurError("the pump bench's result lacks its waveforms or drift")
    if set(runs) != {"off", "on", "floor"}:
        raise SpurError("the converter bench needs its runs off, on and floor")

    def at_ref(run, name):
        return phasor(*_vector(run, name), F_REF_HZ, CYCLES, REF_DELAY_S)

    _, rest = periodic_ripple(*_vector(wave, "v(vt)"), F_REF_HZ, CYCLES, REF_DELAY_S)
    vt_pump, vt_replay = at_ref(wave, "v(vt)"), at_ref(runs["on"], "v(vt)")
    if not abs(vt_replay - vt_pump) <= REPLAY_TOLERANCE * abs(vt_pump):
        raise SpurError(f"V_T's replayed ripple {abs(vt_replay) * 1e6:.3g} uV is not the pump "
                        f"bench's {abs(vt_pump) * 1e6:.3g} uV in size or timing")
    off, on, again = (at_ref(runs[name], "v(vctrl)") for name in ("off", "on", "floor"))
    time, vctrl = _vector(runs["off"], "v(vctrl)")
    return {
        **combine(kvco_hz_per_v, off, on, again),
        "spur_vt_ripple_uv": abs(vt_pump) * 1e6,
        "spur_vt_ripple_rest_uv": rest * 1e6,
        "spur_vtb_ripple_pump_uv": abs(at_ref(wave, "v(vtb)")) * 1e6,
        "spur_vtb_ripple_conv_uv": abs(at_ref(runs["off"], "v(vtb)")) * 1e6,
        "spur_vt_drift_mv": float(pump["_vt_drift_mv"]),
        "spur_vctrl_drift_mv": float(vctrl[-1] - vctrl[0]) * 1e3,
    }


def measure_spur(corner, folder, kvco_hz_per_v, vt_v, vctrl_v=None, levels=None):
    """spur_fv_dbc and spur_pfdcp_dbc from the converter bench and the pump bench.

    The pump bench and the converter bench's constant-V_T run go side by side,
    then the run with the pump bench's ripple and the floor run. kvco_hz_per_v
    is the largest band gain; vt_v the converter's balance V_T, at which both
    benches run; vctrl_v V_CTRL's preset (mid-supply unless given); levels the
    converter bench's static controls (the loop bench's nominal codes unless
    given).
    """
    folder = Path(folder)
    vctrl_v = corner.vdd / 2 if vctrl_v is None else vctrl_v
    with ThreadPoolExecutor(max_workers=2) as pool:
        pump_job = pool.submit(outer.measure_vt_ripple, corner, folder / "pump", vt_v,
                               warm=WARM_CYCLES, cycles=CYCLES, step=STEP_S,
                               ref_start=REF_DELAY_S)
        off_job = pool.submit(converter_run, corner, folder, "spur_conv_off", vt_v, vctrl_v,
                              levels=levels)
        pump = pump_job.result()
        ripple, _ = periodic_ripple(*_vector(pump["_vt_wave"], "v(vt)"), F_REF_HZ, CYCLES,
                                    REF_DELAY_S)
        on_job = pool.submit(converter_run, corner, folder, "spur_conv_on", vt_v, vctrl_v,
                             ripple, levels=levels)
        again_job = pool.submit(converter_run, corner, folder, "spur_conv_floor", vt_v, vctrl_v,
                                None, STEP_S * FLOOR_STEP_RATIO, levels)
        runs = {"off": off_job.result(), "on": on_job.result(), "floor": again_job.result()}
    return spur_figures(kvco_hz_per_v, pump, runs)


# ------------------------------------------------------------------------------
# the same rows on the whole core, outside CI
# ------------------------------------------------------------------------------
def core_levels(pump_on, controls=None):
    """The loop bench's static controls (or the controls given) with the pump on or
    off; every core pin set."""
    levels = dict(loop.CONTROLS if controls is None else controls)
    missing = [pin for pin in CORE_PINS if pin not in levels]
    if missing:
        raise SpurError("the loop's controls lack core pins: " + " ".join(missing))
    levels.update({"PLLEN": 1 if pump_on else 0, "PRE": 0, "GEAR": 0})
    return levels


def deck(corner, vt_v, vctrl_v, pump_on, controls=None):
    """clvf_core alone, REF_IN from the pin source, DIV a copy of the buffered REF."""
    presets = {"vt": vt_v, "xcore.xlf.c1top": vt_v, "vctrl": vctrl_v,
               "xcore.xint.v1": corner.vdd / 2, "xcore.xint.v2": vctrl_v,
               "xcore.xint.zc": vctrl_v, "xcore.sum": corner.vdd / 2}
    levels = core_levels(pump_on, controls)
    return "\n".join([
        f"* pump spur: clvf_core, PLLEN = {levels['PLLEN']}, edges aligned",
        "Vdd vdd 0 {vdd}",
        *loop.reference_lines(REF_DELAY_S),
        *loop.control_lines(levels),
        "Xcore vdd 0 ref_in div vctrl ref lo hi osc vt " + " ".join(CORE_PINS) + " clvf_core",
        # DIV's edges on the buffered reference's, as in lock
        "Bdiv divsrc 0 V = 'v(ref)'",
        "Rdiv divsrc div 10",
        "Cdiv div 0 5f",
        "Cring vctrl 0 20f",
        loop.ic_line(presets),
    ])


def pump_runs(corner, folder, vt_v, vctrl_v, controls=None):
    """V_CTRL with the pump on, off, and off again at a shorter step; two at a time."""
    folder = Path(folder)
    tstop = REF_DELAY_S + (WARM_CYCLES + CYCLES) * T_REF_S
    vectors = ["v(vctrl)", "v(vt)", "v(ref)", "v(div)"]
    plans = {"on": (True, STEP_S), "off": (False, STEP_S),
             "floor": (False, STEP_S * FLOOR_STEP_RATIO)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(spice.tran_retried, corner, folder, f"pump_{name}",
                                  deck(corner, vt_v, vctrl_v, pump_on, controls), step, tstop,
                                  vectors)
                for name, (pump_on, step) in plans.items()}
        return {name: job.result() for name, job in jobs.items()}


def measure_pump_spur(corner, folder, kvco_hz_per_v, vt_v, vctrl_v=None, levels=None):
    """spur_pfdcp_dbc and spur_fv_dbc on the core's own wiring (make spur-core).

    spur_pfdcp_dbc comes from the larger of the pump's ripple and the numerical
    floor; spur_pump_resolved says whether the pump's stood above twice the floor.
    spur_fv_dbc from the pump-off run (V_T floating on the filter).

    kvco_hz_per_v is the largest band gain; vt_v the converter's balance V_T;
    vctrl_v V_CTRL's preset (mid-supply unless given); levels the static
    controls (the loop bench's nominal codes unless given).
    """
    vctrl_v = corner.vdd / 2 if vctrl_v is None else vctrl_v
    runs = pump_runs(corner, Path(folder), vt_v, vctrl_v, levels)
    on, off, again = (phasor(runs[name]["time"], runs[name]["v(vctrl)"], F_REF_HZ, CYCLES)
                      for name in ("on", "off", "floor"))
    pump = contribution(on, off)
    floor = contribution(again, off)
    ripple, clear = resolved(pump, floor)
    vt_on = phasor(runs["on"]["time"], runs["on"]["v(vt)"], F_REF_HZ, CYCLES)
    return {
        "spur_pfdcp_dbc": spur_dbc(kvco_hz_per_v, ripple),
        "spur_pump_resolved": int(clear),
        "spur_pump_floor_uv": floor * 1e6,
        "spur_fv_dbc": spur_dbc(kvco_hz_per_v, abs(off)),
        "spur_pump_ripple_uv": pump * 1e6,
        "spur_conv_ripple_uv": abs(off) * 1e6,
        "spur_vt_ripple_uv": abs(vt_on) * 1e6,
        "spur_vt_drift_mv": float(runs["on"]["v(vt)"][-1] - runs["on"]["v(vt)"][0]) * 1e3,
        "spur_vctrl_drift_mv": float(runs["off"]["v(vctrl)"][-1]
                                     - runs["off"]["v(vctrl)"][0]) * 1e3,
    }
