# ------------------------------------------------------------------------------
# noise.py  Random jitter estimate by source
# ------------------------------------------------------------------------------
"""Integrated random jitter at the output, 10 kHz to 100 MHz, by source.

These are estimates from simulated sensitivities and device noise, never a
noiseless run's jitter. ngspice has no periodic noise analysis and its devices
are silent in a transient, so each source is a one-sided density from a block
run at the corner (`.noise` at the circuit's bias, or kT), entered at the
circuit's own injection point with the circuit's own gain, and carried to the
output phase by the loop transfers of loops.py. The output phase spectrum
S_phi(f) is one-sided in rad^2/Hz, so the rms jitter is

    sigma_t = sqrt( integral S_phi df ) / (2 pi f_out).

A block run gives a source as figures["_nsd_<source>"] = {"f_hz", "asd",
"unit", "points"}, points being ((injection point, gain), ...); where one
density enters at two points (the V_X buffer: OTA1's reference and the packet
path) the transfers add coherently with their signed gains; the part of a
density above f_ref / 2 that a once-a-cycle sample folds into the band is a
source of its own, uncorrelated with the rest. The ring's source
is its free-running phase noise from the ring_noise run (impulse sensitivity
and .noise at bias points along the cycle). A source whose block run is
missing fails the estimate: a total with a source left out would be wrong.
"""

import math

import numpy as np

from . import loops
from .numeric import log_grid, s_of, trapezoid
from .params import ParamError

F_LOW_HZ = 10e3
F_HIGH_HZ = 100e6
POINTS_PER_DECADE = 100

# Every source of the estimate, with the block run that gives it
SOURCES = {
    "ota1": "noise_front",          # OTA1's own devices, at its input
    "ota1_dac": "noise_front",      # OTA1's offset trim DAC and R_os, at its input
    "vx": "noise_front",            # the V_X buffer: OTA1's reference and the packet path
    "vx_alias": "noise_front",      # V_X's noise above f_ref / 2, folded by the packets
    "vcm": "noise_front",           # VCM at OTA2's reference input, referred to v1
    "ota2": "noise_front",          # OTA2, referred to v1
    "r2_mux": "noise_front",        # R_2's string and gain mux, referred to v1
    "rz": "noise_front",            # R_z, referred to v1
    "level_div": "noise_packet",    # the DIV packets' end level (common gates' gate node)
    "level_ref": "noise_packet",    # the REF packets' end level
    "kt_c": "noise_packet",         # kT/C of every packet capacitor
    "vt_buf": "noise_outer",        # the V_T buffer as C_T samples it
    "filter_r": "noise_outer",      # the outer filter's R
    "pump": "noise_outer",          # the charge pump into V_T
    "dpump": "noise_outer",         # the damping pump into SUM
    "refbuf": "noise_outer",        # reference buffer edges
    "pfd": "noise_outer",           # PFD edges
    "divider": "noise_outer",       # divider edges
    "outbuf": "noise_outer",        # output buffer edges
    "ring": "ring_noise",           # the ring's free-running phase noise
}
RING_FIGURES = ("ring_l1mhz_dbc_hz", "ring_flicker_corner_mhz")

# Injection point -> the unit its density is in
POINT_UNITS = {
    "ota1_input": "V/rtHz",
    "sum_current": "A/rtHz",
    "v1": "V/rtHz",
    "vt": "V/rtHz",
    "filter_r": "V/rtHz",
    "pump_current": "A/rtHz",
    "ref_time": "s/rtHz",
    "pfd_time": "s/rtHz",
    "div_time": "s/rtHz",
    "out_time": "s/rtHz",
}


def grid():
    return log_grid(F_LOW_HZ, F_HIGH_HZ, POINTS_PER_DECADE)


def jitter_ps(p, s_phi, f_hz):
    """rms jitter in ps from a one-sided output phase spectrum in rad^2/Hz."""
    return math.sqrt(trapezoid(s_phi, f_hz)) / (2 * math.pi * p.f_out_hz) * 1e12


