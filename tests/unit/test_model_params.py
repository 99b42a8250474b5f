# ------------------------------------------------------------------------------
# test_model_params.py  Parameters from bench figures
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model import ParamError, from_figures, nominal  # noqa: E402
from model.params import NOISE_FIGURES, REQUIRED_FIGURES  # noqa: E402


def figures():
    return {
        "ring_kvco_4g75_ghz_per_v": 3.6,
        "conv_qd_pc": 7.0,
        "conv_qf_pc": 6.02,
        "conv_qt_pc": 0.98,
        "conv_vx_mv": 350.0,
        "conv_vt_mv": 350.0,
        "conv_delay_ns": 2.0,
        "li_ci1_pf": 40.0,
        "li_tau2_ns": 28.0,
        "li_tauz_ns": 58.0,
        "li_ripple_pole_mhz": 60.0,
        "ota_gbw_mhz": 300.0,
        "cp_up_ua": 5.2,
        "cp_dn_ua": 4.8,
    }


def noise_figures():
    return {
        "ota_noise_nv_rthz": 3.0, "vbuf_vt_noise_nv_rthz": 5.0, "vbuf_vx_noise_nv_rthz": 5.0,
        "ring_l1mhz_dbc_hz": -85.0, "ring_flicker_corner_mhz": 1.0, "cp_noise_pa_rthz": 2.0,
        "cp_on_pct": 3.0, "li_r2_kohm": 2.8, "li_rz_kohm": 5.8, "ref_floor_dbc_hz": -150.0,
        "pfd_floor_dbc_hz": -150.0, "outbuf_floor_dbc_hz": -155.0,
    }


def test_figures_give_the_plan():
    p = from_figures(figures(), res_scale=1.0, cap_scale=1.0, temperature_c=25)
    plan = nominal(with_noise=False)
    assert p.c_d_f == pytest.approx(20e-12)
    assert p.c_t_f == pytest.approx(2.8e-12)
    assert p.k_oeq_hz_per_v == pytest.approx(plan.k_oeq_hz_per_v)
    assert p.k_o_hz_per_v == pytest.approx(3.6e9)
    assert p.i_cp_a == pytest.approx(5e-6)
    assert (p.i_up_a, p.i_dn_a) == pytest.approx((5.2e-6, 4.8e-6))
    assert p.temperature_k == pytest.approx(298.15)
    assert p.noise_inputs_present == []


def test_filter_scales_with_corner():
    p = from_figures(figures(), res_scale=1.2, cap_scale=0.8, temperature_c=125)
    assert p.r_ohm == pytest.approx(8.4e3)
    assert p.c1_f == pytest.approx(240e-12)
    assert p.c2_f == pytest.approx(4e-12)


def test_qt_taken_at_its_own_vt():
    values = figures()
    values["conv_vt_mv"] = 175.0
    p = from_figures(values, 1.0, 1.0, 25)
    assert p.c_t_f == pytest.approx(5.6e-12)


def test_noise_figures_all_or_none():
    values = {**figures(), **noise_figures()}
    p = from_figures(values, 1.0, 1.0, 25)
    assert p.noise_inputs_missing == []
    assert p.ota1_noise_v_rthz == pytest.approx(3e-9)
    assert p.cp_on_fraction == pytest.approx(0.03)
    del values["li_rz_kohm"]
    with pytest.raises(ParamError, match="li_rz_kohm"):
        from_figures(values, 1.0, 1.0, 25)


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
        from_figures([("ota_gbw_mhz", 300.0)], 1.0, 1.0, 25)


def test_corner_scaling_keeps_products():
    p = nominal(with_noise=False)
    ss = p.scaled(1.2, 1.2)
    assert ss.i_cp_a * ss.r_ohm == pytest.approx(p.i_cp_a * p.r_ohm)
    assert ss.k_oeq_hz_per_v == pytest.approx(p.k_oeq_hz_per_v)
    assert ss.tau_z_s == pytest.approx(p.tau_z_s * 1.44)
    assert p.acquisition_gear().i_cp_a == pytest.approx(4 * p.i_cp_a)
    assert p.acquisition_gear().r_ohm == pytest.approx(p.r_ohm / 2)
    assert set(NOISE_FIGURES)  # the noise figure table is not empty
