# ------------------------------------------------------------------------------
# test_model_noise.py  Jitter estimate by source
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model import ParamError, nominal, noise  # noqa: E402
from model import loops  # noqa: E402

F_SRC = tuple(np.logspace(3, 9, 61))


def flat(level, unit, *points):
    return {"f_hz": F_SRC, "asd": (level,) * len(F_SRC), "unit": unit, "points": points}


def all_sources():
    """Every source at a flat density of a plausible size."""
    return {
        "_nsd_ota1": flat(3e-9, "V/rtHz", ("ota1_input", 1.0)),
        "_nsd_ota1_dac": flat(2e-9, "V/rtHz", ("ota1_input", 1.0)),
        "_nsd_vx": flat(5e-9, "V/rtHz", ("ota1_input", 1.0), ("sum_current", 1e-3)),
        "_nsd_vx_alias": flat(3e-9, "V/rtHz", ("sum_current", 1e-3)),
        "_nsd_vcm": flat(2e-9, "V/rtHz", ("v1", 1.0)),
        "_nsd_ota2": flat(4e-9, "V/rtHz", ("v1", 1.0)),
        "_nsd_r2_mux": flat(1e-9, "V/rtHz", ("v1", 1.0)),
        "_nsd_rz": flat(1e-9, "V/rtHz", ("v1", 1.0)),
        "_nsd_level_div": flat(2e-12, "A/rtHz", ("sum_current", 1.0)),
        "_nsd_level_ref": flat(2e-12, "A/rtHz", ("sum_current", 1.0)),
        "_nsd_kt_c": flat(1e-12, "A/rtHz", ("sum_current", 1.0)),
        "_nsd_vt_buf": flat(5e-9, "V/rtHz", ("vt", 1.0)),
        "_nsd_filter_r": flat(1.1e-8, "V/rtHz", ("filter_r", 1.0)),
        "_nsd_pump": flat(1e-13, "A/rtHz", ("pump_current", 1.0)),
        "_nsd_dpump": flat(1e-13, "A/rtHz", ("sum_current", 1.0)),
        "_nsd_refbuf": flat(1e-18, "s/rtHz", ("ref_time", 1.0)),
        "_nsd_pfd": flat(1e-18, "s/rtHz", ("pfd_time", 1.0)),
        "_nsd_divider": flat(1e-18, "s/rtHz", ("div_time", 1.0)),
        "_nsd_outbuf": flat(1e-19, "s/rtHz", ("out_time", 1.0)),
        "ring_l1mhz_dbc_hz": -85.0,
        "ring_flicker_corner_mhz": 1.0,
    }


def test_white_phase_noise_integrates_to_known_jitter():
    p = nominal()
    f = noise.grid()
    # -120 dBc/Hz flat over 10 kHz..100 MHz: S_phi = 2e-12, sigma_phi = sqrt(2e-12 x 99.99e6)
    s_phi = np.full_like(f, 2e-12)
    expected = math.sqrt(2e-12 * (100e6 - 10e3)) / (2 * math.pi * 4.75e9) * 1e12
    assert noise.jitter_ps(p, s_phi, f) == pytest.approx(expected, rel=1e-6)
    assert noise.jitter_ps(p, 4 * s_phi, f) == pytest.approx(2 * expected, rel=1e-6)


def test_output_buffer_timing_is_its_own_jitter():
    # a white edge timing density d over 0..f_out/2 is sigma^2 = d^2 f_out / 2; over
    # 10 kHz..100 MHz alone the integral is d^2 (100 MHz - 10 kHz)
    p = nominal()
    figures = all_sources()
    d = 1e-19
    expected = d * math.sqrt(100e6 - 10e3) * 1e12
    assert noise.jitter_by_source(p, figures)["jitter_outbuf_ps"] == pytest.approx(expected,
                                                                                  rel=1e-6)


def test_total_is_the_rss_of_sources():
    result = noise.jitter_by_source(nominal(), all_sources())
    parts = [result[f"jitter_{name}_ps"] for name in noise.SOURCES]
    assert all(value > 0 for value in parts)
    assert result["jitter_ps"] == pytest.approx(math.sqrt(sum(v * v for v in parts)))


