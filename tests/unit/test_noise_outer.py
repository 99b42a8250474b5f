# ------------------------------------------------------------------------------
# test_noise_outer.py  Noise inputs of the outer loop and the edges
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
import noise_outer as no  # noqa: E402

F_SRC = 1e3 * 10 ** (np.arange(0, 8 * 50 + 1) / 50)     # 1 kHz .. 100 GHz, 50 a decade
F_OUT = no.F_GRID_HZ
KT = no.BOLTZMANN_J_PER_K * 300.0


# ------------------------------------------------------------------------------
# edge timing
# ------------------------------------------------------------------------------
def test_white_edge_timing_known_variance():
    # 4 pA/rtHz white into 10 fF at 15 mV/ps, 0.7 V: I = 150 uA, t_w = 23.3 ps
    s_i, cap, slope, vdd, f_edge = (4e-12) ** 2, 10e-15, 15e-3 / 1e-12, 0.7, 250e6
    psd = no.edge_timing_psd(F_SRC, np.full(F_SRC.size, s_i), f_edge, cap, slope, vdd, F_OUT)
    t_w = vdd / 2 / slope
    sigma2 = s_i * t_w / (2 * (cap * slope) ** 2)
    # one-sided over 0 .. f_edge / 2 integrates to the edge's variance
    assert np.allclose(psd * f_edge / 2, sigma2, rtol=1e-9)
    # the contract's white form: sigma_t sqrt(2 / f_edge)
    assert np.allclose(np.sqrt(psd), math.sqrt(sigma2) * math.sqrt(2 / f_edge), rtol=1e-9)


def test_edge_timing_scales_with_slope_cubed_and_rate():
    flat = np.full(F_SRC.size, 1e-23)
    slow = no.edge_timing_psd(F_SRC, flat, 250e6, 10e-15, 1e10, 0.7, F_OUT)
    fast = no.edge_timing_psd(F_SRC, flat, 250e6, 10e-15, 2e10, 0.7, F_OUT)
    assert np.allclose(slow / fast, 8.0, rtol=1e-9)
    # the same edge at 4.75 GHz: its variance spread over 19 times the band
    high = no.edge_timing_psd(F_SRC, flat, 4.75e9, 10e-15, 1e10, 0.7, F_OUT)
    assert np.allclose(slow / high, 19.0, rtol=1e-9)


def test_flicker_edge_timing_is_charge_over_current():
    s_i = 1e-22 * 1e6 / F_SRC            # 1/f, 10 pA/rtHz at 1 MHz
    cap, slope, vdd = 10e-15, 1.5e10, 0.7
    psd = no.edge_timing_psd(F_SRC, s_i, 250e6, cap, slope, vdd, F_OUT)
    t_w = vdd / 2 / slope
    low = F_OUT <= 1e5
    expected = (t_w / (cap * slope)) ** 2 * 1e-22 * 1e6 / F_OUT[low]
    assert np.allclose(psd[low], expected, rtol=0.02)


def trapezoid_wave(rise_s, fall_s, vdd=0.7, period=1e-9, cycles=3, step=0.1e-12):
    time = np.arange(0, cycles * period, step)
    phase = np.mod(time, period)
    value = np.clip(phase / rise_s, 0, 1) * vdd
    falling = phase >= period / 2
    value[falling] = np.clip(1 - (phase[falling] - period / 2) / fall_s, 0, 1) * vdd
    return time, value


def test_edge_slopes_rise_and_fall_not_swapped():
    time, value = trapezoid_wave(10e-12, 20e-12)
    _, rise = no.edge_slopes(time, value, 0.35, "rise", 0.2e-9)
    _, fall = no.edge_slopes(time, value, 0.35, "fall", 0.2e-9)
    assert np.allclose(rise, 0.07e12, rtol=1e-6)
    assert np.allclose(fall, 0.035e12, rtol=1e-6)
    # and the timing densities follow their own edge: slope^-3
    flat = np.full(F_SRC.size, 1e-23)
    psd_r = no.edge_timing_psd(F_SRC, flat, 250e6, 10e-15, rise[0], 0.7, F_OUT)
    psd_f = no.edge_timing_psd(F_SRC, flat, 250e6, 10e-15, fall[0], 0.7, F_OUT)
    assert np.allclose(psd_f / psd_r, 8.0, rtol=1e-6)


