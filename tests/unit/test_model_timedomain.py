# ------------------------------------------------------------------------------
# test_model_timedomain.py  Edge model against the s-domain loops
# ------------------------------------------------------------------------------
import sys
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model import loops, nominal, timedomain  # noqa: E402


@pytest.fixture(scope="module")
def params():
    return nominal(with_noise=False)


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
    early = timedomain.settle(params, -10e-12, 300)
    # mirror image within 0.5 % of the start error (edge timing is only weakly non-linear)
    assert np.allclose(early["error_s"], -0.5 * late["error_s"][:300], atol=0.05e-12, rtol=0)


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
