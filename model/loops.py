# ------------------------------------------------------------------------------
# loops.py  Inner CLVF and outer PLL transfers in s
# ------------------------------------------------------------------------------
"""Small-signal transfers of the two loops.

Inner loop (CLVF): ring K_o/s, divider 1/N, converter K' = C_D V_X sensing the
divider's frequency, and loop_int, two inverting integrators with a zero,

    L1(s) = (K_o / N) K' (1 + s tau_z) / (C_I1 tau_2 s^2) x poles,

where the poles are each OTA's closed-loop pole (GBW times its feedback
factor), the ripple pole and the packets' transfer (first order, its centroid
at the measured packet delay). Without the poles this is the thesis's
second-order CLVF with omega_n1^2 = K_o K' / (N C_I1 tau_2) and
zeta1 = tau_z omega_n1 / 2. Frequencies are in Hz and s in rad/s throughout.

The converter's charge slope k adds k dt of charge a cycle for a DIV edge late
by dt, a phase path beside the frequency path K': the converter senses
K' (1 + k / (K' s)) of the divider's frequency, and the V_T path, which enters
as charge, sees L1 with it in the denominator alone. Slew is not in these
small-signal transfers.

The damping pump adds its mean current I_d to that slope while both loops
run (it is off with the outer loop open): its detector compares the
converter's REF with DIV, as the converter's own slope does, so the inner
loop with both loops closed (inner_open_locked) sees k + I_d. The inner
loop's own rows (bandwidth, peaking, margin) are those of the outer loop
open, without it.

Outer loop: PFD and pump I_cp / 2 pi, filter Z(s), the CLVF as its oscillator
(2 pi K_oeq / s times the closed inner loop with the damping pump), divider 1/N.
"""

import math

import numpy as np

from .numeric import minus_3db_hz, peaking_db, s_of, unity_crossing_hz

F_LOW_HZ = 1e3
F_HIGH_HZ = 2e9


# ------------------------------------------------------------------------------
# Inner loop
# ------------------------------------------------------------------------------
def beta_1(p):
    """OTA1 feedback factor: C_I1 against SUM's capacitance and the packet capacitor."""
    return p.beta_1


def beta_2(p):
    """OTA2 feedback factor at high frequency: R_2 against R_z."""
    return p.tau_2_s / (p.tau_2_s + p.tau_z_s)


def ota1_pole(p, f_hz):
    return 1 / (1 + s_of(f_hz) / (2 * math.pi * p.f_gbw_1_hz * beta_1(p)))


def ota2_pole(p, f_hz):
    return 1 / (1 + s_of(f_hz) / (2 * math.pi * p.f_gbw_2_hz * beta_2(p)))


def ripple_pole(p, f_hz):
    return 1 / (1 + s_of(f_hz) / (2 * math.pi * p.f_ripple_hz))


def sampling_delay(p, f_hz):
    """Packet transfer into SUM: first order, centroid t_sample after the edge."""
    return 1 / (1 + s_of(f_hz) * p.t_sample_s)


def second_integrator(p, f_hz):
    """OTA2 with its zero, V_CTRL per volt at OTA1's output: (1 + s tau_z) / (s tau_2)."""
    s = s_of(f_hz)
    return ota2_pole(p, f_hz) * (1 + s * p.tau_z_s) / (s * p.tau_2_s) * ripple_pole(p, f_hz)


def loop_int_transfer(p, f_hz):
    """V_CTRL per ampere of packet current into SUM."""
    s = s_of(f_hz)
    first = ota1_pole(p, f_hz) / (s * p.c_i1_f)
    return first * second_integrator(p, f_hz) * sampling_delay(p, f_hz)


def omega_n1(p):
    return math.sqrt(p.k_o_hz_per_v * p.k_prime_c / (p.n_div * p.c_i1_f * p.tau_2_s))


def zeta1(p):
    return p.tau_z_s * omega_n1(p) / 2


def inner_open_frequency(p, f_hz):
    """L1 through the frequency path K' alone."""
    return p.k_o_hz_per_v / p.n_div * p.k_prime_c * loop_int_transfer(p, f_hz)


def inner_slope_c_per_s(p, damped=False):
    """The inner loop's charge slope: the converter's k, with the damping pump's
    mean current I_d while both loops run."""
    return p.k_conv_c_per_s + (p.i_damp_a if damped else 0.0)


def inner_open(p, f_hz, damped=False):
    """L1: frequency fed back per frequency of the ring, with the charge slope's
    phase path; damped adds the damping pump (both loops running)."""
    slope = inner_slope_c_per_s(p, damped)
    return inner_open_frequency(p, f_hz) * (1 + slope / (p.k_prime_c * s_of(f_hz)))


def inner_open_locked(p, f_hz):
    """L1 with both loops running: the damping pump's current beside k."""
    return inner_open(p, f_hz, damped=True)


def inner_closed(p, f_hz, damped=False):
    """T1: CLVF frequency per K_oeq V_T, L1 (frequency path) / (1 + L1)."""
    return inner_open_frequency(p, f_hz) / (1 + inner_open(p, f_hz, damped))