def test_edge_point_reads_the_stage_input_at_the_crossing():
    time, value = trapezoid_wave(10e-12, 20e-12)
    stage_in = 0.7 - value                # an inverting stage's input, exactly
    slope, v_in = no.edge_point(time, value, stage_in, 0.35, "rise", 0.2e-9)
    assert slope == pytest.approx(0.07e12, rel=1e-6)
    assert v_in == pytest.approx(0.35, abs=1e-6)
    shifted = 0.7 - np.interp(time - 2e-12, time, value)   # input 2 ps late: 0.49 V at the crossing
    _, v_in = no.edge_point(time, value, shifted, 0.35, "rise", 0.2e-9)
    assert v_in == pytest.approx(0.49, abs=1e-6)


def test_edge_point_refuses_unsettled_or_missing_edges():
    time, value = trapezoid_wave(10e-12, 20e-12)
    late = time >= 2e-9                    # the last cycle rises twice as slowly
    slow = np.clip(np.mod(time, 1e-9) / 20e-12, 0, 1) * 0.7
    value = np.where(late & (np.mod(time, 1e-9) < 0.5e-9), slow, value)
    with pytest.raises(no.NoiseError):
        no.edge_point(time, value, value, 0.35, "rise", 0.2e-9)
    with pytest.raises(no.NoiseError):
        no.edge_slopes(time, np.zeros_like(time), 0.35, "rise", 0.0)


# ------------------------------------------------------------------------------
# on-fraction
# ------------------------------------------------------------------------------
def test_gated_white_noise_takes_the_on_fraction():
    s = np.full(F_SRC.size, (2e-12) ** 2)
    psd = no.gated_psd(F_SRC, s, 250e6, 80e-12, F_OUT)
    assert np.allclose(psd, 0.02 * s[0], rtol=1e-9)
    assert np.allclose(np.sqrt(psd), 2e-12 * math.sqrt(0.02), rtol=1e-9)


def test_gated_flicker_noise_takes_the_fraction_squared():
    s = 1e-22 * 1e3 / F_SRC
    psd = no.gated_psd(F_SRC, s, 250e6, 80e-12, F_OUT)
    low = F_OUT <= 1e5
    assert np.allclose(psd[low], 0.02 ** 2 * 1e-22 * 1e3 / F_OUT[low], rtol=0.02)


def test_gated_refuses_a_bad_on_time():
    s = np.full(F_SRC.size, 1e-24)
    for t_on in (0.0, -1e-12, float("nan"), 4e-9):
        with pytest.raises(no.NoiseError):
            no.gated_psd(F_SRC, s, 250e6, t_on, F_OUT)


# ------------------------------------------------------------------------------
# 4kTR
# ------------------------------------------------------------------------------
def test_thermal_noise_against_hand_value():
    # 4 x 1.380649e-23 x 298.15 K x 8 kOhm = 1.31725e-16 V^2/Hz: 11.4771 nV/rtHz
    assert no.thermal_asd(8e3, 25.0) == pytest.approx(11.4771e-9, rel=1e-5)
    assert no.thermal_asd(8e3 * 1.2, 125.0) == pytest.approx(
        math.sqrt(4 * no.BOLTZMANN_J_PER_K * 398.15 * 9.6e3), rel=1e-12)
    with pytest.raises(no.NoiseError):
        no.thermal_asd(0.0, 25.0)
    with pytest.raises(no.NoiseError):
        no.thermal_asd(8e3, -300.0)


LF_TEXT = """
.subckt lf_outer VDD VSS IN PRE GEAR VT0
Rz_a IN rmid {4k*res_scale}       $ half of R
Rz_b rmid c1top {4k*res_scale}    $ other half
C1 c1top VSS {500p*cap_scale}
Rplain a b 2.2k
.ends lf_outer
"""


def test_cell_values_read_by_name_and_scaled():
    params = {"res_scale": 1.2, "cap_scale": 0.8}
    assert no.cell_value(LF_TEXT, "lf_outer", "Rz_a", params) == pytest.approx(4800.0)
    assert no.cell_value(LF_TEXT, "lf_outer", "C1", params) == pytest.approx(400e-12)
    assert no.cell_value(LF_TEXT, "lf_outer", "Rplain", params) == pytest.approx(2200.0)
    with pytest.raises(no.NoiseError):
        no.cell_value(LF_TEXT, "lf_outer", "Rz_c", params)
    with pytest.raises(no.NoiseError):
        no.cell_value(LF_TEXT, "lf_outer", "Rz_a", {"cap_scale": 1.0})
    with pytest.raises(no.NoiseError):
        no.cell_value(LF_TEXT, "other_cell", "Rz_a", params)
    with pytest.raises(no.NoiseError):
        no.cell_value(LF_TEXT.replace("{4k*res_scale}       $ half", "{4q*res_scale} $"),
                      "lf_outer", "Rz_a", params)


