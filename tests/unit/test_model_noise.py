# ------------------------------------------------------------------------------
# test_model_noise.py  Jitter estimate by source
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model import ParamError, nominal, noise, rows  # noqa: E402
from model.params import NOISE_FIELDS  # noqa: E402


def test_white_phase_noise_integrates_to_known_jitter():
    p = nominal()
    f = noise.grid()
    # -120 dBc/Hz flat over 10 kHz..100 MHz: S_phi = 2e-12, sigma_phi = sqrt(2e-12 x 99.99e6)
    s_phi = np.full_like(f, 2e-12)
    expected = math.sqrt(2e-12 * (100e6 - 10e3)) / (2 * math.pi * 4.75e9) * 1e12
    assert noise.jitter_ps(p, s_phi, f) == pytest.approx(expected, rel=1e-6)
    assert noise.jitter_ps(p, 4 * s_phi, f) == pytest.approx(2 * expected, rel=1e-6)


def test_total_is_the_rss_of_sources():
    result = noise.jitter_by_source(nominal())
    parts = [result[f"jitter_{name}_ps"] for name in noise.SOURCES]
    assert all(value > 0 for value in parts)
    assert result["jitter_ps"] == pytest.approx(math.sqrt(sum(v * v for v in parts)))


def test_converter_ktc_falls_as_root_of_capacitance():
    p = nominal()
    big = p.with_changes(c_d_f=2 * p.c_d_f, c_f_f=2 * p.c_f_f, c_t_f=2 * p.c_t_f,
                         c_i1_f=2 * p.c_i1_f)
    ratio = (noise.jitter_by_source(p)["jitter_conv_ps"]
             / noise.jitter_by_source(big)["jitter_conv_ps"])
    assert ratio == pytest.approx(math.sqrt(2), rel=0.01)


def test_resistor_noise_follows_temperature():
    p = nominal()
    hot = p.with_changes(temperature_k=2 * p.temperature_k)
    for name in ("conv", "filter", "loopint"):
        ratio = (noise.jitter_by_source(hot)[f"jitter_{name}_ps"]
                 / noise.jitter_by_source(p)[f"jitter_{name}_ps"])
        assert ratio == pytest.approx(math.sqrt(2), rel=1e-6)


def test_ring_noise_6db_doubles_its_jitter_and_is_suppressed():
    p = nominal()
    louder = p.with_changes(ring_l_1mhz_dbc_hz=p.ring_l_1mhz_dbc_hz + 20 * math.log10(2))
    ratio = (noise.jitter_by_source(louder)["jitter_ring_ps"]
             / noise.jitter_by_source(p)["jitter_ring_ps"])
    assert ratio == pytest.approx(2, rel=1e-6)
    f = noise.grid()
    free = noise.jitter_ps(p, noise.ring_free_running_s_phi(p, f), f)
    assert free > 10 * noise.jitter_by_source(p)["jitter_ring_ps"]


def test_ring_model_slopes():
    p = nominal().with_changes(ring_flicker_corner_hz=1e-9)
    s_phi = noise.ring_free_running_s_phi(p, np.array([1e6, 1e7]))
    assert 10 * math.log10(s_phi[0] / 2) == pytest.approx(-85.0, abs=1e-6)
    assert s_phi[0] / s_phi[1] == pytest.approx(100, rel=1e-6)


@pytest.mark.parametrize("name", NOISE_FIELDS)
def test_missing_noise_input_raises_naming_it(name):
    p = nominal().with_changes(**{name: None})
    with pytest.raises(ParamError, match=name):
        noise.jitter_by_source(p)
    with pytest.raises(ParamError, match=name):
        rows(p)


def test_rows_without_noise_inputs_have_no_jitter():
    result = rows(nominal(with_noise=False))
    assert "jitter_ps" not in result
    assert set(result) >= {"inner_bw_mhz", "outer_bw_mhz", "outer_peaking_db", "bw_ratio",
                           "ring_suppression_1mhz_db"}
    with_noise = rows(nominal())
    assert with_noise["jitter_ps"] > 0
    assert all(f"jitter_{name}_ps" in with_noise for name in noise.SOURCES)
