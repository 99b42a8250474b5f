# ------------------------------------------------------------------------------
# test_noise_front.py  Noise inputs of the integrators and the V_X buffer
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
import noise_front as nf  # noqa: E402
from noise_front import NoiseFrontError  # noqa: E402

F_HZ = np.logspace(3, 9, 121)
TABLE = {"amp": (r"x1\.nm[12]", r"x1\.rc"), "dac": (r"x1\.ros", r"x1\.np[0-5]")}


def raw_text(names, rows, plot="Noise Spectral Density Curves", flags="real", points=None):
    """An ASCII raw file as ngspice writes a noise1 plot."""
    count = len(rows) if points is None else points
    lines = ["Title: * test", "Date: today", f"Plotname: {plot}", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def spectra(gain=2.0):
    """Names and values of a run whose devices add to the total, output over
    input = gain."""
    a, b, c = 3e-9 * np.ones_like(F_HZ), 4e-9 * np.sqrt(1e6 / F_HZ), 1e-9 * np.ones_like(F_HZ)
    total = np.sqrt(a ** 2 + b ** 2 + c ** 2)
    names = ["frequency", "inoise_spectrum", "onoise_n.x1.nm1", "onoise_n.x1.nm1_1overf",
             "onoise_n.x1.nm1_id", "onoise_n.x1.nm1_id", "onoise_r.x1.ros",
             "onoise_r.x1.ros_thermal", "onoise_r.x1.rc", "onoise_spectrum"]
    values = np.column_stack([F_HZ, total / gain, a, 0.5 * a, 0.1 * a, 0.1 * a, b, b, c, total])
    return names, values


# --- reading ------------------------------------------------------------------
def test_raw_file_round_trip(tmp_path):
    names, values = spectra()
    path = tmp_path / "run.raw"
    path.write_text(raw_text(names, values))
    read_names, read = nf.parse_noise_raw(path)
    assert read_names == names
    assert np.allclose(read, values, rtol=1e-11, atol=0)


@pytest.mark.parametrize("change", ["plot", "flags", "points", "cut", "word", "missing"])
def test_garbled_raw_file_raises(tmp_path, change):
    names, values = spectra()
    options = {"plot": {"plot": "AC Analysis"}, "flags": {"flags": "complex"},
               "points": {"points": len(values) + 1}}.get(change, {})
    text = raw_text(names, values, **options)
    if change == "cut":
        text = text[: len(text) - 40]
    if change == "word":
        text = text.replace("\t4.000000000000e-09", "\tfour", 1)
    path = tmp_path / "run.raw"
    if change != "missing":
        path.write_text(text)
    with pytest.raises(NoiseFrontError):
        nf.parse_noise_raw(path)


def test_device_totals_leave_parts_out():
    names, values = spectra()
    f_hz, inoise, onoise, devices = nf.device_spectra(names, values)
    assert set(devices) == {"x1.nm1", "x1.ros", "x1.rc"}
    assert np.allclose(devices["x1.nm1"], 3e-9, rtol=1e-9, atol=0)
    assert np.allclose(f_hz, F_HZ, rtol=1e-9, atol=0)
    nf.check_total(onoise, devices)


@pytest.mark.parametrize("drop", ["frequency", "inoise_spectrum", "onoise_spectrum"])
def test_missing_vector_raises(drop):
    names, values = spectra()
    keep = [i for i, n in enumerate(names) if n != drop]
    with pytest.raises(NoiseFrontError):
        nf.device_spectra([names[i] for i in keep], values[:, keep])


def test_garbled_vectors_raise():
    names, values = spectra()
    bad = values.copy()
    bad[5, 2] = np.nan
    with pytest.raises(NoiseFrontError):
        nf.device_spectra(names, bad)
    bad = values.copy()
    bad[3, 6] = -1e-9
    with pytest.raises(NoiseFrontError):
        nf.device_spectra(names, bad)
    bad = values[::-1].copy()
    with pytest.raises(NoiseFrontError):
        nf.device_spectra(names, bad)
    with pytest.raises(NoiseFrontError):
        nf.device_spectra(names[:-1], values)


def test_lost_device_fails_the_total():
    names, values = spectra()
    _, _, onoise, devices = nf.device_spectra(names, values)
    del devices["x1.rc"]                       # 1 nV of 5.1: 4 % of the power at 1 MHz
    with pytest.raises(NoiseFrontError):
        nf.check_total(onoise, devices)


# --- assignment -----------------------------------------------------------------
def test_assignment_by_name():
    members = nf.assign({"x1.nm1": 0, "x1.nm2": 0, "x1.rc": 0, "x1.ros": 0, "x1.np5": 0}, TABLE)
    assert sorted(members["amp"]) == ["x1.nm1", "x1.nm2", "x1.rc"]
    assert sorted(members["dac"]) == ["x1.np5", "x1.ros"]


def test_unknown_device_raises():
    with pytest.raises(NoiseFrontError, match="no source"):
        nf.assign({"x1.nm1": 0, "x1.ros": 0, "x1.nm3": 0}, TABLE)
    # a pattern matches whole names only
    with pytest.raises(NoiseFrontError, match="no source"):
        nf.assign({"x1.nm1": 0, "x1.ros": 0, "x1.rosx": 0}, TABLE)


def test_empty_source_raises():
    with pytest.raises(NoiseFrontError, match="dac"):
        nf.assign({"x1.nm1": 0, "x1.rc": 0}, TABLE)


def test_device_in_two_sources_raises():
    with pytest.raises(NoiseFrontError, match="amp and dac"):
        nf.assign({"x1.nm1": 0, "x1.ros": 0}, {"amp": (r"x1\..*",), "dac": (r"x1\.ros",)})


def test_tables_of_the_three_runs_cover_the_cells():
    """Every device of the cells in each run falls in exactly one source."""
    loop_int = (ROOT / "spice" / "loop_int.sp").read_text()
    ota1 = (ROOT / "spice" / "ota1.sp").read_text()
    ota = (ROOT / "spice" / "ota.sp").read_text()

    def devices(text, cell, prefix):
        names = []
        for line in nf._subckt_lines(text, cell)[1:-1]:
            words = line.split()
            if words and words[0][0] in "NnRr":
                names.append(prefix + words[0].lower())
        return dict.fromkeys(names, 0)

    nf.assign(devices(ota1, "ota1", "x1."), nf.OTA1_SOURCES)
    half = nf.second_half(loop_int, ota1)
    found = {**devices(half, nf.INT2_CELL, "xli."), **devices(ota, "ota", "xli.x2.")}
    members = nf.assign(found, nf.INT2_SOURCES)
    assert members["rz"] == ["xli.rz"]
    assert "xli.ra" in members["r2_mux"] and "xli.nb1" in members["ota2"]


# --- referral -------------------------------------------------------------------
def test_known_gain_divides_out():
    names, values = spectra(gain=2.0)
    _, inoise, onoise, devices = nf.device_spectra(names, values)
    gain = nf.referral_gain(onoise, inoise)
    assert np.allclose(gain, 2.0, rtol=1e-9, atol=0)
    members = nf.assign(devices, TABLE)
    dens = nf.source_densities(devices, members, gain)
    amp = np.sqrt(3e-9 ** 2 + 1e-9 ** 2) / 2
    assert np.allclose(dens["amp"], amp, rtol=1e-6, atol=0)
    assert not np.allclose(dens["amp"], 2 * amp, rtol=0.3, atol=0)
    assert nf.at_hz(F_HZ, dens["dac"]) == pytest.approx(4e-9 / 2, rel=1e-6)
    # the inputs add to ngspice's input noise
    assert np.allclose(np.sqrt(dens["amp"] ** 2 + dens["dac"] ** 2), inoise, rtol=1e-6, atol=0)


def test_referral_gain_of_a_frequency_dependent_gain():
    gain = 10.0 / np.sqrt(1 + (F_HZ / 1e6) ** 2)
    onoise = 5e-9 * np.ones_like(F_HZ)
    assert np.allclose(nf.referral_gain(onoise, onoise / gain), gain, rtol=1e-9, atol=0)
    with pytest.raises(NoiseFrontError):
        nf.referral_gain(onoise, np.zeros_like(onoise))
    with pytest.raises(NoiseFrontError):
        nf.source_densities({"a": onoise}, {"s": ["a"]}, np.zeros_like(onoise))


def test_reading_at_1mhz_is_log_log():
    f = np.array([1e5, 1e7])
    assert nf.at_hz(f, np.array([1e-8, 1e-10])) == pytest.approx(1e-9, rel=1e-9)
    with pytest.raises(NoiseFrontError):
        nf.at_hz(f, np.array([1e-8, 1e-10]), 1e8)


# --- the model's dicts ----------------------------------------------------------
def test_nsd_shape():
    entry = nf.nsd(F_HZ, 2e-9 * np.ones_like(F_HZ), "V/rtHz", (("v1", 1.0),))
    assert set(entry) == {"f_hz", "asd", "unit", "points"}
    assert isinstance(entry["f_hz"], tuple) and len(entry["f_hz"]) == len(entry["asd"])
    assert entry["points"] == (("v1", 1.0),)


@pytest.mark.parametrize("case", ["length", "nan", "negative", "falling", "narrow", "sparse",
                                  "unit", "point", "gain", "empty"])
def test_nsd_refuses_bad_input(case):
    f, asd, unit, points = F_HZ.copy(), 2e-9 * np.ones_like(F_HZ), "V/rtHz", (("v1", 1.0),)
    if case == "length":
        asd = asd[:-1]
    elif case == "nan":
        asd[4] = np.nan
    elif case == "negative":
        asd[4] = -1e-12
    elif case == "falling":
        f = f[::-1]
    elif case == "narrow":
        f, asd = f[f >= 2e4], asd[f >= 2e4]
    elif case == "sparse":
        f, asd = f[::8], asd[::8]
    elif case == "unit":
        unit = "A/rtHz"
    elif case == "point":
        points = (("sum", 1.0),)
    elif case == "gain":
        points = (("v1", float("inf")),)
    elif case == "empty":
        points = ()
    with pytest.raises(NoiseFrontError):
        nf.nsd(f, asd, unit, points)


# --- V_X's gain composition -----------------------------------------------------
def test_vx_points_compose_the_packet_gain():
    # -3 fC/mV: 3 pC per volt out of SUM a cycle, 0.75 mA per volt at 250 MHz
    dq = nf.dq_dvx_c_per_v(-3.0)
    assert dq == pytest.approx(-3e-12, rel=1e-12)
    points = nf.vx_points(dq)
    assert points[0] == ("ota1_input", 1.0)
    assert points[1][0] == "sum_current"
    assert points[1][1] == pytest.approx(-7.5e-4, rel=1e-12)
    assert nf.vx_points(2e-12, f_ref_hz=125e6)[1][1] == pytest.approx(2.5e-4, rel=1e-12)
    entry = nf.nsd(F_HZ, 4e-9 * np.ones_like(F_HZ), "V/rtHz", points)
    assert entry["points"][1][1] == pytest.approx(-7.5e-4, rel=1e-12)
    with pytest.raises(NoiseFrontError):
        nf.vx_points(float("nan"))
    with pytest.raises(NoiseFrontError):
        nf.dq_dvx_c_per_v("x")


# --- the second half's copy -----------------------------------------------------
def test_second_half_drops_ota1_and_keeps_the_second_integrator():
    loop_int = (ROOT / "spice" / "loop_int.sp").read_text()
    ota1 = (ROOT / "spice" / "ota1.sp").read_text()
    half = nf.second_half(loop_int, ota1)
    lines = nf._subckt_lines(half, nf.INT2_CELL)
    names = {line.split()[0].lower() for line in lines[1:-1]
             if line.split() and not line.startswith(("*", "+"))}
    assert {"x2", "rz", "ci2", "c3", "ra", "nb1", "nocn", "nmb"} <= names
    assert not {"x1", "cs", "ci1", "xcmp", "nr1n", "ntsn"} & names
    assert lines[0].split()[2:] == nf.INT2_PORTS.split()


def test_second_half_of_a_changed_cell_raises():
    loop_int = (ROOT / "spice" / "loop_int.sp").read_text()
    ota1 = (ROOT / "spice" / "ota1.sp").read_text()
    with pytest.raises(NoiseFrontError, match="xcmp"):
        nf.second_half(loop_int.replace("\nXcmp ", "\nXcomp "), ota1)
    with pytest.raises(NoiseFrontError):
        nf.second_half(loop_int, ota1.replace("\nNmb ", "\nNmbias "))


def test_cell_values_are_read_by_name():
    text = ("* a cell\n.subckt other A B\nCi1 A B 1p\n.ends other\n"
            ".subckt cell A B\nCi1  A  B  {40p*cap_scale}   $ C_I1\nCx A B\n.ends cell\n")
    assert nf.cell_value(text, "cell", "Ci1") == "{40p*cap_scale}"
    with pytest.raises(NoiseFrontError):
        nf.cell_value(text, "cell", "Cnone")
    with pytest.raises(NoiseFrontError):
        nf.cell_value(text, "cell", "Cx")              # no value: unparsed
    with pytest.raises(NoiseFrontError):
        nf.cell_value(text, "no_cell", "Ci1")


def test_folding_known_white_answer():
    # a flat 4 nV/rtHz to 1 GHz: above 125 MHz the variance is d^2 (1 GHz - 125 MHz),
    # spread over 0..125 MHz at sqrt(2 var / f_ref)
    f = np.logspace(3, 9, 121)
    d = 4e-9
    expected = math.sqrt(2 * d ** 2 * (1e9 - 125e6) / 250e6)
    assert nf.folded_white(f, np.full(f.size, d)) == pytest.approx(expected, rel=1e-3)
    # a density that stops at f_ref / 2 folds nothing; twice the density folds twice
    low = np.where(f < 125e6, d, 0.0)
    assert nf.folded_white(f, low) < 0.05 * expected
    assert nf.folded_white(f, np.full(f.size, 2 * d)) == pytest.approx(2 * expected,
                                                                                rel=1e-3)


def test_folding_refuses_a_short_or_garbled_sweep():
    f = np.logspace(3, 8, 51)      # ends at 100 MHz, under f_ref / 2
    with pytest.raises(NoiseFrontError):
        nf.folded_white(f, np.full(f.size, 1e-9))
    f = np.logspace(3, 9, 61)
    with pytest.raises(NoiseFrontError):
        nf.folded_white(f, np.full(f.size - 1, 1e-9))
    bad = np.full(f.size, 1e-9)
    bad[3] = np.nan
    with pytest.raises(NoiseFrontError):
        nf.folded_white(f, bad)


def test_int2_body_input_source():
    with pytest.raises(NoiseFrontError):
        nf.int2_body("/tmp", 8, "vx")