def test_copy_cell_refuses_a_stray_node():
    text = "\n".join([".subckt inv VDD VSS A Y", "N1 Y A VDD VDD pmos_lvt nfin=2 l=20n",
                      "N2 Y A x VSS nmos_lvt nfin=2 l=20n", ".ends inv"])
    assert "N1 Y A VDD VDD" in no.copy_cell(text, "inv", ["N1"], ["VDD", "VSS", "A", "Y"], "s")
    with pytest.raises(no.NoiseError):
        no.copy_cell(text, "inv", ["N1", "N2"], ["VDD", "VSS", "A", "Y"], "s")
    with pytest.raises(no.NoiseError):
        no.copy_cell(text, "inv", ["N3"], ["VDD", "VSS", "A", "Y"], "s")


def test_dpbias_average_replaces_the_switched_capacitors():
    lines = [".subckt dpbias VDD VSS REF VX PLLEN GEAR DPEN IBD"]
    lines += [f"{name} ta VSS 1f" for name in no.DPBIAS_SWITCHED]
    lines += ["Np1 vr pg VDD VDD pmos_lvt nfin=8 l=80n", ".ends dpbias"]
    copy = no.dpbias_average("\n".join(lines), 29.9e3)
    assert "Rsc vr VSS 29900" in copy and "Np1 vr pg" in copy
    assert not any(f"\n{name} " in copy for name in no.DPBIAS_SWITCHED)
    with pytest.raises(no.NoiseError):
        no.dpbias_average("\n".join(l for l in lines if not l.startswith("Crb")), 29.9e3)


# ------------------------------------------------------------------------------
# folding of a sampled density
# ------------------------------------------------------------------------------
def lorentzian_folded(f, s0, fc, fs):
    """Sum over every image of S0 / (1 + (f/fc)^2), closed form."""
    a = 2 * math.pi * fc / fs
    return s0 * (math.pi * fc / fs) * math.sinh(a) / (math.cosh(a) - np.cos(2 * math.pi * f / fs))


def test_folding_of_a_lorentzian_matches_its_closed_form():
    s0, fc, fs = 1e-17, 50e6, 250e6
    f_src = 1e3 * 10 ** (np.arange(0, 9 * 40 + 1) / 40)        # to 1 THz
    psd = s0 / (1 + (f_src / fc) ** 2)
    f_out = np.array([1e4, 1e6, 3e7, 1e8, 1.25e8])
    folded = no.sampled_psd(f_src, psd, fs, f_out)
    assert np.allclose(folded, lorentzian_folded(f_out, s0, fc, fs), rtol=0.01)
    # variance kept: the folded density over 0 .. fs/2 integrates to S0 fc pi / 2
    grid = np.linspace(1e3, fs / 2, 2001)
    total = np.trapezoid(no.sampled_psd(f_src, psd, fs, grid), grid)
    assert total == pytest.approx(s0 * fc * math.pi / 2, rel=0.01)


def test_folding_weights_the_images_and_leaves_a_band_limited_density():
    f_src = F_SRC
    psd = np.where(f_src <= 100.1e6, 1e-18, 1e-30)
    folded = no.sampled_psd(f_src, psd, 250e6, F_OUT)
    assert np.all(folded >= 1e-18) and np.all(folded < 1e-18 * 1.001)
    flat = np.full(f_src.size, 1e-18)
    cut = no.sampled_psd(f_src, flat, 250e6, F_OUT, h2=lambda f: (f < 125e6).astype(float))
    assert np.allclose(cut, 1e-18, rtol=1e-9)


def test_image_sums_refuse_bad_input():
    flat = np.full(F_SRC.size, 1e-18)
    with pytest.raises(no.NoiseError):
        no.image_sum(F_SRC, flat, 250e6, np.array([200e6]))          # above fs/2
    with pytest.raises(no.NoiseError):
        no.image_sum(F_SRC[:200], flat[:200], 250e6, F_OUT)          # sweep stops at 10 MHz
    with pytest.raises(no.NoiseError):
        no.image_sum(F_SRC, flat, 250e6, F_OUT, aperture_s=5e-9)      # window longer than period
    garbled = flat.copy()
    garbled[10] = np.nan
    with pytest.raises(no.NoiseError):
        no.image_sum(F_SRC, garbled, 250e6, F_OUT)
    with pytest.raises(no.NoiseError):
        no.image_sum(F_SRC[::-1], flat, 250e6, F_OUT)


