# ------------------------------------------------------------------------------
# test_calibration.py  Known-answer tests for the start-up trim codes
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model import calibration as cal  # noqa: E402

VDD = 0.7
VX = 0.35


def tuning(f_mid_band0=10e9, step=0.94, kvco_fraction=0.9):
    """32 bands, each 6 % slower than the one before, linear in V_CTRL."""
    table = {}
    for band in range(32):
        f_mid = f_mid_band0 * step ** band
        slope = kvco_fraction * f_mid          # Hz/V
        table[band] = [(v, f_mid + slope * (v - 0.35)) for v in (0.15, 0.25, 0.35, 0.45, 0.55)]
    return table


def offsets(true_offset_mv, lsb_mv=1.5):
    return [true_offset_mv + (code - 32) * lsb_mv for code in range(64)]


def figures(**changes):
    base = {
        "vdd_v": VDD,
        "vx_v": VX,
        "ring_tuning": tuning(),
        "li_igain_gains": [1.07 ** (code - 8) for code in range(16)],
        "ota1_offset_mv_by_code": offsets(-20.0),
        "vt_balance_v": VX,
        "vt_gain_per_v": 0.4,
        "level_dratio_by_code": {0: 8 * 0.053, 8: 0.0, 15: -7 * 0.053},
        "cf_dratio_by_code": {0: -16 * 0.0039, 16: 0.0, 31: 15 * 0.0039},
        "vref_taps_v": [cal.vtrim_tap_v(k, VX, VDD) for k in range(16)],
    }
    base.update(changes)
    return base


# ostrim

def test_sar_known_codes():
    # keep while trial <= 37: the SAR lands on 37
    assert cal.sar_code(lambda t: t <= 37, 6)[0] == 37
    assert cal.sar_code(lambda t: t <= 37, 6)[1] == [32, 48, 40, 36, 38, 37]
    assert cal.sar_code(lambda t: False, 6)[0] == 0
    assert cal.sar_code(lambda t: True, 6)[0] == 63


def test_ostrim_known_result():
    # balance = -20 + (o - 32) * 1.5 mV: last code below zero is 45 (-0.5 mV)
    code, residual = cal.ostrim_code(offsets(-20.0))
    assert code == 45
    assert residual == pytest.approx(-0.5)
    # a positive offset needs a smaller code: +20 mV gives 18 (-1 mV)
    code, residual = cal.ostrim_code(offsets(20.0))
    assert code == 18
    assert residual == pytest.approx(-1.0)


def test_ostrim_sign_follows_comparator():
    assert cal.osc_decision(0.3) is True
    assert cal.osc_decision(-0.3) is False
    # a trim running the wrong way drives the SAR to an end
    wrong = [-x for x in offsets(-20.0)]
    assert cal.ostrim_code(wrong)[0] in (0, 63)


def test_ostrim_garbled():
    bad = offsets(0.0)
    bad[5] = float("nan")
    with pytest.raises(cal.CalibrationError):
        cal.ostrim_code(bad)
    with pytest.raises(cal.CalibrationError):
        cal.ostrim_code(offsets(0.0)[:63])
    bad = offsets(0.0)
    bad[7] = "x"
    with pytest.raises(cal.CalibrationError):
        cal.ostrim_code(bad)


# band

def test_band_known():
    table = tuning()
    # N = 19: 4.75 GHz; mid frequencies 10 GHz * 0.94^b: b = 12 gives 4.76, b = 13 4.47 GHz
    assert cal.band_code(table, 19, VDD) == 12
    # N = 13: 3.25 GHz; b = 18 gives 3.28, b = 19 3.08 GHz
    assert cal.band_code(table, 13, VDD) == 18


def test_band_mid_follows_vdd():
    # at 0.665 V the search reads each band at 0.3325 V, slower by 1.6 %
    table = tuning()
    assert cal.ring_frequency_hz(table, 12, 0.3325) < cal.ring_frequency_hz(table, 12, 0.35)
    assert cal.band_code(table, 19, 0.665) == 11


def test_band_missing_or_garbled():
    table = tuning()
    del table[16]
    with pytest.raises(cal.CalibrationError):
        cal.band_code(table, 19, VDD)
    table = tuning()
    table[16] = [(0.15, 1e9), (0.15, 2e9)]
    with pytest.raises(cal.CalibrationError):
        cal.band_code(table, 19, VDD)


# igain

def test_ring_gain_from_counts():
    table = tuning()
    # band 12: slope 0.9 * 4.76 GHz/V = 4.29 GHz/V, within the counts' 5 MHz/V
    expected = 0.9 * 10e9 * 0.94 ** 12
    assert cal.ring_gain_hz_per_v(table, 12, VDD) == pytest.approx(expected, abs=10e6)


