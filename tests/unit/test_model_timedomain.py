# ------------------------------------------------------------------------------
# test_model_timedomain.py  Edge model against the s-domain loops
# ------------------------------------------------------------------------------
import math
import sys
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model import loops, nominal, timedomain  # noqa: E402


@pytest.fixture(scope="module")
def params():
    return nominal()


def test_inner_bandwidth_agrees_with_s_domain(params):
    assert timedomain.inner_bw_hz(params) == pytest.approx(loops.inner_bw_hz(params), rel=0.03)


def test_inner_gain_points_agree(params):
    for f in (2e6, 10e6, 30e6):
        measured = abs(timedomain.inner_response(params, f))
        assert measured == pytest.approx(abs(complex(loops.inner_closed(params, f))), rel=0.02)
    assert timedomain.inner_dc_gain(params) == pytest.approx(1.0, rel=1e-3)


def test_outer_bandwidth_agrees_with_s_domain(params):
    step = timedomain.outer_step(params)
    assert step[-1] == pytest.approx(1.0, abs=0.01)
    assert timedomain.outer_bw_hz(params, step) == pytest.approx(loops.outer_bw_hz(params),
                                                                  rel=0.03)


def test_outer_bandwidth_tracks_a_slower_loop(params):
    # half the pump: both models must move together, not just agree at nominal
    slow = params.with_changes(i_up_a=params.i_up_a / 2, i_dn_a=params.i_dn_a / 2)
    measured = timedomain.outer_bw_hz(slow)
    assert measured == pytest.approx(loops.outer_bw_hz(slow), rel=0.03)
    assert measured < 0.8 * loops.outer_bw_hz(params)


def test_settle_sign_and_speed(params):
    start = time.process_time()
    late = timedomain.settle(params, 20e-12, 2000)
    assert time.process_time() - start < 30
    error = late["error_s"]
    assert len(error) == 2000
    assert error[0] == pytest.approx(20e-12, rel=1e-6)
    # DIV late: the ring must speed up first, so V_CTRL rises
    assert late["v_ctrl_v"][3] > params.v_ctrl0_v
    assert abs(error[-20:]).max() < 0.05e-12
    # mirror image within 0.5 % of the start error (edge timing is only weakly non-linear)
    linear = params.with_changes(slew_1_v_per_s=math.inf, slew_2_v_per_s=math.inf)
    late = timedomain.settle(linear, 20e-12, 300)
    early = timedomain.settle(linear, -10e-12, 300)
    assert np.allclose(early["error_s"], -0.5 * late["error_s"], atol=0.05e-12, rtol=0)


def test_frequency_step_moves_vctrl_by_step_over_ko(params):
    step_hz = 10e6
    run = timedomain.step_response(params, step_hz, 1500)
    shift = run["v_ctrl_v"][-50:].mean() - params.v_ctrl0_v
    assert shift == pytest.approx(step_hz / params.k_o_hz_per_v, rel=0.02)
    assert abs(run["error_s"][-20:]).max() < 0.5e-12
    down = timedomain.step_response(params, -step_hz, 1500)
    assert down["v_ctrl_v"][-50:].mean() - params.v_ctrl0_v == pytest.approx(-shift, rel=0.02)


@pytest.mark.parametrize("error, cycles", [(3e-9, 10), (float("nan"), 10), (0.0, 0), (0.0, 2.5)])
def test_bad_settle_input_raises(params, error, cycles):
    with pytest.raises(timedomain.ModelError):
        timedomain.settle(params, error, cycles)


def test_expm_matches_known_rotation():
    angle = 0.7
    matrix = np.array([[0.0, -angle], [angle, 0.0]])
    expected = np.array([[np.cos(angle), -np.sin(angle)], [np.sin(angle), np.cos(angle)]])
    assert np.allclose(timedomain.expm(matrix), expected, atol=1e-13)
    assert np.allclose(timedomain.expm(np.array([[-40.0]])), np.exp(-40.0), rtol=1e-10)


