# ------------------------------------------------------------------------------
# test_model_report.py  The model's rows: the noise figures printed beside them
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import nominal, noise, report  # noqa: E402
from test_model_noise import all_sources  # noqa: E402


def fast_rows(monkeypatch):
    """rows() with the slow injection runs replaced by s-domain stand-ins."""
    from model import loops, timedomain
    monkeypatch.setattr(timedomain, "inner_bw_injected_hz", loops.inner_bw_hz)
    monkeypatch.setattr(timedomain, "outer_step", lambda p, pin=False: None)
    monkeypatch.setattr(timedomain, "outer_bw_hz", lambda p, step, **kw: 0.7e6)
    monkeypatch.setattr(timedomain, "outer_peaking_db", lambda p, step, **kw: 0.5)
    monkeypatch.setattr(timedomain, "ring_suppression_injected_db",
                        lambda p, f: loops.ring_suppression_db(p, f))


def test_rows_print_ota1_noise_beside_its_share_and_the_equivalent_gain(monkeypatch):
    fast_rows(monkeypatch)
    params = nominal()
    figures = {**all_sources(), "noise_ota1_input_nv_rthz": 10.8}
    rows = report.rows(params, figures)
    assert rows["jitter_ota1_input_nv_rthz"] == pytest.approx(10.8)
    assert rows["jitter_ps"] == pytest.approx(noise.jitter_by_source(params, figures)["jitter_ps"])
    # N f_ref C_T / (C_D V_X)
    expected = params.n_div * params.f_ref_hz * params.c_t_f / (params.c_d_f * params.v_x_v)
    assert rows["k_oeq_mhz_per_v"] == pytest.approx(expected / 1e6)


def test_rows_without_ota1_input_noise_fail(monkeypatch):
    fast_rows(monkeypatch)
    with pytest.raises(noise.ParamError):
        report.rows(nominal(), all_sources())


def test_rows_without_a_noise_source_fail(monkeypatch):
    fast_rows(monkeypatch)
    figures = {**all_sources(), "noise_ota1_input_nv_rthz": 10.8}
    del figures["_nsd_pfd"]
    with pytest.raises(noise.ParamError):
        report.rows(nominal(), figures)