# ------------------------------------------------------------------------------
# Paths to the output phase, per unit at each injection point
# ------------------------------------------------------------------------------
def path_sum_current(p, f_hz):
    """Output phase per ampere into SUM: the charge the packets would bring,
    clvf_phase / (f_ref C_T) (a V_T packet is f_ref C_T a volt), inside the outer loop."""
    return loops.clvf_phase(p, f_hz) / (p.f_ref_hz * p.c_t_f) * loops.outer_error(p, f_hz)


def front_end_capacitance_f(p):
    """C_S + C_I1: every capacitance on SUM with the integrating capacitor."""
    return p.c_sum_f + p.c_i1_f


def front_end_gain_rad_per_v(p):
    """In-band output phase per volt at OTA1's input: 2 pi N (C_S + C_I1) / Q_D."""
    return 2 * math.pi * p.n_div * front_end_capacitance_f(p) / p.k_prime_c


def path_ota1_input(p, f_hz):
    """Output phase per volt at OTA1's input. SUM follows it, and the charge
    (C_S + C_I1) v that moves SUM and C_I1 with it is what a current
    s (C_S + C_I1) v into SUM would bring."""
    return s_of(f_hz) * front_end_capacitance_f(p) * path_sum_current(p, f_hz)


def path_v1(p, f_hz):
    """Output phase per volt at OTA1's output (OTA2's input): the second
    integrator, the ring's K_o / s, then the ring's phase path."""
    ring = 2 * math.pi * p.k_o_hz_per_v / s_of(f_hz)
    return loops.second_integrator(p, f_hz) * ring * path_ring_phase(p, f_hz)


def path_vt(p, f_hz):
    """Output phase per volt at V_T as C_T samples it, inside the outer loop."""
    return loops.clvf_phase_per_volt(p, f_hz) * loops.outer_error(p, f_hz)


def path_filter_r(p, f_hz):
    """Output phase per volt in series with the filter's R: into V_T by
    1 / (1 + C2/C1 + s R C2)."""
    s = s_of(f_hz)
    return path_vt(p, f_hz) / (1 + p.c2_f / p.c1_f + s * p.r_ohm * p.c2_f)


def path_pump_current(p, f_hz):
    """Output phase per ampere into V_T: the filter's transimpedance, then V_T."""
    return loops.z_outer(p, f_hz) * path_vt(p, f_hz)


def path_ring_phase(p, f_hz):
    """Output phase per ring phase: 1 / ((1 + L1)(1 + L2))."""
    return loops.ring_suppression(p, f_hz) * loops.outer_error(p, f_hz)


def path_ref_time(p, f_hz):
    """Output phase per second of the reference's edge timing: both loops
    follow the reference, N times the divider's phase."""
    return 2 * math.pi * p.f_ref_hz * p.n_div * loops.reference_transfer(p, f_hz)


def path_pfd_time(p, f_hz):
    """Output phase per second of the PFD's edge timing: the outer loop alone."""
    return 2 * math.pi * p.f_ref_hz * p.n_div * loops.outer_closed(p, f_hz)


def path_div_time(p, f_hz):
    """Output phase per second of the divider's edge timing: as the reference's,
    of the opposite sign (the size is what counts here)."""
    return -path_ref_time(p, f_hz)


def path_out_time(p, f_hz):
    """Output phase per second of the output buffer's edge timing: straight out."""
    return 2 * math.pi * p.f_out_hz * np.ones_like(np.asarray(f_hz, dtype=float))


PATHS = {
    "ota1_input": path_ota1_input,
    "sum_current": path_sum_current,
    "v1": path_v1,
    "vt": path_vt,
    "filter_r": path_filter_r,
    "pump_current": path_pump_current,
    "ref_time": path_ref_time,
    "pfd_time": path_pfd_time,
    "div_time": path_div_time,
    "out_time": path_out_time,
}
assert set(PATHS) == set(POINT_UNITS)