# ------------------------------------------------------------------------------
# measured inputs: charge slope, slew, PFD reset, start state
# ------------------------------------------------------------------------------
def static_error_s(p, dv_t=1e-3, cycles=600):
    """Static DIV error with V_T held dv_t above the balance, outer loop open."""
    run = timedomain.settle(p, 0.0, cycles, v_t_start_v=p.v_t_lock_v + dv_t, outer_closed=False)
    return float(np.mean(run["error_s"][-20:]))


def test_charge_slope_sets_the_static_error_per_mv(params):
    # 1 mV on C_T = 2.8 fC a cycle, cancelled at dt = -2.8 fC / k: -28 ps at 100 fC/ns
    k = 100e-6
    p = params.with_changes(k_conv_c_per_s=k)
    assert static_error_s(p) == pytest.approx(-params.c_t_f * 1e-3 / k, rel=0.02)
    assert static_error_s(p.with_changes(k_conv_c_per_s=2 * k)) == pytest.approx(-14e-12,
                                                                                rel=0.02)
    # the shift bench's table with the same slope (and an offset at dt = 0) does the same
    table = ((-1e-9, 0.0, 1e-9), (-k * 1e-9 + 5e-15, 5e-15, k * 1e-9 + 5e-15))
    assert static_error_s(p.with_changes(conv_charge_table=table)) == pytest.approx(-28e-12,
                                                                                    rel=0.02)


def test_without_charge_slope_a_vt_error_is_a_frequency_error(params):
    # K_oeq / N x 2 mV = 0.2 MHz on 250 MHz: DIV gains 3.2 ps a cycle once the inner loop settles
    run = timedomain.settle(params, 0.0, 300, v_t_start_v=params.v_t_lock_v + 2e-3,
                            outer_closed=False)
    slope = np.polyfit(np.arange(200, 300), run["error_s"][200:], 1)[0]
    assert slope == pytest.approx(-params.c_t_f * 2e-3 / params.k_prime_c * params.t_ref_s,
                                  rel=0.01)


def test_settle_starts_from_the_presets(params):
    start = params.v_t_lock_v + 1.5e-3
    run = timedomain.settle(params, 0.6e-9, 5, v_t_start_v=start)
    assert run["error_s"][0] == pytest.approx(0.6e-9, rel=1e-6)
    assert run["v_t_v"][0] == pytest.approx(start, abs=1e-12)
    assert run["v_ctrl_v"][0] == pytest.approx(params.v_ctrl0_v, abs=1e-12)
    with pytest.raises(timedomain.ModelError):
        timedomain.settle(params, 0.6e-9, 5, v_t_start_v=math.nan)
    with pytest.raises(timedomain.ModelError):
        timedomain.settle(params, 0.6e-9, 5, v_ctrl_start_v=math.nan)


def test_vctrl_preset_off_lock_is_a_frequency_error(params):
    # 1 mV low on V_CTRL: K_o / N x 1 mV = 189 kHz slow at DIV, 3.0 ps a cycle at first
    run = timedomain.settle(params, 0.0, 3, v_ctrl_start_v=params.v_ctrl0_v - 1e-3,
                            outer_closed=False)
    assert run["v_ctrl_v"][0] == pytest.approx(params.v_ctrl0_v - 1e-3, abs=1e-5)
    drift = params.k_o_hz_per_v / params.n_div * 1e-3 / params.f_ref_hz * params.t_ref_s
    assert run["error_s"][0] == pytest.approx(drift, rel=0.05)


def ota_run(params, **changes):
    p = params.with_changes(t_sample_s=0.0, **changes)
    return timedomain._Run(p, outer_closed=False, n_ref_cycles=10)


