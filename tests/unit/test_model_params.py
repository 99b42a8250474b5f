# ------------------------------------------------------------------------------
# test_model_params.py  Parameters from bench figures
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model import ParamError, from_figures, nominal  # noqa: E402
from model.params import DAMPING_FIGURES, REQUIRED_FIGURES  # noqa: E402


def figures():
    """Plausible bench figures at tt: the plan's converter and filter, ideal bias."""
    return {
        "ring_kvco_4g75_ghz_per_v": 3.6,
        "ring_vctrl_4g75_v": 0.334,
        "conv_qd_pc": 7.0,
        "conv_qt_pc": 0.98,
        "conv_vx_mv": 350.0,
        "conv_vt_mv": 350.0,
        "conv_balance_vt_mv": 350.0,
        "conv_delay_ns": 0.4,
        "conv_k_fc_per_ns": 2.0,
        "li_ci1_pf": 40.0,
        "li_sum_pf": 60.0,
        "li_tau2_ns": 28.0,
        "li_tauz_ns": 58.0,
        "li_ripple_pole_mhz": 60.0,
        "ota1_slew_v_per_ns": 0.15,
        "sum_recovery_ns": 0.3,
        "ota2_gbw_mhz": 300.0,
        "ota2_slew_v_per_ns": 0.6,
        "pfd_reset_ps": 150.0,
        "cp_up_ua": 5.2,
        "cp_dn_ua": 4.8,
        "bias_icp_ua": 5.0,
        "bias_iota_ua": 10.0,
        "lf_r_kohm": 7.0,
        "lf_c1_pf": 300.0,
        "lf_c2_pf": 5.0,
    }


def test_figures_give_the_plan():
    p = from_figures(figures(), res_scale=1.0, cap_scale=1.0, temperature_c=25)
    plan = nominal()
    assert p.c_d_f == pytest.approx(20e-12)
    assert p.c_t_f == pytest.approx(2.8e-12)
    assert p.k_oeq_hz_per_v == pytest.approx(plan.k_oeq_hz_per_v)
    assert p.k_o_hz_per_v == pytest.approx(3.6e9)
    assert p.i_cp_a == pytest.approx(5e-6)
    assert (p.i_up_a, p.i_dn_a) == pytest.approx((5.2e-6, 4.8e-6))
    assert p.temperature_k == pytest.approx(298.15)
    assert (p.i_damp_up_a, p.i_damp_dn_a) == (0.0, 0.0)


def test_filter_from_its_bench():
    values = figures()
    values.update(lf_r_kohm=8.4, lf_c1_pf=240.0, lf_c2_pf=4.0)
    p = from_figures(values, res_scale=1.2, cap_scale=0.8, temperature_c=125)
    assert (p.r_ohm, p.c1_f, p.c2_f) == pytest.approx((8.4e3, 240e-12, 4e-12))


def test_qt_taken_at_its_own_vt():
    values = figures()
    values["conv_vt_mv"] = 175.0
    values["conv_balance_vt_mv"] = 175.0
    p = from_figures(values, 1.0, 1.0, 25)
    assert p.c_t_f == pytest.approx(5.6e-12)


def test_lock_vt_is_the_converter_benchs_balance():
    values = figures()
    values["conv_balance_vt_mv"] = 340.0
    p = from_figures(values, 1.0, 1.0, 25)
    assert p.v_t_lock_v == pytest.approx(0.340, rel=1e-9)
    # a higher balance needs less fixed REF charge: C_F falls by C_T x 10 mV / V_X
    assert p.c_f_f == pytest.approx(17.2e-12 + 2.8e-12 * 0.010 / 0.350, rel=1e-9)


def test_new_inputs_reach_their_fields():
    p = from_figures(figures(), 1.0, 1.0, 25)
    assert p.t_reset_s == pytest.approx(150e-12)
    assert p.k_conv_c_per_s == pytest.approx(2.0e-6)
    assert p.c_sum_f == pytest.approx(20e-12)
    # SUM's 60 pF recovering in 0.3 ns with C_I1 = 40 pF: GBW_1 = 60 / (2 pi 0.3 ns 40)
    f_gbw_1 = 60 / (2 * math.pi * 0.3e-9 * 40)
    assert (p.f_gbw_1_hz, p.f_gbw_2_hz) == pytest.approx((f_gbw_1, 300e6))
    assert (p.slew_1_v_per_s, p.slew_2_v_per_s) == pytest.approx((0.15e9, 0.6e9))
    assert p.t_sum_recovery_s == pytest.approx(0.3e-9)
    assert p.t_sample_s == pytest.approx(0.4e-9)
    assert p.v_ctrl0_v == pytest.approx(0.334)
    # OTA1's feedback factor: 40 pF against 20 pF on SUM and the 20 pF packet
    assert p.beta_1 == pytest.approx(0.5)
    # with the packet's 20 pF on SUM as well: 0.3 ns x 80 / 60
    assert p.t_sum_model_s == pytest.approx(0.4e-9)
    assert p.conv_charge_table is None


