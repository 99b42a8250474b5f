# ------------------------------------------------------------------------------
# test_model_loops.py  Loop transfers against hand-worked answers
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model import loops, nominal  # noqa: E402


def ideal(**changes):
    """Nominal loop with the OTA, ripple and sampling lags taken out."""
    base = nominal().with_changes(f_gbw_1_hz=math.inf, f_gbw_2_hz=math.inf,
                                                   f_ripple_hz=math.inf,
                                                   t_sample_s=0.0)
    return base.with_changes(**changes)


def tau_z_for(p, zeta):
    return 2 * zeta / loops.omega_n1(p)


# Second order, zeta = 1/sqrt(2): |H|^2 = (1 + 2x^2) / (1 + x^4), so the -3 dB point is
# x^2 = 2 + sqrt(5) and the peak is the golden ratio, 10 log10(1.618) = 2.090 dB.
def test_inner_second_order_bandwidth_and_peaking():
    p = ideal()
    p = p.with_changes(tau_z_s=tau_z_for(p, 1 / math.sqrt(2)))
    assert loops.zeta1(p) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    f_n = loops.omega_n1(p) / (2 * math.pi)
    assert loops.inner_bw_hz(p) == pytest.approx(f_n * math.sqrt(2 + math.sqrt(5)), rel=2e-3)
    assert loops.inner_peaking_db(p) == pytest.approx(2.090, abs=0.01)


def test_inner_closed_matches_thesis_form():
    p = ideal()
    f = np.array([1e5, 1e6, 5e6, 2e7, 1e8])
    x = 2j * np.pi * f / loops.omega_n1(p)
    zeta = loops.zeta1(p)
    expected = (2 * zeta * x + 1) / (x ** 2 + 2 * zeta * x + 1)
    assert np.allclose(loops.inner_closed(p, f), expected, rtol=1e-9)
    assert np.allclose(loops.ring_suppression(p, f), x ** 2 / (x ** 2 + 2 * zeta * x + 1),
                       rtol=1e-9)


def test_plan_numbers_at_nominal():
    p = nominal()
    # K_oeq / N = f_ref C_T / (C_D V_X) = 250 MHz x 0.14 / 0.35 V = 100 MHz/V
    assert p.k_oeq_hz_per_v / p.n_div == pytest.approx(100e6, rel=1e-9)
    assert loops.omega_n1(p) / (2 * math.pi) == pytest.approx(5.48e6, rel=5e-3)
    assert loops.inner_crossover_hz(p) == pytest.approx(11.0e6, rel=0.03)
    assert 15e6 < loops.inner_bw_hz(p) < 25e6


def test_ring_suppression_sign_and_value():
    p = ideal()
    f = 1e6
    w = 2 * math.pi * f
    k1 = loops.omega_n1(p) ** 2
    loop = k1 * (1 + 1j * w * p.tau_z_s) / (1j * w) ** 2
    expected_db = 20 * math.log10(abs(1 + loop))
    assert expected_db > 20
    assert loops.ring_suppression_db(p, f) == pytest.approx(expected_db, rel=1e-9)


def test_loop_gain_doubles_with_ring_gain():
    p = ideal()
    double = p.with_changes(k_o_hz_per_v=2 * p.k_o_hz_per_v)
    f = 3e6
    assert abs(loops.inner_open(double, f)) == pytest.approx(2 * abs(loops.inner_open(p, f)))
    assert loops.omega_n1(double) == pytest.approx(math.sqrt(2) * loops.omega_n1(p))
    assert loops.inner_bw_hz(double) > 1.5 * loops.inner_bw_hz(p)


def test_lags_cost_phase_margin():
    assert loops.inner_phase_margin_deg(nominal()) < loops.inner_phase_margin_deg(ideal()) - 20


# Outer loop with an ideal CLVF and no C2 is the classic type-2 second-order loop:
# omega_n^2 = I_cp K_oeq / (N C1), zeta = R C1 omega_n / 2.
def test_outer_second_order_bandwidth():
    p = ideal(k_o_hz_per_v=3.6e13, c2_f=1e-20, r_ohm=7e3)
    zeta = loops.zeta(p)
    f_n = loops.omega_n(p) / (2 * math.pi)
    a = 1 + 2 * zeta ** 2
    expected = f_n * math.sqrt(a + math.sqrt(a ** 2 + 1))
    assert loops.outer_bw_hz(p) == pytest.approx(expected, rel=0.01)