def test_slewing_ota1_ramps_at_its_slew_rate(params):
    run = ota_run(params, slew_1_v_per_s=0.05e9)
    tau = run.tau_o1
    run.add_packet(0.1)
    assert run.modes[0] == 1
    run.advance(1e-9)
    assert run.state[timedomain.V1] == pytest.approx(0.05, rel=1e-6)
    # slew ends where the pole's rate falls to 0.05 V/ns, then it settles exponentially
    t_end = (0.1 - 0.05e9 * tau) / 0.05e9
    run.advance(t_end + tau)
    assert run.modes == (0, 0, 0)
    assert run.state[timedomain.V1] == pytest.approx(0.1 - 0.05e9 * tau * math.exp(-1), rel=1e-4)

    down = ota_run(params, slew_1_v_per_s=0.1e9)
    down.add_packet(-0.1)
    down.advance(0.5e-9)
    assert down.state[timedomain.V1] == pytest.approx(-0.05, rel=1e-6)


def test_fast_ota1_follows_its_closed_loop_pole(params):
    run = ota_run(params, slew_1_v_per_s=math.inf)
    run.add_packet(0.1)
    run.advance(run.tau_o1)
    assert run.state[timedomain.V1] == pytest.approx(0.1 * (1 - math.exp(-1)), rel=1e-6)
    # 240 pF on SUM: feedback factor 0.133 and a pole 3.75 times slower than with 20 pF
    slow = ota_run(params, slew_1_v_per_s=math.inf, c_sum_f=240e-12)
    assert slow.tau_o1 == pytest.approx(run.tau_o1 * 0.5 / (40 / 300), rel=1e-9)


def test_slewing_ota2_ramps_at_its_slew_rate(params):
    run = ota_run(params, slew_2_v_per_s=0.04e9)
    run.state[timedomain.X2] = 0.2
    run.modes = run.modes_of(run.state)
    assert run.modes == (0, 1, 0)
    run.advance(2e-9)
    assert run.state[timedomain.U] == pytest.approx(0.08, rel=1e-6)


def test_pfd_reset_sets_the_mismatch_charge(params):
    """UP 6 uA and DN 4 uA both on for the reset pulse: 2 uA x t_reset onto C2 a cycle,
    beside the charge of the edge error itself (UP for a late DIV, DN for an early one)."""
    cycles = 30
    c1, c2, r = params.c1_f, params.c2_f, params.r_ohm
    tau = r * c1 * c2 / (c1 + c2)
    period = params.t_ref_s
    rises = []
    for t_reset in (80e-12, 160e-12):
        p = params.with_changes(i_up_a=6e-6, i_dn_a=4e-6, t_reset_s=t_reset)
        run = timedomain.settle(p, 0.0, cycles)
        error = run["error_s"][:cycles - 1]
        charge = 2e-6 * t_reset + np.where(error > 0, 6e-6, 4e-6) * error
        ages = (cycles - 0.5) * period - np.arange(1, cycles) * period
        expected = np.sum(charge / (c1 + c2) + charge * c1 / (c2 * (c1 + c2))
                          * np.exp(-ages / tau))
        rise = run["v_t_v"][-1] - run["v_t_v"][0]
        assert rise == pytest.approx(expected, rel=0.02)
        rises.append(rise)
    assert rises[0] > 0
    assert rises[1] == pytest.approx(2 * rises[0], rel=0.15)


def test_two_slope_ring_gain(params):
    """A frequency step settles V_CTRL at step / K_o on the side it lands on."""
    p = params.with_changes(k_o_hz_per_v=3.0e9, k_o_below_hz_per_v=6.0e9)
    up = timedomain.step_response(p, 10e6, 1500)
    down = timedomain.step_response(p, -10e6, 1500)
    assert up["v_ctrl_v"][-50:].mean() - p.v_ctrl0_v == pytest.approx(10e6 / 3.0e9, rel=0.02)
    assert down["v_ctrl_v"][-50:].mean() - p.v_ctrl0_v == pytest.approx(-10e6 / 6.0e9, rel=0.02)