def ring_suppression(p, f_hz):
    """Ring phase noise to CLVF output, 1 / (1 + L1) (thesis eq. 5.6), both
    loops running, so with the damping pump."""
    return 1 / (1 + inner_open_locked(p, f_hz))


def inner_tracking(p, f_hz):
    """DIV phase per phase of the converter's REF packets, L1 / (1 + L1), outer loop open."""
    loop = inner_open(p, f_hz)
    return loop / (1 + loop)


def inner_bw_hz(p):
    return minus_3db_hz(lambda f: inner_tracking(p, f), F_LOW_HZ, F_HIGH_HZ)


def inner_peaking_db(p):
    return peaking_db(lambda f: inner_tracking(p, f), F_LOW_HZ, F_HIGH_HZ)


def inner_crossover_hz(p):
    return unity_crossing_hz(lambda f: inner_open(p, f), F_LOW_HZ, F_HIGH_HZ)


def ring_suppression_db(p, f_hz=1e6):
    """Suppression of ring phase noise at f_hz, in dB (positive = suppressed)."""
    return float(-20 * math.log10(abs(ring_suppression(p, f_hz))))


def phase_margin_deg(open_loop, f_cross_hz, points=4000):
    grid = np.logspace(math.log10(F_LOW_HZ), math.log10(f_cross_hz), points)
    phase = np.unwrap(np.angle(open_loop(grid)))
    # the charge slope's phase path makes L1 start at -270 degrees: fold into +-180
    return float((180 + math.degrees(phase[-1]) + 180) % 360 - 180)


def inner_phase_margin_deg(p):
    return phase_margin_deg(lambda f: inner_open(p, f), inner_crossover_hz(p))


# ------------------------------------------------------------------------------
# Outer loop
# ------------------------------------------------------------------------------
def z_outer(p, f_hz):
    """Filter transimpedance: (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
    s = s_of(f_hz)
    c_sum = p.c1_f + p.c2_f
    return (1 + s * p.r_ohm * p.c1_f) / (s * c_sum * (1 + s * p.r_ohm * p.c1_f * p.c2_f / c_sum))


def vt_sampling(p, f_hz):
    """C_T samples V_T half a reference period before its packet, midway between pump pulses."""
    return np.exp(-s_of(f_hz) * 0.5 * p.t_ref_s)


def clvf_phase(p, f_hz):
    """Output phase per volt of V_T as C_T's packet takes it: 2 pi K_oeq T1 / s,
    T1 with the damping pump (the outer loop runs)."""
    return 2 * math.pi * p.k_oeq_hz_per_v * inner_closed(p, f_hz, damped=True) / s_of(f_hz)


def clvf_phase_per_volt(p, f_hz):
    """Output phase per volt of V_T, after the V_T sample."""
    return clvf_phase(p, f_hz) * vt_sampling(p, f_hz)


def outer_open_ideal(p, f_hz):
    """L2 with an ideal CLVF (T1 = 1): I_cp Z K_oeq / (N s)."""
    return p.i_cp_a * z_outer(p, f_hz) * p.k_oeq_hz_per_v / (p.n_div * s_of(f_hz))


def outer_open(p, f_hz):
    """L2 = (I_cp / 2 pi) Z e^(-sT/2) (2 pi K_oeq T1 / s) / N."""
    return (p.i_cp_a / (2 * math.pi) * z_outer(p, f_hz) * vt_sampling(p, f_hz)
            * clvf_phase(p, f_hz) / p.n_div)


def outer_closed(p, f_hz):
    """DIV phase per PFD reference phase, L2 / (1 + L2)."""
    loop = outer_open(p, f_hz)
    return loop / (1 + loop)


def outer_error(p, f_hz):
    return 1 / (1 + outer_open(p, f_hz))


def reference_transfer(p, f_hz):
    """DIV phase per phase of the reference clock through both loops.

    The converter's reference packets are timed by REF, so the reference phase
    reaches the inner loop as well as the PFD:
    (L1 + L1 L2o) / (1 + L1 + L1 L2o), with L2o the outer loop with an ideal CLVF.
    The same transfer carries the divider's own timing noise.
    """
    inner = inner_open_locked(p, f_hz)
    both = inner * (1 + outer_open_ideal(p, f_hz))
    return both / (1 + inner + inner * outer_open_ideal(p, f_hz))


def omega_n(p):
    return math.sqrt(p.i_cp_a * p.k_oeq_hz_per_v / (p.n_div * (p.c1_f + p.c2_f)))


def zeta(p):
    """Damping of the outer loop with an ideal CLVF."""
    return p.r_ohm * p.c1_f * omega_n(p) / 2


def outer_bw_hz(p):
    return minus_3db_hz(lambda f: outer_closed(p, f), F_LOW_HZ, F_HIGH_HZ)


def outer_peaking_db(p):
    return peaking_db(lambda f: outer_closed(p, f), F_LOW_HZ, F_HIGH_HZ)


def outer_crossover_hz(p):
    return unity_crossing_hz(lambda f: outer_open(p, f), F_LOW_HZ, F_HIGH_HZ)


def outer_phase_margin_deg(p):
    return phase_margin_deg(lambda f: outer_open(p, f), outer_crossover_hz(p))


def bw_ratio(p):
    return inner_bw_hz(p) / outer_bw_hz(p)
