# ------------------------------------------------------------------------------
# test_lockrange.py  Known-answer tests for the lock-range bench's readings
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))

import lockrange  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]


def texts():
    vbuf = (ROOT / "spice" / "vbuf.sp").read_text()
    vref = (ROOT / "spice" / "vref.sp").read_text()
    conv = ".subckt fv_conv VDD VSS A\nNa A A VSS VSS nmos_lvt nfin=1 l=20n\n.ends fv_conv\n"
    ota1 = ".subckt ota1 VDD VSS B\nNb B B VSS VSS nmos_lvt nfin=1 l=20n\n.ends ota1\n"
    return {"fv_conv": conv, "ota1": ota1, "vref": vref, "vbuf": vbuf}


def test_code_sources():
    text = lockrange.code_sources("os", 6, 37, 0.7)
    levels = [float(line.split()[-1]) for line in text.splitlines()]
    assert levels == [0.7, 0, 0.7, 0, 0, 0.7]          # 37 = 100101, bit 0 first
    with pytest.raises(lockrange.BenchError):
        lockrange.code_sources("cf", 5, 32, 0.7)


def test_sample_copies_and_rewires():
    suffix, text = lockrange.sample_text(3, 0.015, texts())
    assert suffix == "_s3"
    for name in ("fv_conv_s3", "ota1_s3", "vref_s3", "vbuf_s3x", "vbuf_s3"):
        assert f".subckt {name} " in text
    # vref's V_X buffer is its own mismatched copy
    xbx = [line for line in text.splitlines() if line.startswith("Xbx")]
    assert len(xbx) == 1 and xbx[0].split()[6] == "vbuf_s3x"
    # every device carries an offset; a second call with the same seed is the same
    assert all("delvtrand=" in line for line in text.splitlines() if line[:1] == "N")
    assert lockrange.sample_text(3, 0.015, texts())[1] == text
    assert lockrange.sample_text(4, 0.015, texts())[1] != text


def test_sample_refuses_vref_without_buffer():
    broken = texts()
    broken["vref"] = broken["vref"].replace(" vbuf\n", " vbuf2\n")
    with pytest.raises(lockrange.BenchError):
        lockrange.sample_text(1, 0.015, broken)


def test_osc_and_sar_known():
    # output high from code 41 up: OSC = 0 below, the SAR keeps bits below 41 -> 40
    codes = np.arange(64)
    out = np.where(codes >= 41, 0.65, 0.05)
    osc = lockrange.osc_by_code(codes, out, np.full(64, 0.35))
    assert osc[40] is False and osc[41] is True
    assert lockrange.ostrim_from_decisions(osc) == 40
    # a trim running the wrong way (high up to code 9) drives the SAR to the top
    osc = lockrange.osc_by_code(codes, np.where(codes <= 9, 0.65, 0.05), np.full(64, 0.35))
    assert lockrange.ostrim_from_decisions(osc) == 63


def test_osc_garbled():
    codes = np.arange(64)
    out = np.full(64, 0.65)
    out[7] = np.nan
    with pytest.raises(lockrange.BenchError):
        lockrange.osc_by_code(codes, out, np.full(64, 0.35))
    with pytest.raises(lockrange.BenchError):
        lockrange.osc_by_code(codes[:63], out[:63], np.full(63, 0.35))
    with pytest.raises(lockrange.BenchError):
        lockrange.ostrim_from_decisions([True] * 10)


def test_balance_vt_sign_and_offset():
    # 28 fC a cycle too much at C_T = 2.8 pF: V_TB 10 mV lower
    assert lockrange.balance_vt(28e-15, 0.35, 0.35, 2.8e-12) == pytest.approx(0.34)
    assert lockrange.balance_vt(-28e-15, 0.35, 0.35, 2.8e-12) == pytest.approx(0.36)
    # a buffer 5 mV high: V_T lower by 5 mV for the same V_TB
    assert lockrange.balance_vt(0.0, 0.355, 0.35, 2.8e-12) == pytest.approx(0.35)
    assert lockrange.balance_vt(28e-15, 0.355, 0.35, 2.8e-12) == pytest.approx(0.34)
    with pytest.raises(lockrange.BenchError):
        lockrange.balance_vt(0.0, 0.35, 0.35, 0.0)


def test_margins_summary_both_orders():
    assert lockrange.margins_summary([1, 2, 3], [40.0, 12.0, 30.0]) == (12.0, 2)
    assert lockrange.margins_summary([3, 2, 1], [30.0, 12.0, 40.0]) == (12.0, 2)
    assert lockrange.margins_summary([5, 6], [-3.0, 8.0]) == (-3.0, 5)
    with pytest.raises(lockrange.BenchError):
        lockrange.margins_summary([1, 2], [10.0])
    with pytest.raises(lockrange.BenchError):
        lockrange.margins_summary([1, 2], [10.0, float("nan")])
    with pytest.raises(lockrange.BenchError):
        lockrange.margins_summary([], [])


def test_cf_table_known():
    ratios = {0: 1.0 - 16 * 0.0039, 16: 1.0, 31: 1.0 + 15 * 0.0039}
    table, slope = lockrange.cf_table(ratios)
    assert slope == pytest.approx(0.0039)
    assert table[0] == pytest.approx(-16 * 0.0039)
    assert table[16] == 0.0
    # twice the step, and a table that falls with the code
    assert lockrange.cf_table({0: 1.0 - 32 * 0.0039, 16: 1.0})[1] == pytest.approx(0.0078)
    with pytest.raises(lockrange.BenchError):
        lockrange.cf_table({0: 1.05, 16: 1.0, 31: 0.95})


def test_cf_table_missing_or_garbled():
    with pytest.raises(lockrange.BenchError):
        lockrange.cf_table({0: 0.95, 31: 1.05})
    with pytest.raises(lockrange.BenchError):
        lockrange.cf_table({0: float("nan"), 16: 1.0})