# ------------------------------------------------------------------------------
# injection against known answers
# ------------------------------------------------------------------------------
def second_order():
    """Inner loop with its lags at 1 THz (no OTA, ripple or packet lags), zeta = 1/sqrt(2).

    The ring gain is cut by 16 so the loop sits a hundredth of f_ref, where the
    packets' sampling (about half a reference period of lag) moves the
    continuous-time answer by 2 %; at the nominal 11 MHz crossover it is 6 %.
    """
    p = nominal().with_changes(
        k_o_hz_per_v=3.6e9 / 16,
        f_gbw_1_hz=1e12, f_gbw_2_hz=1e12, f_ripple_hz=1e12, t_sample_s=0.0,
        slew_1_v_per_s=math.inf, slew_2_v_per_s=math.inf)
    return p.with_changes(tau_z_s=2 / math.sqrt(2) / loops.omega_n1(p))


def test_injected_inner_bandwidth_of_a_second_order_loop():
    # |H|^2 = (1 + 2 x^2) / (1 + x^4): -3 dB at x^2 = 2 + sqrt(5)
    p = second_order()
    f_n = loops.omega_n1(p) / (2 * math.pi)
    expected = f_n * math.sqrt(2 + math.sqrt(5))
    assert timedomain.inner_bw_injected_hz(p) == pytest.approx(expected, rel=0.03)


def test_injected_ring_suppression_of_a_second_order_loop():
    # 1 / (1 + L1) with L1 = omega_n^2 (1 + s tau_z) / s^2, outer loop far below
    p = second_order().with_changes(i_up_a=1e-9, i_dn_a=1e-9)
    f = 0.5e6
    w = 2 * math.pi * f
    loop = loops.omega_n1(p) ** 2 * (1 + 1j * w * p.tau_z_s) / (1j * w) ** 2
    expected = 20 * math.log10(abs(1 + loop))
    assert timedomain.ring_suppression_injected_db(p, f) == pytest.approx(expected, abs=0.3)
    # twice the ring gain suppresses more, by close to 6 dB well inside the loop
    double = p.with_changes(k_o_hz_per_v=2 * p.k_o_hz_per_v)
    assert timedomain.ring_suppression_injected_db(double, f) > expected + 4


def test_injected_rows_follow_the_s_domain_at_nominal(params):
    assert timedomain.inner_bw_injected_hz(params) == pytest.approx(loops.inner_bw_hz(params),
                                                                     rel=0.03)
    assert timedomain.ring_suppression_injected_db(params) == pytest.approx(
        loops.ring_suppression_db(params, 1e6), abs=0.5)
    step = timedomain.outer_step(params)
    assert timedomain.outer_peaking_db(params, step) == pytest.approx(
        loops.outer_peaking_db(params), abs=0.1)


def test_outer_step_takes_out_the_pump_mismatch_offset(params):
    # 1 % mismatch builds a static offset over the run; the step is read against a run without it
    p = params.with_changes(i_up_a=5.05e-6, i_dn_a=4.95e-6, t_reset_s=150e-12)
    step = timedomain.outer_step(p)
    assert np.mean(step[-200:]) == pytest.approx(1.0, abs=0.01)
    assert timedomain.outer_bw_hz(p, step) == pytest.approx(loops.outer_bw_hz(p), rel=0.03)


def test_unsettled_outer_step_raises(params):
    with pytest.raises(timedomain.ModelError):
        timedomain.outer_step(params, n_ref_cycles=40, longer=2)


# ------------------------------------------------------------------------------
# the settling run's start: release, warm-up at zero error, then the phase step
# ------------------------------------------------------------------------------
def test_warm_up_then_step_is_the_step_run_delayed(params):
    # at lock nothing moves before the step, and after it the run is the one
    # started with that error, cycle for cycle
    warm = timedomain.settle(params, 0.0, 60, step=(15, 0.6e-9))
    assert np.abs(warm["error_s"][:15]).max() < 1e-15
    assert warm["error_s"][15] == pytest.approx(0.6e-9, rel=1e-6)
    cold = timedomain.settle(params, 0.6e-9, 45)
    assert warm["error_s"][15:] == pytest.approx(cold["error_s"], abs=1e-15)
    assert warm["v_t_v"][15:] == pytest.approx(cold["v_t_v"], abs=1e-12)
    early = timedomain.settle(params, 0.0, 30, step=(10, -0.2e-9))
    assert early["error_s"][10] == pytest.approx(-0.2e-9, rel=1e-6)