def test_front_end_gain_known_answer():
    p = nominal()
    expected = 2 * math.pi * p.n_div * (p.c_sum_f + p.c_i1_f) / p.k_prime_c
    assert noise.front_end_gain_rad_per_v(p) == pytest.approx(expected)
    # the path is that gain times the closed inner loop and the outer loop's error
    f = np.array([3e5, 1e6, 4e6, 3e7])
    loops_part = np.abs(loops.inner_closed(p, f) * loops.outer_error(p, f))
    assert np.abs(noise.path_ota1_input(p, f)) / loops_part == pytest.approx(expected, rel=1e-9)
    # in band (above the outer loop, below the inner loop) it is within the inner peaking
    assert abs(noise.path_ota1_input(p, np.array([1e6]))[0]) == pytest.approx(expected, rel=0.1)
    # and doubling SUM's capacitance with C_I1 doubles it
    big = p.with_changes(c_sum_f=2 * p.c_sum_f, c_i1_f=2 * p.c_i1_f)
    assert noise.front_end_gain_rad_per_v(big) == pytest.approx(2 * expected)


def test_paths_known_answers():
    p = nominal()
    low, high = np.array([1e3]), np.array([1e9])
    # the output buffer's timing goes straight out
    assert abs(noise.path_out_time(p, low)[0]) == pytest.approx(2 * math.pi * p.f_out_hz)
    # the reference's and the PFD's timing are followed fully at low frequency
    full = 2 * math.pi * p.f_ref_hz * p.n_div
    assert abs(noise.path_ref_time(p, low)[0]) == pytest.approx(full, rel=1e-3)
    assert abs(noise.path_pfd_time(p, low)[0]) == pytest.approx(full, rel=1e-3)
    assert abs(noise.path_div_time(p, low)[0]) == pytest.approx(full, rel=1e-3)
    # the ring's phase passes above both loops and is suppressed below them
    assert abs(noise.path_ring_phase(p, high)[0]) == pytest.approx(1.0, rel=0.02)
    assert abs(noise.path_ring_phase(p, low)[0]) < 1e-4
    # the filter's R reaches V_T through 1 / (1 + C2/C1) at low frequency
    ratio = noise.path_filter_r(p, low) / noise.path_vt(p, low)
    assert abs(ratio[0]) == pytest.approx(1 / (1 + p.c2_f / p.c1_f), rel=1e-3)
    # the pump's current reaches V_T through the filter's transimpedance
    ratio = noise.path_pump_current(p, low) / noise.path_vt(p, low)
    assert abs(ratio[0]) == pytest.approx(abs(loops.z_outer(p, low)[0]), rel=1e-9)
    # V_T inside the outer loop: removed at low frequency, rising as f
    vt = np.abs(noise.path_vt(p, np.array([1e3, 2e3])))
    assert vt[1] / vt[0] == pytest.approx(2.0, rel=0.02)


def test_gain_doubles_a_sources_jitter_and_points_add_coherently():
    p = nominal()
    figures = all_sources()
    one = noise.jitter_by_source(p, figures)["jitter_ota2_ps"]
    figures["_nsd_ota2"] = flat(4e-9, "V/rtHz", ("v1", 2.0))
    assert noise.jitter_by_source(p, figures)["jitter_ota2_ps"] == pytest.approx(2 * one)
    # the same point twice with opposite signs cancels; with equal signs doubles
    figures["_nsd_ota2"] = flat(4e-9, "V/rtHz", ("v1", 1.0), ("v1", -1.0))
    assert noise.jitter_by_source(p, figures)["jitter_ota2_ps"] == pytest.approx(0.0, abs=1e-12)
    figures["_nsd_ota2"] = flat(4e-9, "V/rtHz", ("v1", 1.0), ("v1", 1.0))
    assert noise.jitter_by_source(p, figures)["jitter_ota2_ps"] == pytest.approx(2 * one)


def test_density_follows_the_source_spectrum():
    # a density falling as 1/sqrt(f) (flicker) is read at each grid point, not at one
    p = nominal()
    figures = all_sources()
    f = np.asarray(F_SRC)
    figures["_nsd_ota2"] = {"f_hz": F_SRC, "asd": tuple(4e-9 * np.sqrt(1e6 / f)),
                            "unit": "V/rtHz", "points": (("v1", 1.0),)}
    grid = np.array([1e4, 1e6, 1e8])
    spectra, _ = noise.phase_noise_by_source(p, figures, grid)
    direct = np.abs(noise.path_v1(p, grid)) ** 2 * (4e-9 * np.sqrt(1e6 / grid)) ** 2
    assert spectra["ota2"] == pytest.approx(direct, rel=1e-6)


