# ------------------------------------------------------------------------------
# test_noise_packet.py  Packet noise: slopes, sampling, kT/C and the probe copy
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
import noise_packet as npk  # noqa: E402
from noise_packet import NoiseError  # noqa: E402

FV_CONV = (Path(__file__).resolve().parents[2] / "spice" / "fv_conv.sp").read_text()
F_REF = 250e6

# a netlist of packet capacitors with round values, for a hand kT/C
CAPS = """
Cd    bd   ad   {10p*cap_scale}   $ C_D
Cdb   bd   VSS  1p                $ C_bD
Cf    br   af   {8p*cap_scale}
Ct    br   at   1p
Ccf0  br   ac0  100f
Ccf1  br   ac1  200f
Ccf2  br   ac2  400f
Ccf3  br   ac3  800f
Ccf4  br   ac4  1.6p
"""


# central difference

def test_central_difference_known_slope_both_orders():
    q0, k = -5.9e-15, -18.7e-12          # C and C/V, as the DIV gate's
    plus, minus = q0 + k * 5e-3, q0 - k * 5e-3
    assert npk.central_difference(5e-3, plus, -5e-3, minus) == pytest.approx(k, rel=1e-12)
    assert npk.central_difference(-5e-3, minus, 5e-3, plus) == pytest.approx(k, rel=1e-12)
    # the sign and a factor of two are caught
    assert npk.central_difference(5e-3, minus, -5e-3, plus) == pytest.approx(-k, rel=1e-12)
    assert npk.central_difference(5e-3, plus, -5e-3, minus) != pytest.approx(2 * k, rel=0.1)


def test_central_difference_cancels_curvature():
    def q(v):
        return 1e-15 + 3e-12 * v + 4e-10 * v ** 2
    assert npk.central_difference(5e-3, q(5e-3), -5e-3, q(-5e-3)) == pytest.approx(3e-12, rel=1e-9)


def test_central_difference_refuses_bad_pairs():
    with pytest.raises(NoiseError):
        npk.central_difference(5e-3, 1e-15, 5e-3, 2e-15)
    with pytest.raises(NoiseError):
        npk.central_difference(5e-3, float("nan"), -5e-3, 2e-15)
    with pytest.raises(NoiseError):
        npk.central_difference(5e-3, "x", -5e-3, 2e-15)


# integration and folding

def test_power_law_integral_exact():
    f = np.logspace(3, 9, 61)
    assert npk.integrate_power_law(f, np.full(f.size, 4e-18)) == pytest.approx(
        4e-18 * (1e9 - 1e3), rel=1e-9)
    assert npk.integrate_power_law(f, 1e-12 / f) == pytest.approx(1e-12 * math.log(1e6), rel=1e-9)


def test_folding_white_of_known_variance():
    f = np.logspace(3, 10, 71)
    a = 3e-9                                 # V/rtHz, flat to 10 GHz
    f_out, asd, sigma2 = npk.sampled_density(f, np.full(f.size, a), F_REF)
    assert sigma2 == pytest.approx(a * a * (1e10 - 1e3), rel=1e-9)
    white = math.sqrt(2 * a * a * (1e10 - 1e3) / F_REF)
    assert np.allclose(asd, white, rtol=1e-9)
    assert f_out[-1] <= F_REF / 2 and f_out[-1] >= 1e8 and f_out[0] == 1e3
    # the variance is kept: white over 0..f_ref/2 holds sigma^2
    assert white ** 2 * F_REF / 2 == pytest.approx(sigma2, rel=1e-9)


def test_folding_keeps_flicker_and_narrow_band_shape():
    f = np.logspace(3, 10, 71)
    white_v = 3e-9
    asd = white_v * np.sqrt(1 + 1e5 / f) / np.sqrt(1 + (f / 5e6) ** 2)
    f_out, out, sigma2 = npk.sampled_density(f, asd, F_REF)
    level = math.sqrt(2 * sigma2 / F_REF)
    below = f <= F_REF / 2
    assert np.allclose(out, np.maximum(asd[below], level))
    # at 1 kHz the flicker is above the folded level and kept as it is
    assert out[0] == pytest.approx(asd[0]) and asd[0] > level
    # near f_ref/2 the node's own density is far below: the folded level
    assert out[-1] == pytest.approx(level)