def test_igain_known():
    gains = [1.07 ** (code - 8) for code in range(16)]
    # the tt ring's count gain (5.37 GHz/V, band 8) and V_X (355 mV) are the nominal
    assert cal.igain_code(5.37e9, 0.355, 19, gains)[0] == 8
    k, vx = cal.NOMINAL_KVCO_HZ_PER_V, cal.NOMINAL_VX_V
    # twice the ring gain wants half the loop_int gain: 1.07^-10.2, code 0 (-2 %)
    code, error = cal.igain_code(2 * k, vx, 19, gains)
    assert code == 0
    assert error == pytest.approx(100 * (2 * 1.07 ** -8 - 1), rel=1e-6)
    # 20 % less ring gain wants 1.25: 1.07^3.3, code 11; 20 % less V_X the same
    assert cal.igain_code(0.8 * k, vx, 19, gains)[0] == 11
    assert cal.igain_code(k, 0.8 * vx, 19, gains)[0] == 11
    # N = 15 against 19 wants 0.79 of the gain, 1.07^-3.5: code 4 (-3.4 %) before 5 (+3.4 %)
    assert cal.igain_code(k, vx, 15, gains)[0] == 4


def test_igain_garbled():
    with pytest.raises(cal.CalibrationError):
        cal.igain_code(3.6e9, 0.35, 19, [1.0] * 15)
    with pytest.raises(cal.CalibrationError):
        cal.igain_code(-3.6e9, 0.35, 19, [1.0] * 16)


# C_F trim and lock V_T

def test_cf_code_both_signs():
    # ratio 1 % high: 5 counts over 500, 2.56 steps -> code 13
    assert cal.cf_code(cal.divider_count(1.01)) == 13
    # ratio 1 % low: 495 counts -> code 19
    assert cal.cf_code(cal.divider_count(0.99)) == 19
    assert cal.cf_code(500) == 16
    assert cal.cf_code(600) == 0
    assert cal.cf_code(400) == 31


def test_level_code_known():
    # ratio 10.6 % high: 553 counts, +2.0 steps -> code 10; low -> code 6
    assert cal.level_code(cal.divider_count(1.106)) == 10
    assert cal.level_code(cal.divider_count(0.894)) == 6
    assert cal.level_code(500) == 8
    # within half a step stays; beyond the ends clips
    assert cal.level_code(cal.divider_count(1.02)) == 8
    assert cal.level_code(1000) == 15
    assert cal.level_code(100) == 0
    with pytest.raises(cal.CalibrationError):
        cal.level_code("garbled")


def test_level_dratio_interpolates_and_refuses():
    table = {0: 8 * 0.053, 8: 0.0, 15: -7 * 0.053}
    assert cal.level_dratio(table, 10) == pytest.approx(-2 * 0.053)
    assert cal.level_dratio(table, 4) == pytest.approx(4 * 0.053)
    with pytest.raises(cal.CalibrationError):
        cal.level_dratio({0: 0.4, 15: -0.4}, 8)             # no code 8
    with pytest.raises(cal.CalibrationError):
        cal.level_dratio({0: -0.4, 8: 0.0, 15: 0.4}, 10)    # rising: wrong sign
    with pytest.raises(cal.CalibrationError):
        cal.level_dratio({8: 0.0, 15: -0.37}, 4)            # outside the measured codes
    with pytest.raises(cal.CalibrationError):
        cal.level_dratio({8: 0.0, 16: -0.4}, 8)             # no code 16 in 4 bits


def test_trim_gain_known():
    # level 8 -> 11 moved the count from 580 to 540: 40 counts against the
    # nominal 3 x 26.5, gain 0.503; the other way round, 580 -> 500 over 3: 1.006
    assert cal.trim_gain(580, 540, 11) == pytest.approx(40 / 79.5)
    assert cal.trim_gain(580, 500, 11) == pytest.approx(80 / 79.5)
    # a level below 8 with the count rising
    assert cal.trim_gain(440, 493, 6) == pytest.approx(1.0)
    # level unchanged: nominal; a count moving the wrong way or far: held in the limits
    assert cal.trim_gain(520, 520, 8) == 1.0
    assert cal.trim_gain(580, 590, 11) == cal.TRIM_GAIN_LIMITS[0]
    assert cal.trim_gain(700, 400, 9) == cal.TRIM_GAIN_LIMITS[1]
    with pytest.raises(cal.CalibrationError):
        cal.trim_gain("garbled", 500, 9)


def test_cf_code_scaled_by_gain():
    # 2 % high at half the nominal step: 10.3 steps of 0.195 % -> code 6, not 11
    assert cal.cf_code(510) == 11
    assert cal.cf_code(510, gain=0.5) == 6
    assert cal.cf_code(490, gain=0.5) == 26


def test_lock_vt_moves_against_ratio():
    # a trim adding 1 % of ratio lowers lock by 25 mV at 0.4 / V
    assert cal.lock_vt_v(0.35, 0.4, 0.01) == pytest.approx(0.325)
    assert cal.lock_vt_v(0.35, 0.4, -0.01) == pytest.approx(0.375)


