# ------------------------------------------------------------------------------
# calibration.py  Start-up trim codes, step by step as the logic
# ------------------------------------------------------------------------------
"""The codes the start-up logic picks at a corner, from the block benches.

The steps, in the logic's order:

1. ostrim (6 bits): a SAR on the offset comparator. In offset mode SUM is tied
   to V_X and OTA1 runs open loop, so OSC = 1 when SUM's balance point (V_X
   plus OTA1's offset at that code) lies above V_X. A larger code raises the
   balance point, so a trial bit is kept while OSC = 0.
2. band (5 bits): a binary search with V_CTRL forced mid (VDD/2). Each step
   counts ring cycles through the divider's counter over 64 reference cycles
   and keeps the trial bit (a slower band) while the count is at or above
   N * 64. The result is the slowest band still at or above N f_ref at mid.
3. igain (4 bits): ring cycles counted over 256 reference cycles at the two
   force levels of loop_int (0.357 and 0.643 VDD) give the band's gain; the
   code puts K_o V_X g(code) / N nearest the nominal inner loop gain.
4. DIV level trim (4 bits): with the inner loop closed, V_T preset to the
   count tap and the C_F trim at code 16, divider edges are counted over 2 us
   (500 reference cycles); the code moves the ratio by the counted error at
   the nominal 5.3 % a step (a higher code raises the DIV packet's level, so
   lowers the ratio). It takes up the common gates' threshold mismatch.
5. C_F trim (5 bits): a second count at the picked level code; the code moves
   the ratio by the counted error at the nominal 0.39 % a step, so that lock
   V_T lands mid-window. When the level moved, the two counts measure its
   step, and the C_F step is taken in the same proportion to its nominal: at
   ss both trims move the packets by about half as much as at tt, and by the
   same fraction in a seed (a packet's end level there depends on its charge).
   The proportion is held within 0.25 .. 2.
6. vtrim (4 bits): the tap nearest the predicted lock V_T.

Ratios are f_div / f_ref with the inner loop closed. The ratio rises with V_T
by vt_gain_per_v (C_T V_TB / (C_D V_X) per volt of V_TB, K_oeq / (N f_ref)).
"""

import math

import numpy as np

F_REF_HZ = 250e6

OSTRIM_BITS = 6
BAND_BITS = 5
IGAIN_CODES = 16
IGAIN_NOMINAL_CODE = 8
CF_CODES = 32
CF_NOMINAL_CODE = 16
LEVEL_CODES = 16
LEVEL_NOMINAL_CODE = 8
VTRIM_TAPS = 16

BAND_CYCLES = 64
GAIN_CYCLES = 256
# loop_int's force string: 10 k / 8 k / 10 k
FORCE_LOW_FRACTION = 10.0 / 28.0
FORCE_HIGH_FRACTION = 18.0 / 28.0

# The inner loop gain the loop design aims at: K_o V_X g(8) / N at tt, N = 19,
# with K_o as this calibration counts it (ring_gain_hz_per_v: band 8 at tt,
# 5.37 GHz/V from the ring bench's tuning table) and the converter bench's V_X
# at tt (355 mV). At 3.6 GHz/V, a figure of the ring's local slope at 4.75 GHz
# rather than of the counts, the calibration picked code 2 at tt (0.67 of the
# gain the loop was fitted at) and code 4 at ss.
NOMINAL_KVCO_HZ_PER_V = 5.37e9
NOMINAL_VX_V = 0.355
NOMINAL_N = 19
IGAIN_TOLERANCE_PCT = 15.0

COUNT_CYCLES = 500              # 2 us at 250 MHz
CF_STEP_RATIO = 0.0039          # nominal ratio step of one C_F code
LEVEL_STEP_RATIO = 0.053        # nominal ratio fall of one DIV level code
TRIM_GAIN_LIMITS = (0.25, 2.0)  # measured over nominal level step, as used
VTRIM_COUNT_TAP = 8             # V_T0 tap held during the ratio count

# the pump's window: V_T from 0.26 V to VDD - 0.26 V
WINDOW_EDGE_V = 0.26


class CalibrationError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------
def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise CalibrationError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise CalibrationError(f"{name} is not finite")
    return value