def test_first_loop_feedback_factor():
    # 240 pF on SUM: 40 / (40 + 240 + 20) = 0.133, not the 0.67 of C_I1 and C_D alone;
    # the SUM step sees C_I1 beside the 240 pF
    values = figures()
    values["li_sum_pf"] = 280.0
    assert from_figures(values, 1.0, 1.0, 25).beta_1 == pytest.approx(0.1333, rel=1e-3)
    values["li_sum_pf"] = 30.0
    with pytest.raises(ParamError, match="li_sum_pf"):
        from_figures(values, 1.0, 1.0, 25)


def test_bias_currents_scale_pump_and_otas():
    f_gbw_1 = 60 / (2 * math.pi * 0.3e-9 * 40)
    values = figures()
    values["bias_icp_ua"] = 6.0         # 20 % over the pump bench's 5 uA
    values["bias_iota_ua"] = 5.0        # half the OTA benches' 10 uA
    p = from_figures(values, 1.0, 1.0, 25)
    assert (p.i_up_a, p.i_dn_a) == pytest.approx((6.24e-6, 5.76e-6))
    assert (p.f_gbw_1_hz, p.slew_1_v_per_s) == pytest.approx((f_gbw_1 / 2, 0.075e9))
    assert (p.f_gbw_2_hz, p.slew_2_v_per_s) == pytest.approx((150e6, 0.3e9))
    # the pump bench's source is 5 uA / res_scale: at res_scale 1.25 that is 4 uA
    values = figures()
    values["bias_icp_ua"] = 4.0
    p = from_figures(values, 1.25, 1.0, 25)
    assert p.i_up_a == pytest.approx(5.2e-6)


def test_charge_table_sorted():
    values = figures()
    values["_shift_dt_s"] = np.array([0.5, -0.5, 0.0]) * 1e-9
    values["_shift_charge_c"] = np.array([11.0, 9.0, 10.0]) * 1e-15
    p = from_figures(values, 1.0, 1.0, 25)
    assert p.conv_charge_table[0] == pytest.approx((-0.5e-9, 0.0, 0.5e-9))
    assert p.conv_charge_table[1] == pytest.approx((9e-15, 10e-15, 11e-15))
    # less its value at dt = 0: +-1 fC at +-0.5 ns, held beyond the table
    assert p.conv_extra_charge_c(0.25e-9) == pytest.approx(0.5e-15)
    assert p.conv_extra_charge_c(-0.5e-9) == pytest.approx(-1e-15)
    assert p.conv_extra_charge_c(2e-9) == pytest.approx(1e-15)
    # k from the table's slope, 2 fC/ns, not the printed 2.0 fC/ns by chance
    assert p.k_conv_c_per_s == pytest.approx(2e-6)


def test_charge_table_carries_the_sign_and_smooths_noise():
    values = figures()                      # conv_k_fc_per_ns = 2.0, a magnitude
    dt = np.linspace(-1e-9, 1e-9, 9)
    noise = 0.5e-15 * np.array([1, -1, 1, -1, 1, -1, 1, -1, 1])
    values["_shift_dt_s"] = dt
    values["_shift_charge_c"] = -3e-6 * dt + 0.6e-15 + noise
    p = from_figures(values, 1.0, 1.0, 25)
    assert p.k_conv_c_per_s == pytest.approx(-3e-6, rel=0.1)
    # the cubic through the noisy points keeps the line's slope near dt = 0
    local = (p.conv_extra_charge_c(0.25e-9) - p.conv_extra_charge_c(-0.25e-9)) / 0.5e-9
    assert local == pytest.approx(-3e-6, rel=0.3)
    assert p.conv_extra_charge_c(0.0) == pytest.approx(0.0, abs=1e-20)
    # a bend at large dt is kept: charge saturating as a cube
    values["_shift_charge_c"] = 2e-6 * dt - 1e12 * dt ** 3
    p = from_figures(values, 1.0, 1.0, 25)
    assert p.conv_extra_charge_c(1e-9) == pytest.approx(1e-15, rel=1e-6)


def test_linear_slope_without_a_table():
    p = from_figures(figures(), 1.0, 1.0, 25)
    assert p.conv_extra_charge_c(0.1e-9) == pytest.approx(2e-6 * 0.1e-9)
    assert p.conv_extra_charge_c(-0.1e-9) == pytest.approx(-2e-6 * 0.1e-9)


@pytest.mark.parametrize("dt, charge", [
    ([0.5, -0.5], None),
    ([-0.5, 0.5], [1.0]),
    ([-0.5, 0.5], [1.0, math.nan]),
    ([-0.5, -0.5, 0.5], [1.0, 2.0, 3.0]),
    ([0.1, 0.5], [1.0, 2.0]),
    (["a", 0.5], [1.0, 2.0]),
    ([[-0.5, 0.5]], [[1.0, 2.0]]),
])
def test_garbled_charge_table_raises(dt, charge):
    values = figures()
    values["_shift_dt_s"] = dt
    if charge is not None:
        values["_shift_charge_c"] = charge
    with pytest.raises(ParamError):
        from_figures(values, 1.0, 1.0, 25)