def test_ring_noise_6db_doubles_its_jitter_and_is_suppressed():
    p = nominal()
    figures = all_sources()
    base = noise.jitter_by_source(p, figures)["jitter_ring_ps"]
    figures["ring_l1mhz_dbc_hz"] = -85.0 + 20 * math.log10(2)
    assert noise.jitter_by_source(p, figures)["jitter_ring_ps"] == pytest.approx(2 * base,
                                                                                rel=1e-6)
    # free-running, -85 dBc/Hz at 1 MHz with no flicker integrates far above the loop's share
    f = noise.grid()
    free = noise.jitter_ps(p, noise.ring_free_running_s_phi(-85.0, 0.0, f), f)
    assert base < free / 3


def test_ring_model_slopes():
    f = np.array([1e6, 2e6])
    s = noise.ring_free_running_s_phi(-85.0, 0.0, f)
    assert 10 * math.log10(s[0] / s[1]) == pytest.approx(20 * math.log10(2), rel=1e-9)
    assert 10 * math.log10(s[0] / 2) == pytest.approx(-85.0)


@pytest.mark.parametrize("name", [n for n in noise.SOURCES if n != "ring"])
def test_missing_source_raises_naming_it(name):
    figures = all_sources()
    del figures[f"_nsd_{name}"]
    with pytest.raises(ParamError, match=name):
        noise.jitter_by_source(nominal(), figures)


def test_missing_ring_figures_raise():
    figures = all_sources()
    del figures["ring_flicker_corner_mhz"]
    with pytest.raises(ParamError, match="ring"):
        noise.jitter_by_source(nominal(), figures)


@pytest.mark.parametrize("garble", [
    lambda e: {**e, "f_hz": e["f_hz"][::-1]},                      # not rising
    lambda e: {**e, "asd": (-1e-9,) * len(e["asd"])},              # negative
    lambda e: {**e, "asd": e["asd"][:-1]},                         # lengths differ
    lambda e: {**e, "asd": (float("nan"),) * len(e["asd"])},       # not finite
    lambda e: {**e, "asd": ("x",) * len(e["asd"])},                # not numbers
    lambda e: {**e, "unit": "A/rtHz"},                             # wrong unit for the point
    lambda e: {**e, "points": (("nowhere", 1.0),)},                # unknown point
    lambda e: {**e, "points": ()},                                 # no point
    lambda e: {**e, "points": (("v1",),)},                         # no gain
    lambda e: {**e, "f_hz": tuple(np.logspace(5, 9, 61))},         # does not reach 10 kHz
    lambda e: {key: value for key, value in e.items() if key != "unit"},
    lambda e: [1, 2, 3],
])
def test_garbled_source_raises(garble):
    figures = all_sources()
    figures["_nsd_ota2"] = garble(figures["_nsd_ota2"])
    with pytest.raises(ParamError):
        noise.jitter_by_source(nominal(), figures)


def test_block_spectrum_keeps_a_good_entry_and_refuses_a_short_or_sparse_one():
    f = np.logspace(4, 8, 21)                   # 5 a decade over the band
    entry = noise.block_spectrum(f, np.full(f.size, 2e-9), "V/rtHz", [("v1", -1.5)])
    assert entry["points"] == (("v1", -1.5),) and len(entry["f_hz"]) == 21
    assert entry["asd"][0] == pytest.approx(2e-9)
    for bad_f in (np.logspace(4.1, 8, 21), np.logspace(4, 7.9, 21), np.logspace(4, 8, 17)):
        with pytest.raises(ParamError):
            noise.block_spectrum(bad_f, np.full(bad_f.size, 2e-9), "V/rtHz", [("v1", 1.0)])
    with pytest.raises(ParamError):
        noise.block_spectrum(f, np.full(f.size, 2e-9), "V/rtHz", [("ref_time", 1.0)])
    with pytest.raises(ParamError):
        noise.block_spectrum(f, np.full(f.size, -2e-9), "V/rtHz", [("v1", 1.0)])
    # a point the model knows but the block run may not name
    assert noise.block_spectrum(f, np.full(f.size, 2e-9), "V/rtHz", [("v1", 1.0)],
                                allowed=("v1", "vt"))["points"] == (("v1", 1.0),)
    with pytest.raises(ParamError):
        noise.block_spectrum(f, np.full(f.size, 2e-9), "V/rtHz", [("vt", 1.0)],
                             allowed=("v1",))