def test_outer_bandwidth_follows_pump_current():
    p = nominal()
    low = p.with_changes(i_up_a=p.i_up_a / 2, i_dn_a=p.i_dn_a / 2)
    assert loops.outer_crossover_hz(low) == pytest.approx(loops.outer_crossover_hz(p) / 2,
                                                          rel=0.1)
    assert loops.outer_bw_hz(low) < 0.7 * loops.outer_bw_hz(p)


def test_outer_rows_at_nominal():
    p = nominal()
    assert 0.5e6 < loops.outer_bw_hz(p) < 1.0e6
    assert 0 < loops.outer_peaking_db(p) < 1.5
    assert loops.bw_ratio(p) > 15
    assert 60 < loops.outer_phase_margin_deg(p) < 90


def test_reference_reaches_output_through_the_inner_loop():
    p = nominal()
    # at 5 MHz the PFD path has rolled off but the converter's REF packets still carry REF
    assert abs(loops.outer_closed(p, 5e6)) < 0.2
    assert abs(loops.reference_transfer(p, 5e6)) > 0.9


def test_charge_slope_turns_the_vt_path_into_a_phase_path():
    # well below k / K', T1 = L1f / (1 + L1f (1 + k / (K' s))) -> s K' / k
    p = ideal(k_conv_c_per_s=100e-6)
    f = 1e3
    expected = 2 * math.pi * f * p.k_prime_c / 100e-6
    assert abs(loops.inner_closed(p, f)) == pytest.approx(expected, rel=1e-3)
    assert abs(loops.inner_closed(p.with_changes(k_conv_c_per_s=200e-6), f)) == pytest.approx(
        expected / 2, rel=1e-3)
    # the divider still tracks the reference packets' timing
    assert abs(loops.inner_tracking(p, f)) == pytest.approx(1.0, abs=1e-4)
    assert abs(loops.inner_closed(p.with_changes(k_conv_c_per_s=0.0), f)) == pytest.approx(
        1.0, abs=1e-4)


def test_sum_capacitance_slows_ota1():
    p = nominal()
    heavy = p.with_changes(c_sum_f=240e-12)
    assert loops.beta_1(heavy) == pytest.approx(40 / 300)
    f_pole = p.f_gbw_1_hz * loops.beta_1(heavy)
    assert abs(loops.ota1_pole(heavy, f_pole)) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_damping_pump_adds_to_the_inner_slope_with_both_loops_running():
    p = nominal()
    damped = p.with_changes(i_damp_up_a=8e-6, i_damp_dn_a=4e-6)
    raised = p.with_changes(k_conv_c_per_s=p.k_conv_c_per_s + 6e-6)
    f = np.logspace(4, 8, 9)
    # both loops running: the mean current beside k
    assert loops.inner_open_locked(damped, f) == pytest.approx(loops.inner_open(raised, f),
                                                               rel=1e-12)
    assert loops.ring_suppression(damped, f) == pytest.approx(loops.ring_suppression(raised, f),
                                                              rel=1e-12)
    assert loops.outer_closed(damped, f) == pytest.approx(loops.outer_closed(raised, f),
                                                          rel=1e-12)
    # the inner loop alone (outer loop open) has no damping pump
    assert loops.inner_open(damped, f) == pytest.approx(loops.inner_open(p, f), rel=1e-12)
    assert loops.inner_bw_hz(damped) == pytest.approx(loops.inner_bw_hz(p), rel=1e-9)


def test_damping_pump_takes_peaking_off_a_negative_slope():
    # a converter slope of -0.9 per us over the packet peaks the outer loop of the
    # built filter (8 kOhm, 500 pF, 1 pF) past 1.5 dB; 0.6 % of f_ref Q_D of
    # damping current brings it under, the bandwidth inside 0.5 to 1.0 MHz
    p = nominal().with_changes(r_ohm=8e3, c1_f=500e-12, c2_f=1e-12)
    slow = p.with_changes(k_conv_c_per_s=-0.9e6 * p.k_prime_c)
    current = 0.006 * p.f_ref_hz * p.k_prime_c
    damped = slow.with_changes(i_damp_up_a=current, i_damp_dn_a=current)
    assert loops.outer_peaking_db(slow) > 2.0
    assert loops.outer_peaking_db(damped) < 1.5
    assert 0.5e6 < loops.outer_bw_hz(damped) < 1.0e6
    assert damped.net_slope_per_s == pytest.approx(-0.9e6 + 0.006 * p.f_ref_hz, rel=1e-9)