def test_damping_pump_from_its_bench_both_or_neither():
    values = {**figures(), "dp_up_ua": 6.2, "dp_dn_ua": 5.8}
    p = from_figures(values, res_scale=1.2, cap_scale=1.2, temperature_c=125)
    # its own switched-capacitor bias: no bias ratio applied
    assert (p.i_damp_up_a, p.i_damp_dn_a) == pytest.approx((6.2e-6, 5.8e-6))
    assert p.i_damp_a == pytest.approx(6e-6)
    for key in DAMPING_FIGURES:
        partial = dict(values)
        del partial[key]
        with pytest.raises(ParamError, match=key):
            from_figures(partial, 1.0, 1.0, 25)
    for garbage in ("abc", math.nan, -1.0):
        with pytest.raises(ParamError):
            from_figures({**values, "dp_up_ua": garbage}, 1.0, 1.0, 25)


def test_net_slope_known_answers():
    p = nominal().with_changes(i_damp_up_a=6e-6, i_damp_dn_a=6e-6)
    # k = 0: the net slope is I_d / Q_D, 6 uA / 7 pC = 0.857 per us
    assert p.net_slope_per_s == pytest.approx(6e-6 / 7e-12)
    # a converter slope of -3 fC/ns (the damping sign's opposite) takes it down
    q = p.with_changes(k_conv_c_per_s=-3e-6)
    assert q.net_slope_per_s == pytest.approx(3e-6 / 7e-12)
    # with a table, the local slope at dt = 0 counts, not the chord: a cubic
    # with slope -4 fC/ns at 0 and +2 fC/ns mean over +-1 ns
    dt = np.linspace(-1e-9, 1e-9, 9)
    charge = -4e-6 * dt + 6e-6 * dt ** 3 / 1e-18 * 1e-9
    table = (tuple(dt), tuple(charge))
    r = p.with_changes(conv_charge_table=table)
    assert r.net_slope_per_s == pytest.approx((-4e-6 + 6e-6) / 7e-12, rel=1e-6)
    with pytest.raises(ParamError):
        nominal().with_changes(i_damp_up_a=-1e-6)


@pytest.mark.parametrize("key", sorted(REQUIRED_FIGURES))
def test_missing_figure_raises_naming_it(key):
    values = figures()
    del values[key]
    with pytest.raises(ParamError, match=key):
        from_figures(values, 1.0, 1.0, 25)


@pytest.mark.parametrize("garbage", ["abc", None, math.nan, math.inf, True, [1.0]])
def test_garbled_figure_raises(garbage):
    values = figures()
    values["li_ci1_pf"] = garbage
    with pytest.raises(ParamError):
        from_figures(values, 1.0, 1.0, 25)


def test_non_positive_values_raise():
    values = figures()
    values["cp_dn_ua"] = -4.8
    with pytest.raises(ParamError, match="i_dn_a"):
        from_figures(values, 1.0, 1.0, 25)
    values = figures()
    values["conv_vx_mv"] = 0.0
    with pytest.raises(ParamError):
        from_figures(values, 1.0, 1.0, 25)


def test_not_a_dict_raises():
    with pytest.raises(ParamError):
        from_figures([("ota2_gbw_mhz", 300.0)], 1.0, 1.0, 25)


def test_corner_scaling_keeps_products():
    p = nominal()
    ss = p.scaled(1.2, 1.2)
    assert ss.i_cp_a * ss.r_ohm == pytest.approx(p.i_cp_a * p.r_ohm)
    assert ss.k_oeq_hz_per_v == pytest.approx(p.k_oeq_hz_per_v)
    assert ss.tau_z_s == pytest.approx(p.tau_z_s * 1.44)
    assert p.acquisition_gear().i_cp_a == pytest.approx(4 * p.i_cp_a)
    assert p.acquisition_gear().r_ohm == pytest.approx(p.r_ohm / 2)
    damped = p.with_changes(i_damp_up_a=6e-6, i_damp_dn_a=5e-6)
    # the damping pump is off in the acquisition gear and follows the packet's capacitors
    assert damped.acquisition_gear().i_damp_a == 0.0
    assert damped.scaled(1.2, 0.8).i_damp_up_a == pytest.approx(4.8e-6)


def test_ct_is_the_shift_benchs_slope_where_it_ran():
    values = figures()
    values["conv_vt_slope_fc_per_mv"] = 2.5
    p = from_figures(values, 1.0, 1.0, 25)
    assert p.c_t_f == pytest.approx(2.5e-12)
    assert p.v_t_lock_v == pytest.approx(0.350, rel=1e-9)
    values["conv_vt_slope_fc_per_mv"] = "garbled"
    with pytest.raises(ParamError):
        from_figures(values, 1.0, 1.0, 25)
    values["conv_vt_slope_fc_per_mv"] = -2.5
    with pytest.raises(ParamError):
        from_figures(values, 1.0, 1.0, 25)