# (density unit, point unit) pairs a gain may join: the same unit (gain 1 or a
# ratio), or a voltage into SUM as a current (gain in A per V: f_ref dq/dV)
GAIN_UNITS = {(unit, unit) for unit in set(POINT_UNITS.values())} | {("V/rtHz", "A/rtHz")}


# ------------------------------------------------------------------------------
# Sources from the block runs' figures
# ------------------------------------------------------------------------------
def check_spectrum(name, entry):
    """A source's spectrum dict, checked: (f_hz, asd, points) as arrays and pairs."""
    if not isinstance(entry, dict):
        raise ParamError(f"noise source {name}: not a spectrum dict")
    for key in ("f_hz", "asd", "unit", "points"):
        if key not in entry:
            raise ParamError(f"noise source {name}: no '{key}'")
    try:
        f_hz = np.asarray(entry["f_hz"], dtype=float)
        asd = np.asarray(entry["asd"], dtype=float)
    except (TypeError, ValueError):
        raise ParamError(f"noise source {name}: its spectrum is not numbers") from None
    if f_hz.ndim != 1 or f_hz.shape != asd.shape or f_hz.size < 2:
        raise ParamError(f"noise source {name}: f_hz and asd must be equal 1-D sequences")
    if not (np.all(np.isfinite(f_hz)) and np.all(np.isfinite(asd))):
        raise ParamError(f"noise source {name}: a non-finite value")
    if np.any(f_hz <= 0) or np.any(np.diff(f_hz) <= 0):
        raise ParamError(f"noise source {name}: f_hz must be positive and rising")
    if np.any(asd < 0):
        raise ParamError(f"noise source {name}: a negative density")
    points = entry["points"]
    if not points:
        raise ParamError(f"noise source {name}: no injection point")
    checked = []
    for item in points:
        try:
            point, gain = item
            gain = float(gain)
        except (TypeError, ValueError):
            raise ParamError(f"noise source {name}: a point must be (name, gain)") from None
        if point not in POINT_UNITS:
            raise ParamError(f"noise source {name}: unknown injection point {point!r}")
        if (entry["unit"], POINT_UNITS[point]) not in GAIN_UNITS:
            raise ParamError(f"noise source {name}: {point} takes {POINT_UNITS[point]}, "
                             f"not {entry['unit']}")
        if not math.isfinite(gain):
            raise ParamError(f"noise source {name}: gain at {point} is not finite")
        checked.append((point, gain))
    return f_hz, asd, checked


def block_spectrum(f_hz, asd, unit, points, name="source", allowed=None):
    """A block run's `_nsd_<source>` entry, checked as the estimate reads it
    (check_spectrum), over F_LOW_HZ .. F_HIGH_HZ at 5 points a decade or more;
    allowed, when given, the injection points the block run may name."""
    entry = {"f_hz": f_hz, "asd": asd, "unit": unit, "points": points}
    f_hz, asd, points = check_spectrum(name, entry)
    outside = [point for point, _ in points if allowed is not None and point not in allowed]
    if outside:
        raise ParamError(f"noise source {name}: injection point {outside[0]!r} is not one "
                         f"of {tuple(allowed)}")
    if f_hz[0] > F_LOW_HZ * (1 + 1e-9) or f_hz[-1] < F_HIGH_HZ * (1 - 1e-9):
        raise ParamError(f"noise source {name}: its spectrum ({f_hz[0]:.3g} to "
                         f"{f_hz[-1]:.3g} Hz) does not cover {F_LOW_HZ:.3g} to "
                         f"{F_HIGH_HZ:.3g} Hz")
    if np.max(np.diff(np.log10(f_hz))) > 0.2 + 1e-9:
        raise ParamError(f"noise source {name}: fewer than 5 points a decade")
    return {"f_hz": tuple(float(x) for x in f_hz), "asd": tuple(float(x) for x in asd),
            "unit": unit, "points": tuple(points)}


