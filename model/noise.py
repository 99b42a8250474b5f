# ------------------------------------------------------------------------------
# noise.py  Random jitter estimate by source
# ------------------------------------------------------------------------------
"""Integrated random jitter at the output, 10 kHz to 100 MHz, by source.

These are estimates. ngspice has no periodic noise analysis and its devices are
silent in a transient, so each source is a device noise density (from .noise or
kT) or a phase noise measured through simulated sensitivities, referred to the
output through the loop transfers of loops.py. Every density here is one-sided,
and the output phase spectrum S_phi(f) is in rad^2/Hz, so the rms jitter is
sqrt(integral of S_phi) / (2 pi f_out).

A source whose inputs are missing raises: a total with a source silently
dropped would be wrong.
"""

import math

import numpy as np

from . import loops
from .numeric import log_grid, s_of, trapezoid
from .params import BOLTZMANN_J_PER_K, ParamError

F_LOW_HZ = 10e3
F_HIGH_HZ = 100e6
SOURCES = ("conv", "filter", "loopint", "ota", "ring", "pump", "buffers", "floor")


def _need(p, *names):
    missing = [name for name in names if getattr(p, name) is None]
    if missing:
        raise ParamError("noise inputs missing: " + ", ".join(missing))
    for name in names:
        value = getattr(p, name)
        if not math.isfinite(value):
            raise ParamError(f"noise input {name} is not finite: {value!r}")


def _kt(p):
    return BOLTZMANN_J_PER_K * p.temperature_k


def _dbc_to_s_phi(l_dbc_hz):
    """Single-sideband L(f) in dBc/Hz to one-sided S_phi in rad^2/Hz."""
    return 2 * 10 ** (np.asarray(l_dbc_hz, dtype=float) / 10)


def grid():
    return log_grid(F_LOW_HZ, F_HIGH_HZ, 100)


def jitter_ps(p, s_phi, f_hz):
    """rms jitter in ps from an output phase spectrum."""
    return math.sqrt(trapezoid(s_phi, f_hz)) / (2 * math.pi * p.f_out_hz) * 1e12


# ------------------------------------------------------------------------------
# Paths to the output phase
# ------------------------------------------------------------------------------
def path_vt(p, f_hz):
    """Output phase per volt at the converter's V_T input."""
    return loops.clvf_phase_per_volt(p, f_hz) * loops.outer_error(p, f_hz)


def path_sum_current(p, f_hz):
    """Output phase per ampere into SUM (a V_T packet of f_ref C_T per volt)."""
    return path_vt(p, f_hz) / (p.f_ref_hz * p.c_t_f)


def path_ring_phase(p, f_hz):
    """Output phase per ring phase: 1 / ((1 + L1)(1 + L2))."""
    return loops.ring_suppression(p, f_hz) * loops.outer_error(p, f_hz)


def path_vctrl(p, f_hz):
    """Output phase per volt at OTA2's output, before the ripple pole."""
    ring = 2 * math.pi * p.k_o_hz_per_v / s_of(f_hz)
    return loops.ripple_pole(p, f_hz) * ring * path_ring_phase(p, f_hz)


def path_v1(p, f_hz):
    """Output phase per volt at OTA1's output (OTA2's input)."""
    ring = 2 * math.pi * p.k_o_hz_per_v / s_of(f_hz)
    return loops.second_integrator(p, f_hz) * ring * path_ring_phase(p, f_hz)


# ------------------------------------------------------------------------------
# Sources: output S_phi(f) in rad^2/Hz
# ------------------------------------------------------------------------------
def s_phi_conv(p, f_hz):
    """Converter kT/C charge noise.

    Every packet capacitor is charged and dumped once a reference cycle, each a
    kT C charge sample, so the charge variance per cycle is 2 kT (C_D + C_F + C_T)
    (4 kT C_D when C_F + C_T = C_D). Independent samples at f_ref make a white
    current of one-sided density 2 q^2 f_ref into SUM.
    """
    charge_variance = 2 * _kt(p) * (p.c_d_f + p.c_f_f + p.c_t_f)
    s_current = 2 * charge_variance * p.f_ref_hz
    return s_current * np.abs(path_sum_current(p, f_hz)) ** 2


def s_phi_filter(p, f_hz):
    """Outer filter resistor: 4kTR in series with C1, seen at V_T as 1 / (1 + C2/C1 + s R C2)."""
    s = s_of(f_hz)
    divider = 1 / (1 + p.c2_f / p.c1_f + s * p.r_ohm * p.c2_f)
    return 4 * _kt(p) * p.r_ohm * np.abs(divider * path_vt(p, f_hz)) ** 2