def _table(values, name, length):
    try:
        array = np.array([float(v) for v in values])
    except (TypeError, ValueError):
        raise CalibrationError(f"{name} holds a value that is not a number") from None
    if array.shape != (length,):
        raise CalibrationError(f"{name} needs {length} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise CalibrationError(f"{name} holds a non-finite value")
    return array


def _code_table(table, name, codes):
    """A {code: value} table over codes in range(codes), as sorted arrays."""
    if not isinstance(table, dict) or not table:
        raise CalibrationError(f"{name} must be a non-empty table by code")
    keys, values = [], []
    for code, value in sorted(table.items()):
        if not (isinstance(code, (int, np.integer)) and 0 <= code < codes):
            raise CalibrationError(f"{name}: code {code!r} out of 0..{codes - 1}")
        keys.append(int(code))
        values.append(_number(value, f"{name}[{code}]"))
    return np.array(keys), np.array(values)


def _round_half_away(value):
    return int(math.floor(abs(value) + 0.5)) * (1 if value >= 0 else -1)


# ------------------------------------------------------------------------------
# 1. ostrim
# ------------------------------------------------------------------------------
def sar_code(keep_bit, bits):
    """A successive-approximation search, most significant bit first.

    keep_bit(trial) says whether the trial code (the code so far with the bit
    under test set) keeps that bit. Returns the code and the trials in order.
    """
    code, trials = 0, []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        trials.append(trial)
        if keep_bit(trial):
            code = trial
    return code, trials


def osc_decision(offset_mv):
    """OSC in offset mode: 1 when SUM's balance point lies above V_X."""
    return _number(offset_mv, "offset") > 0


def ostrim_code(offset_mv_by_code):
    """ostrim by the 6-step SAR on OSC.

    offset_mv_by_code: SUM's balance point minus V_X at each of the 64 codes
    (OTA1's input offset with the trim), in mV. Returns (code, residual_mv).
    """
    offsets = _table(offset_mv_by_code, "ota1_offset_mv_by_code", 1 << OSTRIM_BITS)
    code, _ = sar_code(lambda trial: not osc_decision(offsets[trial]), OSTRIM_BITS)
    return code, float(offsets[code])


# ------------------------------------------------------------------------------
# 2. band
# ------------------------------------------------------------------------------
def ring_frequency_hz(tuning, band, vctrl_v):
    """The band's frequency at vctrl_v, linear between its measured points."""
    if band not in tuning:
        raise CalibrationError(f"band {band} missing from the tuning table")
    try:
        points = sorted((float(v), float(f)) for v, f in tuning[band])
    except (TypeError, ValueError):
        raise CalibrationError(f"band {band} holds a garbled point") from None
    volts = np.array([v for v, _ in points])
    freqs = np.array([f for _, f in points])
    if volts.size < 2 or not np.all(np.isfinite(volts)) or not np.all(np.isfinite(freqs)):
        raise CalibrationError(f"band {band} needs two finite points or more")
    if np.any(freqs <= 0) or np.any(np.diff(volts) <= 0):
        raise CalibrationError(f"band {band} holds a repeated voltage or a non-positive frequency")
    if not volts[0] <= vctrl_v <= volts[-1]:
        raise CalibrationError(f"band {band} is not measured at {vctrl_v:.3f} V")
    return float(np.interp(vctrl_v, volts, freqs))


def ring_count(f_ring_hz, cycles, f_ref_hz=F_REF_HZ):
    """Ring cycles the divider's counter sees in a window of reference cycles."""
    return int(math.floor(_number(f_ring_hz, "ring frequency") * cycles / f_ref_hz))


def band_code(tuning, n_div, vdd_v):
    """Band by the 5-step binary search at V_CTRL = VDD/2 (higher code slower)."""
    target = n_div * BAND_CYCLES
    mid = vdd_v / 2
    code, _ = sar_code(lambda trial: ring_count(ring_frequency_hz(tuning, trial, mid),
                                                BAND_CYCLES) >= target, BAND_BITS)
    return code


# ------------------------------------------------------------------------------
# 3. igain
# ------------------------------------------------------------------------------
def ring_gain_hz_per_v(tuning, band, vdd_v):
    """The band's gain from two 256-cycle counts at the force levels."""
    v_low, v_high = FORCE_LOW_FRACTION * vdd_v, FORCE_HIGH_FRACTION * vdd_v
    low = ring_count(ring_frequency_hz(tuning, band, v_low), GAIN_CYCLES)
    high = ring_count(ring_frequency_hz(tuning, band, v_high), GAIN_CYCLES)
    return (high - low) * F_REF_HZ / GAIN_CYCLES / (v_high - v_low)


def igain_code(kvco_hz_per_v, vx_v, n_div, gains_by_code):
    """igain putting K_o V_X g / N nearest nominal; returns (code, error_pct).

    gains_by_code: loop_int's gain at each of the 16 codes, any common scale;
    the nominal is K_nom V_X,nom g(8) / 19.
    """
    gains = _table(gains_by_code, "li_igain_gains", IGAIN_CODES)
    kvco = _number(kvco_hz_per_v, "ring gain")
    if kvco <= 0 or np.any(gains <= 0):
        raise CalibrationError("ring and loop_int gains must be positive")
    nominal = NOMINAL_KVCO_HZ_PER_V * NOMINAL_VX_V * gains[IGAIN_NOMINAL_CODE] / NOMINAL_N
    loop = kvco * _number(vx_v, "V_X") * gains / n_div
    errors = 100.0 * (loop / nominal - 1)
    code = int(np.argmin(np.abs(errors)))
    return code, float(errors[code])


# ------------------------------------------------------------------------------
# 4. DIV level trim, 5. C_F trim and the lock V_T
# ------------------------------------------------------------------------------
def vtrim_tap_v(code, vx_v, vdd_v):
    """The nominal V_T0 of a tap: V_X + (k - 7.5) x 6.67 mV at 0.7 V."""
    return vx_v + (code - 7.5) * (0.1 / 15) * vdd_v / 0.7


def ratio_at(vt_v, vt_balance_v, vt_gain_per_v, dratio=0.0):
    """f_div / f_ref at V_T for a trim that moves the ratio by dratio."""
    return 1.0 + vt_gain_per_v * (vt_v - vt_balance_v) + dratio


def divider_count(ratio, cycles=COUNT_CYCLES):
    """Divider edges counted over the window of reference cycles."""
    return int(math.floor(_number(ratio, "ratio") * cycles))


def level_code(count, cycles=COUNT_CYCLES):
    """DIV level code from the count at level 8, C_F 16: a ratio too high
    raises the level (a larger DIV packet), by the error in nominal steps."""
    error_steps = (_number(count, "level count") - cycles) / (cycles * LEVEL_STEP_RATIO)
    return min(LEVEL_CODES - 1, max(0, LEVEL_NOMINAL_CODE + _round_half_away(error_steps)))


def level_dratio(dratio_by_code, code):
    """Ratio change of a level code from code 8, linear between measured codes."""
    codes, values = _code_table(dratio_by_code, "level_dratio_by_code", LEVEL_CODES)
    if LEVEL_NOMINAL_CODE not in codes or codes.size < 2:
        raise CalibrationError("level_dratio_by_code needs code 8 and one more code")
    if np.any(np.diff(values) >= 0):
        raise CalibrationError("level_dratio_by_code must fall as the code rises")
    if not codes[0] <= code <= codes[-1]:
        raise CalibrationError(f"level code {code} lies outside the measured codes")
    return float(np.interp(code, codes, values) - np.interp(LEVEL_NOMINAL_CODE, codes, values))


def trim_gain(level_count, count, level, cycles=COUNT_CYCLES):
    """The level step the two counts measured over its nominal, held within
    TRIM_GAIN_LIMITS; 1 when the level stayed at its nominal code."""
    level_count, count = _number(level_count, "level count"), _number(count, "count")
    if level == LEVEL_NOMINAL_CODE:
        return 1.0
    gain = (level_count - count) / ((level - LEVEL_NOMINAL_CODE) * cycles * LEVEL_STEP_RATIO)
    low, high = TRIM_GAIN_LIMITS
    return min(high, max(low, gain))


def cf_code(count, cycles=COUNT_CYCLES, gain=1.0):
    """C_F code from the count at code 16: the error in steps of the nominal
    size times gain, removed."""
    error_steps = (_number(count, "count") - cycles) / (cycles * CF_STEP_RATIO * gain)
    return min(CF_CODES - 1, max(0, CF_NOMINAL_CODE - _round_half_away(error_steps)))


def cf_dratio(dratio_by_code, code):
    """Ratio change of a C_F code from code 16, linear between measured codes."""
    codes, values = _code_table(dratio_by_code, "cf_dratio_by_code", CF_CODES)
    if CF_NOMINAL_CODE not in codes or codes.size < 2:
        raise CalibrationError("cf_dratio_by_code needs code 16 and one more code")
    if not codes[0] <= code <= codes[-1]:
        raise CalibrationError(f"C_F code {code} lies outside the measured codes")
    return float(np.interp(code, codes, values) - np.interp(CF_NOMINAL_CODE, codes, values))


def lock_vt_v(vt_balance_v, vt_gain_per_v, dratio):
    """V_T at which the trimmed converter balances."""
    return vt_balance_v - dratio / vt_gain_per_v


def window_margin_mv(vt_v, vdd_v):
    """Distance of V_T inside the pump's window, negative outside."""
    return 1e3 * min(vt_v - WINDOW_EDGE_V, vdd_v - WINDOW_EDGE_V - vt_v)


# ------------------------------------------------------------------------------
# 6. vtrim
# ------------------------------------------------------------------------------
def vtrim_code(taps_v, vt_v):
    """The tap nearest the lock V_T; the lower tap on a tie."""
    taps = _table(taps_v, "vref_taps_v", VTRIM_TAPS)
    return int(np.argmin(np.abs(taps - _number(vt_v, "lock V_T"))))


# ------------------------------------------------------------------------------
# All steps
# ------------------------------------------------------------------------------
REQUIRED = ("vdd_v", "vx_v", "ring_tuning", "li_igain_gains", "ota1_offset_mv_by_code",
            "vt_balance_v", "vt_gain_per_v", "level_dratio_by_code", "cf_dratio_by_code",
            "vref_taps_v")


def calibrate(figures, n_div):
    """Every code the start-up logic picks, and the predicted lock V_T.

    figures (one corner):
      vdd_v, vx_v               supply and V_X
      ring_tuning               {band: [(vctrl_v, f_hz), ...]}
      li_igain_gains            loop_int gain at igain codes 0..15
      ota1_offset_mv_by_code    SUM's balance minus V_X at ostrim 0..63, mV
      vt_balance_v              the converter's lock V_T at level 8 and C_F 16
      vt_gain_per_v             d(f_div/f_ref)/dV_T
      level_dratio_by_code      {code: ratio change from level code 8}
      cf_dratio_by_code         {code: ratio change from C_F code 16}
      vref_taps_v               the 16 V_T0 taps
    """
    if not isinstance(figures, dict):
        raise CalibrationError("figures must be a table")
    missing = [key for key in REQUIRED if key not in figures]
    if missing:
        raise CalibrationError("missing figures: " + ", ".join(missing))
    if not (isinstance(n_div, (int, np.integer)) and 8 <= n_div <= 31):
        raise CalibrationError(f"divide ratio {n_div!r} out of 8..31")
    vdd = _number(figures["vdd_v"], "vdd_v")
    vx = _number(figures["vx_v"], "vx_v")
    gain = _number(figures["vt_gain_per_v"], "vt_gain_per_v")
    balance = _number(figures["vt_balance_v"], "vt_balance_v")
    if not (0 < vx < vdd) or gain <= 0:
        raise CalibrationError("V_X must lie inside the supply and vt_gain_per_v be positive")

    ostrim, residual_mv = ostrim_code(figures["ota1_offset_mv_by_code"])
    band = band_code(figures["ring_tuning"], n_div, vdd)
    kvco = ring_gain_hz_per_v(figures["ring_tuning"], band, vdd)
    igain, igain_error = igain_code(kvco, vx, n_div, figures["li_igain_gains"])

    count_tap = vtrim_tap_v(VTRIM_COUNT_TAP, vx, vdd)
    level_count = divider_count(ratio_at(count_tap, balance, gain))
    level = level_code(level_count)
    level_change = level_dratio(figures["level_dratio_by_code"], level)
    count = divider_count(ratio_at(count_tap, balance, gain, level_change))
    measured = trim_gain(level_count, count, level)
    cf = cf_code(count, gain=measured)
    vt_lock = lock_vt_v(balance, gain, level_change + cf_dratio(figures["cf_dratio_by_code"], cf))
    vtrim = vtrim_code(figures["vref_taps_v"], vt_lock)
    return {
        "ostrim": ostrim,
        "ostrim_residual_mv": residual_mv,
        "band": band,
        "kvco_hz_per_v": kvco,
        "igain": igain,
        "igain_error_pct": igain_error,
        "igain_within": abs(igain_error) <= IGAIN_TOLERANCE_PCT,
        "level_count": level_count,
        "level": level,
        "ratio_count": count,
        "trim_gain": measured,
        "cf": cf,
        "vt_lock_v": vt_lock,
        "vt_margin_mv": window_margin_mv(vt_lock, vdd),
        "vtrim": vtrim,
    }