def test_folding_refuses_short_or_garbled_sweeps():
    f = np.logspace(3, 7, 41)
    with pytest.raises(NoiseError):
        npk.sampled_density(f, np.full(f.size, 1e-9), F_REF)     # ends below f_ref/2
    f = np.logspace(3, 10, 71)
    bad = np.full(f.size, 1e-9)
    bad[5] = np.nan
    with pytest.raises(NoiseError):
        npk.sampled_density(f, bad, F_REF)
    with pytest.raises(NoiseError):
        npk.sampled_density(f, np.full(f.size - 1, 1e-9), F_REF)
    with pytest.raises(NoiseError):
        npk.sampled_density(f[::-1], np.full(f.size, 1e-9), F_REF)
    with pytest.raises(NoiseError):
        npk.sampled_density(f, -np.full(f.size, 1e-9), F_REF)
    with pytest.raises(NoiseError):
        npk.sampled_density(f, ["a"] * f.size, F_REF)


def test_at_frequency_log_log_and_inside():
    f = np.array([1e5, 1e6, 1e7])
    assert npk.at_frequency(f, [1.0, 10.0, 100.0], 3.1623e6) == pytest.approx(31.623, rel=1e-3)
    with pytest.raises(NoiseError):
        npk.at_frequency(f, [1.0, 10.0, 100.0], 2e7)


# capacitors and kT/C

def test_kt_c_hand_value():
    values = npk.capacitor_values(CAPS, 1.0)
    caps = npk.packet_capacitance(values, 16)
    assert caps["bd"] == pytest.approx(11e-12)
    assert caps["br"] == pytest.approx(12.1e-12)
    # code 16: step 4 in C_F, steps 0..3 are C_bR
    assert caps["c_f"] == pytest.approx(9.6e-12) and caps["c_br"] == pytest.approx(1.5e-12)
    q2 = npk.kt_c_charge_variance(caps, 26.85)       # 300 K
    # 2 kT (11 + 12.1) pF at 300 K, by hand
    assert q2 == pytest.approx(1.9136e-31, rel=1e-4)
    assert npk.white_current_asd(q2, F_REF) == pytest.approx(9.7816e-12, rel=1e-4)


def test_kt_c_moves_with_scale_code_and_temperature():
    base = npk.kt_c_charge_variance(npk.packet_capacitance(npk.capacitor_values(CAPS, 1.0), 16),
                                    26.85)
    scaled = npk.packet_capacitance(npk.capacitor_values(CAPS, 1.2), 16)
    # C_D and C_F scale, the plain values do not
    assert scaled["bd"] == pytest.approx(13e-12) and scaled["br"] == pytest.approx(13.7e-12)
    other = npk.packet_capacitance(npk.capacitor_values(CAPS, 1.0), 3)
    assert other["br"] == pytest.approx(12.1e-12)      # the b-plate's total is the same
    assert other["c_f"] == pytest.approx(8.3e-12)
    hot = npk.kt_c_charge_variance(npk.packet_capacitance(npk.capacitor_values(CAPS, 1.0), 16),
                                   326.85)
    assert hot / base == pytest.approx(600 / 300)
    with pytest.raises(NoiseError):
        npk.packet_capacitance(npk.capacitor_values(CAPS, 1.0), 32)


def test_fv_conv_capacitors_read_by_name():
    values = npk.capacitor_values(FV_CONV, 1.0)
    assert values["Cd"][0] == pytest.approx(20e-12)
    caps = npk.packet_capacitance(values, 16)
    # C_D + C_bD = C_F + C_T + every step (the cell's own rule)
    assert caps["bd"] == pytest.approx(caps["br"], rel=1e-3)
    assert caps["bd"] == pytest.approx(20.705e-12, rel=1e-6)