def test_cf_dratio_interpolates():
    table = {0: -16 * 0.0039, 16: 0.0, 31: 15 * 0.0039}
    assert cal.cf_dratio(table, 20) == pytest.approx(4 * 0.0039)
    with pytest.raises(cal.CalibrationError):
        cal.cf_dratio({0: 0.0, 31: 0.1}, 20)


def test_window_margin():
    assert cal.window_margin_mv(0.35, 0.7) == pytest.approx(90.0)
    assert cal.window_margin_mv(0.28, 0.7) == pytest.approx(20.0)
    assert cal.window_margin_mv(0.42, 0.7) == pytest.approx(20.0)
    assert cal.window_margin_mv(0.25, 0.7) == pytest.approx(-10.0)


# vtrim

def test_vtrim_nearest_tap():
    taps = [cal.vtrim_tap_v(k, VX, VDD) for k in range(16)]
    assert taps[15] - taps[0] == pytest.approx(0.1)
    assert cal.vtrim_code(taps, 0.35 + 0.018) == 10
    assert cal.vtrim_code(taps, 0.35 - 0.018) == 5
    assert cal.vtrim_code(taps, 0.50) == 15
    with pytest.raises(cal.CalibrationError):
        cal.vtrim_code(taps[:15], 0.35)


# all steps

def test_calibrate_known():
    # balance 30 mV above V_X at 0.4 / V: ratio 1.2 % low at the count tap
    # (3.3 mV above V_X): 1 - 0.4 * 0.0267 = 0.98933, count 494, +3.08 steps -> 19
    result = cal.calibrate(figures(vt_balance_v=0.38), 19)
    assert result["ostrim"] == 45
    assert result["band"] == 12
    assert result["ratio_count"] == 494
    assert result["cf"] == 19
    # lock at 0.38 - 3 * 0.0039 / 0.4 = 0.35075 V: tap 8 (0.35333) against 7 (0.34667)
    assert result["vt_lock_v"] == pytest.approx(0.38 - 3 * 0.0039 / 0.4)
    assert result["vtrim"] == 8
    assert result["igain_within"]


def test_calibrate_level_then_cf():
    # balance 300 mV above the count tap at 0.4 / V: ratio 12 % low, count 440
    # -> level 8 - 2.26 steps = 6 (+10.6 %); second count at 1 - 0.12 + 0.106:
    # 493 -> C_F 16 + 3.6 = 20 (+1.56 %)
    result = cal.calibrate(figures(vt_balance_v=0.35 + 0.0033 + 0.3), 19)
    assert result["level_count"] == 440
    assert result["level"] == 6
    assert result["ratio_count"] == 493
    assert result["cf"] == 20
    assert result["vt_lock_v"] == pytest.approx(0.6533 - (2 * 0.053 + 4 * 0.0039) / 0.4, abs=1e-4)
    # the mirror image: 12 % high -> level 10, C_F 12
    result = cal.calibrate(figures(vt_balance_v=0.35 + 0.0033 - 0.3), 19)
    assert result["level"] == 10
    assert result["cf"] == 12


def test_calibrate_weak_trims():
    # the level moves the ratio by half its nominal step: 12 % low, count 440,
    # level 6 moves it +5.3 % to 466.5 -> 466; gain (440 - 466) / (-2 x 26.5) = 0.49;
    # C_F: -6.8 % at 0.39 % x 0.49 a step = 17.8 steps -> clipped at 31
    half = {0: 4 * 0.053, 8: 0.0, 15: -3.5 * 0.053}
    result = cal.calibrate(figures(vt_balance_v=0.35 + 0.0033 + 0.3, level_dratio_by_code=half), 19)
    assert result["level"] == 6
    assert result["ratio_count"] == 466
    assert result["trim_gain"] == pytest.approx(26 / 53)
    assert result["cf"] == 31


def test_calibrate_balance_below():
    result = cal.calibrate(figures(vt_balance_v=0.32), 19)
    assert result["cf"] < 16
    assert abs(result["vt_lock_v"] - VX) < 0.01


def test_calibrate_missing_or_garbled():
    broken = figures()
    del broken["vt_gain_per_v"]
    with pytest.raises(cal.CalibrationError, match="vt_gain_per_v"):
        cal.calibrate(broken, 19)
    broken = figures()
    del broken["level_dratio_by_code"]
    with pytest.raises(cal.CalibrationError, match="level_dratio_by_code"):
        cal.calibrate(broken, 19)
    with pytest.raises(cal.CalibrationError):
        cal.calibrate(figures(vt_balance_v="garbled"), 19)
    with pytest.raises(cal.CalibrationError):
        cal.calibrate(figures(vt_gain_per_v=float("nan")), 19)
    with pytest.raises(cal.CalibrationError):
        cal.calibrate(figures(), 40)