def s_phi_loopint(p, f_hz):
    """loop_int resistors: R_2's current noise (4kTR_2 at OTA2's input), R_z's 4kTR_z at its output."""
    _need(p, "r_2_ohm", "r_z_ohm")
    r_2 = 4 * _kt(p) * p.r_2_ohm * np.abs(path_v1(p, f_hz)) ** 2
    r_z = 4 * _kt(p) * p.r_z_ohm * np.abs(path_vctrl(p, f_hz)) ** 2
    return r_2 + r_z


def s_phi_ota(p, f_hz):
    """OTA1 input noise, v_n (1 + C_D / C_I1) at its output.

    The sampled part of v_n cancels to first order because C_D = C_F + C_T and
    the divider and reference packets land together in lock; what is left is
    the noise gain of the integrator with the packet capacitor on SUM.
    """
    _need(p, "ota1_noise_v_rthz")
    gain = 1 + p.c_d_f / p.c_i1_f
    return (p.ota1_noise_v_rthz * gain) ** 2 * np.abs(path_v1(p, f_hz)) ** 2


def ring_free_running_s_phi(p, f_hz):
    """Free-running ring: L(1 MHz) with 1/f^2, and 1/f^3 below the flicker corner."""
    _need(p, "ring_l_1mhz_dbc_hz", "ring_flicker_corner_hz")
    f_hz = np.asarray(f_hz, dtype=float)
    l_dbc = (p.ring_l_1mhz_dbc_hz + 20 * np.log10(1e6 / f_hz)
             + 10 * np.log10(1 + p.ring_flicker_corner_hz / f_hz))
    return _dbc_to_s_phi(l_dbc)


def s_phi_ring(p, f_hz):
    return ring_free_running_s_phi(p, f_hz) * np.abs(path_ring_phase(p, f_hz)) ** 2


def s_phi_pump(p, f_hz):
    """Pump current noise, present only while the pump conducts (cp_on_fraction of the cycle)."""
    _need(p, "cp_noise_a_rthz", "cp_on_fraction")
    s_current = p.cp_noise_a_rthz ** 2 * p.cp_on_fraction
    return s_current * np.abs(loops.z_outer(p, f_hz) * path_vt(p, f_hz)) ** 2


def s_phi_buffers(p, f_hz):
    """V_T and V_X buffers, and the output buffer's white floor.

    V_X noise unbalances the packets by f_ref (C_D - C_F) v_x, which is a V_T
    error of v_x (C_D - C_F) / C_T.
    """
    _need(p, "vbuf_vt_noise_v_rthz", "vbuf_vx_noise_v_rthz", "outbuf_floor_dbc_hz")
    vx_to_vt = (p.c_d_f - p.c_f_f) / p.c_t_f
    s_vt = p.vbuf_vt_noise_v_rthz ** 2 + (p.vbuf_vx_noise_v_rthz * vx_to_vt) ** 2
    output = _dbc_to_s_phi(p.outbuf_floor_dbc_hz) * np.ones_like(np.asarray(f_hz, dtype=float))
    return s_vt * np.abs(path_vt(p, f_hz)) ** 2 + output


def s_phi_floor(p, f_hz):
    """Reference and divider timing (both loops) and PFD (outer loop), white at f_ref, times N^2."""
    _need(p, "ref_floor_dbc_hz", "pfd_floor_dbc_hz")
    n_squared = p.n_div ** 2
    reference = _dbc_to_s_phi(p.ref_floor_dbc_hz) * np.abs(loops.reference_transfer(p, f_hz)) ** 2
    pfd = _dbc_to_s_phi(p.pfd_floor_dbc_hz) * np.abs(loops.outer_closed(p, f_hz)) ** 2
    return n_squared * (reference + pfd)


SPECTRA = {
    "conv": s_phi_conv,
    "filter": s_phi_filter,
    "loopint": s_phi_loopint,
    "ota": s_phi_ota,
    "ring": s_phi_ring,
    "pump": s_phi_pump,
    "buffers": s_phi_buffers,
    "floor": s_phi_floor,
}


def jitter_by_source(p):
    """jitter_ps and jitter_<source>_ps, an estimate from device noise and sensitivities."""
    missing = p.noise_inputs_missing
    if missing:
        raise ParamError("noise inputs missing: " + ", ".join(missing))
    f_hz = grid()
    result = {}
    total = 0.0
    for name, spectrum in SPECTRA.items():
        s_phi = spectrum(p, f_hz)
        value = jitter_ps(p, s_phi, f_hz)
        result[f"jitter_{name}_ps"] = value
        total += value ** 2
    result["jitter_ps"] = math.sqrt(total)
    return result