@pytest.mark.parametrize("step", [(0, 0.6e-9), (40, 0.6e-9), (2.5, 0.6e-9), (10, 2.5e-9),
                                  (10, -1.1e-9), (10, float("nan"))])
def test_bad_phase_step_raises(params, step):
    with pytest.raises(timedomain.ModelError):
        timedomain.settle(params, 0.0, 40, step=step)


def test_settling_cycles_known_answer():
    error = [0.0, 1e-12, 0.0, 600e-12, -300e-12, 100e-12, -30e-12, 8e-12, 2e-12, 1e-12]
    assert timedomain.settling_cycles(error, 3, 10e-12) == 4
    assert timedomain.settling_cycles(error, 3, 40e-12) == 3
    assert timedomain.settling_cycles(error, 3, 1e-9) == 0
    # a warm-up error outside the band before the step does not count
    assert timedomain.settling_cycles([50e-12] + error[1:], 3, 10e-12) == 4


@pytest.mark.parametrize("error, cycle, band", [
    ([0.0, 600e-12, 300e-12], 1, 10e-12),          # not settled by the end
    ([0.0, 600e-12, 1e-12], 3, 10e-12),            # step outside the run
    ([0.0, 600e-12, 1e-12], 0, 10e-12),
    ([0.0, float("nan"), 1e-12], 1, 10e-12),
    ([0.0, 600e-12, 1e-12], 1, 0.0),
    ([[0.0, 1e-12]], 1, 10e-12),
])
def test_settling_cycles_bad_input_raises(error, cycle, band):
    with pytest.raises(timedomain.ModelError):
        timedomain.settling_cycles(error, cycle, band)


def test_damped_outer_loop_agrees_with_s_domain(params):
    # the damping pump's charge enters the edge model while its detector's UP or
    # DN is on; its outer transfer must follow loops.py's slope k + I_d
    p = params.with_changes(k_conv_c_per_s=-0.9e6 * params.k_prime_c)
    damped = p.with_changes(i_damp_up_a=0.006 * p.f_ref_hz * p.k_prime_c,
                            i_damp_dn_a=0.006 * p.f_ref_hz * p.k_prime_c)
    step = timedomain.outer_step(damped)
    assert timedomain.outer_bw_hz(damped, step) == pytest.approx(loops.outer_bw_hz(damped),
                                                                  rel=0.05)
    assert timedomain.outer_peaking_db(damped, step) == pytest.approx(
        loops.outer_peaking_db(damped), abs=0.3)
    assert timedomain.outer_peaking_db(damped, step) < timedomain.outer_peaking_db(p)


def test_damping_charge_is_the_current_times_the_error(params):
    # a static DIV lag dt with the outer loop closed: the damping pump adds
    # I_d dt to SUM each cycle (UP on for dt), read as V1's step over C_I1
    run = timedomain._Run(params.with_changes(i_damp_up_a=6e-6, i_damp_dn_a=5e-6), True, 1)
    assert run.damping_current_a() == 0.0
    run.damp_up = True
    assert run.damping_current_a() == pytest.approx(6e-6)
    run.damp_up, run.damp_down = False, True
    assert run.damping_current_a() == pytest.approx(-5e-6)
    # the PFD's own UP and DN do not drive it
    run.damp_down, run.up = False, True
    assert run.damping_current_a() == 0.0
    off = timedomain._Run(params.with_changes(i_damp_up_a=6e-6, i_damp_dn_a=6e-6), False, 1)
    off.damp_up = True
    assert off.damping_current_a() == 0.0


def test_reference_pin_step_follows_the_reference_transfer(params):
    pin = timedomain.outer_step(params, pin=True)
    measured = timedomain.outer_bw_hz(params, pin, f_high_hz=100e6)
    expected = loops.minus_3db_hz(lambda f: loops.reference_transfer(params, f), 1e3, 100e6)
    assert measured == pytest.approx(expected, rel=0.05)
    # the pin's transfer is far wider than the PFD's alone
    assert measured > 10 * timedomain.outer_bw_hz(params)