def density_on(f_src, asd, f_hz, name="source"):
    """The density on the grid f_hz, linear in log frequency; no extrapolation."""
    f_hz = np.asarray(f_hz, dtype=float)
    tolerance = 1e-9
    if f_hz.min() < f_src[0] * (1 - tolerance) or f_hz.max() > f_src[-1] * (1 + tolerance):
        raise ParamError(f"noise source {name}: its spectrum ({f_src[0]:.3g} to "
                         f"{f_src[-1]:.3g} Hz) does not cover {f_hz.min():.3g} to "
                         f"{f_hz.max():.3g} Hz")
    return np.interp(np.log(f_hz), np.log(f_src), asd)


def ring_free_running_s_phi(l_1mhz_dbc_hz, flicker_corner_hz, f_hz):
    """Free-running ring: L(1 MHz) with 1/f^2, and 1/f^3 below the flicker
    corner; S_phi = 2 L (one-sided, rad^2/Hz)."""
    f_hz = np.asarray(f_hz, dtype=float)
    l_dbc = (l_1mhz_dbc_hz + 20 * np.log10(1e6 / f_hz)
             + 10 * np.log10(1 + flicker_corner_hz / f_hz))
    return 2 * 10 ** (l_dbc / 10)


def _ring_s_phi(p, figures, f_hz):
    missing = [key for key in RING_FIGURES if key not in figures]
    if missing:
        raise ParamError("noise source ring has no block run (ring_noise): missing "
                         + ", ".join(missing))
    level = float(figures["ring_l1mhz_dbc_hz"])
    corner_hz = float(figures["ring_flicker_corner_mhz"]) * 1e6
    if not (math.isfinite(level) and math.isfinite(corner_hz) and corner_hz >= 0):
        raise ParamError("noise source ring: its figures are not finite")
    return (ring_free_running_s_phi(level, corner_hz, f_hz)
            * np.abs(path_ring_phase(p, f_hz)) ** 2)


def source_s_phi(p, name, entry, f_hz):
    """Output S_phi of one source: |sum of gain x path|^2 times its density squared."""
    f_src, asd, points = check_spectrum(name, entry)
    density = density_on(f_src, asd, f_hz, name)
    transfer = sum(gain * PATHS[point](p, f_hz) for point, gain in points)
    return np.abs(transfer) ** 2 * density ** 2


def phase_noise_by_source(p, figures, f_hz=None):
    """{source: output S_phi(f) in rad^2/Hz} for every source, and the grid."""
    f_hz = grid() if f_hz is None else np.asarray(f_hz, dtype=float)
    missing = [name for name in SOURCES if name != "ring" and f"_nsd_{name}" not in figures]
    if missing:
        raise ParamError("noise sources with no block run: "
                         + ", ".join(f"{name} ({SOURCES[name]})" for name in missing))
    spectra = {}
    for name in SOURCES:
        if name == "ring":
            spectra[name] = _ring_s_phi(p, figures, f_hz)
        else:
            spectra[name] = source_s_phi(p, name, figures[f"_nsd_{name}"], f_hz)
    return spectra, f_hz


def jitter_by_source(p, figures):
    """jitter_ps and jitter_<source>_ps, 10 kHz to 100 MHz: an estimate from
    simulated sensitivities and device noise. The sources are uncorrelated, so
    their squares add. front_end_gain_krad_per_v is the in-band gain from OTA1's
    input to the output phase that OTA1's, its DAC's and V_X's shares ride on."""
    spectra, f_hz = phase_noise_by_source(p, figures)
    result, total = {}, 0.0
    for name, s_phi in spectra.items():
        value = jitter_ps(p, s_phi, f_hz)
        result[f"jitter_{name}_ps"] = value
        total += value ** 2
    result["jitter_ps"] = math.sqrt(total)
    result["front_end_gain_krad_per_v"] = front_end_gain_rad_per_v(p) / 1e3
    return result