def test_missing_or_garbled_capacitors_raise():
    with pytest.raises(NoiseError, match="Cdb"):
        npk.capacitor_values("\n".join(l for l in CAPS.splitlines() if not l.startswith("Cdb")),
                             1.0)
    with pytest.raises(NoiseError):
        npk.capacitor_values(CAPS.replace("{8p*cap_scale}", "{8p*cap}"), 1.0)
    with pytest.raises(NoiseError):
        npk.capacitor_values(CAPS.replace("1.6p", "1.6q"), 1.0)
    with pytest.raises(NoiseError, match="twice"):
        npk.capacitor_values(CAPS + "Ct br at 1p\n", 1.0)
    with pytest.raises(NoiseError, match="b-plate"):
        npk.capacitor_values(CAPS.replace("Cd    bd", "Cd    bx"), 1.0)
    with pytest.raises(NoiseError):
        npk.capacitor_values(CAPS, float("nan"))


# the probe copy, the code pins and the bias paths

def test_probe_copy_puts_sources_on_both_gates():
    text = npk.probe_copy(FV_CONV)
    assert ".subckt fv_conv_probe " in text and text.rstrip().endswith(".ends fv_conv_probe")
    assert "Vprobe_gn vgn_probe vgn {dvgn}" in text
    assert "Vprobe_gp vgp_probe vgp {dvgp}" in text
    lines = {l.split()[0]: l.split() for l in text.splitlines() if l.split()}
    assert lines["Ncgd"][2] == "vgn_probe" and lines["Ncgr"][2] == "vgp_probe"
    # the replicas stay on the bias nodes
    assert lines["Nrn"][1:3] == ["vgn", "vgn"] and lines["Nrp"][1:3] == ["vgp", "vgp"]


def test_probe_copy_refuses_a_changed_cell():
    with pytest.raises(NoiseError, match="Ncgd"):
        npk.probe_copy(FV_CONV.replace("Ncgd ", "Ncgx "))
    with pytest.raises(NoiseError, match="gate"):
        npk.probe_copy(FV_CONV.replace("Ncgr  rcg  vgp", "Ncgr  rcg  vgq"))
    with pytest.raises(NoiseError):
        npk.probe_copy(FV_CONV.replace(".subckt fv_conv", ".subckt fv_other"))


def test_level_sources_need_every_pin():
    levels = {f"{p}{b}": 0 for p, w in npk.CODE_PINS for b in range(w)}
    levels["CF4"] = 1
    text = npk.level_sources(levels)
    assert "Vcf4 cf4 0 {vdd}" in text and "Vl3 l3 0 0" in text
    assert npk.code_of(levels, "CF", 5) == 16
    with pytest.raises(NoiseError, match="L3"):
        npk.level_sources({k: v for k, v in levels.items() if k != "L3"})
    with pytest.raises(NoiseError):
        npk.level_sources({**levels, "OS5": 0.7})


def test_bias_paths():
    div = [name for _, name in npk.bias_path_devices(FV_CONV, "vgn")]
    assert {"nrn", "rgn", "rlb", "rlt", "nlr0an", "nlm0an"} <= set(div)
    assert "ncgd" not in div and "nrp" not in div
    ref = [name for _, name in npk.bias_path_devices(FV_CONV, "vgp")]
    assert set(ref) == {"nrp", "rgp", "rh1", "rh2"}


def test_lock_charge_refuses_a_short_run():
    t = np.linspace(0, 6e-9, 601)
    ref = np.where((t % 4e-9) > 1e-9, 0.7, 0.0)
    r = {"time": t, "v(ref)": ref, "v(v1)": np.zeros_like(t), "v(sum)": np.zeros_like(t)}
    with pytest.raises(NoiseError):
        npk.lock_charge(r, 0.7, 1.0)


def test_lock_charge_known_ramp():
    """A charge of -20 fC a cycle into SUM raises v1 by 0.5 mV a cycle on 40 pF."""
    t = np.linspace(0, 18e-9, 3601)
    ref = np.where((t % 4e-9) >= 1e-9, 0.7, 0.0)
    ref[t < 1e-9] = 0.0
    v1 = 0.35 + 0.5e-3 * t / 4e-9
    r = {"time": t, "v(ref)": ref, "v(v1)": v1, "v(sum)": np.full(t.size, 0.35)}
    assert npk.lock_charge(r, 0.7, 1.0) == pytest.approx(-20e-15, rel=1e-3)
    assert npk.lock_charge(r, 0.7, 1.2) == pytest.approx(-24e-15, rel=1e-3)