# ------------------------------------------------------------------------------
# contract dicts and noise vectors
# ------------------------------------------------------------------------------
def test_nsd_dict_checks_the_contract():
    table = no.nsd(F_OUT, np.full(F_OUT.size, 1e-9), "V/rtHz", [("vt", 1.0)])
    assert table["unit"] == "V/rtHz" and table["points"] == (("vt", 1.0),)
    assert len(table["f_hz"]) == len(table["asd"]) == 41
    assert no.at_figure(table, 1e9) == pytest.approx(1.0)
    with pytest.raises(no.NoiseError):
        no.nsd(F_OUT[F_OUT >= 1e5], np.full(31, 1e-9), "V/rtHz", [("vt", 1.0)])
    with pytest.raises(no.NoiseError):
        no.nsd(F_OUT, np.full(F_OUT.size, 1e-9), "V/Hz", [("vt", 1.0)])
    with pytest.raises(no.NoiseError):
        no.nsd(F_OUT, np.full(F_OUT.size, 1e-9), "V/rtHz", [("vtb", 1.0)])
    with pytest.raises(no.NoiseError):
        no.nsd(F_OUT, -np.ones(F_OUT.size), "V/rtHz", [("vt", 1.0)])
    with pytest.raises(no.NoiseError):
        no.nsd(F_OUT[::8], np.full(F_OUT[::8].size, 1e-9), "V/rtHz", [("vt", 1.0)])


def test_noise_vectors_missing_or_garbled_raise():
    with pytest.raises(no.NoiseError):
        no._onoise({"scale": F_SRC}, "run")
    with pytest.raises(no.NoiseError):
        no._onoise({"scale": F_SRC, "onoise_spectrum": np.full(F_SRC.size - 1, 1e-9)}, "run")
    bad = np.full(F_SRC.size, 1e-9)
    bad[3] = np.inf
    with pytest.raises(no.NoiseError):
        no._onoise({"scale": F_SRC, "onoise_spectrum": bad}, "run")
    with pytest.raises(no.NoiseError):
        no._onoise({"scale": F_SRC, "onoise_spectrum": np.zeros(F_SRC.size)}, "run")
    f, s = no._onoise({"scale": F_SRC, "onoise_spectrum": np.full(F_SRC.size, 2e-9)}, "run")
    assert np.allclose(s, 4e-18)


def test_log_interp_refuses_extrapolation():
    assert no.log_interp([1.0, 100.0], [1.0, 1e-4], [10.0])[0] == pytest.approx(1e-2)
    with pytest.raises(no.NoiseError):
        no.log_interp([1.0, 100.0], [1.0, 1e-4], [1000.0])
    with pytest.raises(no.NoiseError):
        no.spice_number("4x4")
    assert no.spice_number("2meg") == pytest.approx(2e6)
    assert no.spice_number("1.7p") == pytest.approx(1.7e-12)


def test_stage_copy_holds_the_next_stage_output():
    copy = no.stage_copy([("refbuf", ["Nmp1", "Nmn1", "Nmp2", "Nmn2"], ())], "IN", "mid", ["OUT"])
    lines = copy.splitlines()
    assert lines[0] == ".subckt noise_stage VDD VSS IN mid OUT"
    assert lines[-1] == ".ends noise_stage"
    assert {line.split()[0] for line in lines[1:-1]} == {"Nmp1", "Nmn1", "Nmp2", "Nmn2", "Cw_mid"}
    # the next stage's output must be held (a port) or named as internal
    with pytest.raises(no.NoiseError):
        no.stage_copy([("refbuf", ["Nmp1", "Nmn1", "Nmp2", "Nmn2"], ())], "IN", "mid")


def test_levels_at_edges_read_each_vector_at_the_crossings():
    time, value = trapezoid_wave(10e-12, 20e-12)
    ramp = time * 1e9                      # 1 V a ns: its level is the crossing time in ns
    (level,) = no.levels_at_edges(time, value, 0.35, "rise", 0.2e-9, [ramp])
    assert level == pytest.approx((1.005 + 2.005) / 2, abs=1e-6)
