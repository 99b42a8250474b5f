# ------------------------------------------------------------------------------
# spur.py  Reference spurs through the core's own wiring
# ------------------------------------------------------------------------------
"""The pump's reference spur through the path it really takes.

V_T reaches the ring only through C_T, the converter and both integrators, so
the pump's spur is read on V_CTRL of clvf_core, not on V_T. Two runs of the
core's own wiring, REF_IN and DIV at 250 MHz with edges aligned and V_T preset
to the converter's balance, differ only in PLLEN: the pump's contribution is
the difference of V_CTRL's phasors at 250 MHz over whole periods, and the
pump-off run alone gives the converter's own spur. A third run, pump off at a
step 5 % shorter, gives the difference that numerics alone make; the spur is
printed from the larger of the two, so it is never below what the runs can
resolve.
"""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import loop
import spice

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
CORE_PINS = ("EN", "FLLEN", "PLLEN", "GEAR", "PRE", "F0", "F1", "OSEN",
             "IG0", "IG1", "IG2", "IG3", "T0", "T1", "T2", "T3",
             "CF0", "CF1", "CF2", "CF3", "CF4", "OS0", "OS1", "OS2", "OS3", "OS4", "OS5",
             "L0", "L1", "L2", "L3")


class SpurError(ValueError):
    pass


def phasor(time, value, freq, cycles):
    """Complex amplitude (peak) at freq over the last whole cycles of a waveform.

    A straight line through the cycle means is taken off first, so the node's
    slow drift does not leak into the result. The phase is that of a cosine
    from the window's start, which both runs of a pair share.
    """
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
    start = time[-1] - cycles / freq
    if start < time[0]:
        raise SpurError("waveform shorter than the cycles asked for")
    grid = start + np.arange(PER_CYCLE * cycles) / (PER_CYCLE * freq)
    sample = np.interp(grid, time, value)
    means = sample.reshape(cycles, PER_CYCLE).mean(axis=1)
    centres = start + (np.arange(cycles) + 0.5) / freq
    slope, offset = np.polyfit(centres, means, 1)
    # the cycle means of a line sampled on this grid sit half a step before the centre
    sample = sample - (offset + slope * (grid + 0.5 / (PER_CYCLE * freq)))
    return complex(2 * np.mean(sample * np.exp(-2j * np.pi * freq * (grid - start))))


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


def core_levels(pump_on):
    """The loop bench's static controls with the pump on or off; every core pin set."""
    levels = dict(loop.CONTROLS)
    missing = [pin for pin in CORE_PINS if pin not in levels]
    if missing:
        raise SpurError("the loop's controls lack core pins: " + " ".join(missing))
    levels.update({"PLLEN": 1 if pump_on else 0, "PRE": 0, "GEAR": 0})
    return levels


def deck(corner, vt_v, vctrl_v, pump_on):
    """clvf_core alone, REF_IN from the pin source, DIV a copy of the buffered REF."""
    presets = {"vt": vt_v, "xcore.xlf.c1top": vt_v, "vctrl": vctrl_v,
               "xcore.xint.v1": corner.vdd / 2, "xcore.xint.v2": vctrl_v,
               "xcore.xint.zc": vctrl_v, "xcore.sum": corner.vdd / 2}
    levels = core_levels(pump_on)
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


def pump_runs(corner, folder, vt_v, vctrl_v):
    """V_CTRL with the pump on, off, and off again at a shorter step; two at a time."""
    folder = Path(folder)
    tstop = REF_DELAY_S + (WARM_CYCLES + CYCLES) * T_REF_S
    vectors = ["v(vctrl)", "v(vt)", "v(ref)", "v(div)"]
    plans = {"on": (True, STEP_S), "off": (False, STEP_S),
             "floor": (False, STEP_S * FLOOR_STEP_RATIO)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(spice.tran_retried, corner, folder, f"pump_{name}",
                                  deck(corner, vt_v, vctrl_v, pump_on), step, tstop, vectors)
                for name, (pump_on, step) in plans.items()}
        return {name: job.result() for name, job in jobs.items()}


def resolved(pump_v, floor_v):
    """The pump's ripple if the runs resolve it, else the floor; and whether they do."""
    if not (math.isfinite(pump_v) and math.isfinite(floor_v)) or pump_v < 0 or floor_v < 0:
        raise SpurError("ripples must be finite and not negative")
    return max(pump_v, floor_v), pump_v > 2 * floor_v


def measure_pump_spur(corner, folder, kvco_hz_per_v, vt_v, vctrl_v=None):
    """spur_pfdcp_dbc and spur_fv_dbc on the core's own wiring.

    spur_pfdcp_dbc comes from the larger of the pump's ripple and the numerical
    floor; spur_pump_resolved says whether the pump's stood above twice the floor.

    kvco_hz_per_v is the largest band gain; vt_v the converter's balance V_T;
    vctrl_v V_CTRL's preset (mid-supply unless given).
    """
    vctrl_v = corner.vdd / 2 if vctrl_v is None else vctrl_v
    runs = pump_runs(corner, Path(folder), vt_v, vctrl_v)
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
