# ------------------------------------------------------------------------------
# mirror.py  The calibration model seen through the logic's counts
# ------------------------------------------------------------------------------
"""What model/calibration.py picks for the counts the logic sees.

The logic counts divider edges, the model ring cycles: a divider count D
stands for N x D ring cycles. The logic cannot measure V_X, so it holds
V_X / VDD at the tt figures' 0.355 / 0.7; the model is called here with
that V_X. igain and the trims are the model's own functions; only the vtrim
tap, which the model picks from the corner's measured trim steps, is
predicted from the counts (vtrim_from_counts, the logic's rule, in exact
fractions).
"""
import math
import sys
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import calibration as cal  # noqa: E402

VX_OVER_VDD = cal.NOMINAL_VX_V / 0.7
# loop_int's R_2 string: tap k is 1.5 kOhm x 1.07^(8 - k), gain as 1 / R_2
NOMINAL_GAINS = [1.07 ** (k - 8) for k in range(cal.IGAIN_CODES)]
# the logic's nominal ratio slope of V_T: K_oeq / N of 100 MHz/V over f_ref
VT_GAIN_PER_V = 0.4


def kvco_from_counts(d, n_div, vdd_v):
    """The model's ring gain for a divider count difference d at N."""
    dv = (cal.FORCE_HIGH_FRACTION - cal.FORCE_LOW_FRACTION) * vdd_v
    return n_div * d * cal.F_REF_HZ / cal.GAIN_CYCLES / dv


def igain_for_counts(d, n_div, vdd_v):
    """(code, error_pct, within) of the model for a count difference d."""
    code, error = cal.igain_code(kvco_from_counts(d, n_div, vdd_v), VX_OVER_VDD * vdd_v,
                                 n_div, NOMINAL_GAINS)
    return code, error, abs(error) <= cal.IGAIN_TOLERANCE_PCT


def _round_half_away(x):
    return int(math.floor(abs(x) + Fraction(1, 2))) * (1 if x >= 0 else -1)


def trims_exact(c1, c2):
    """level, cf and vtrim from the two counts, in exact fractions.

    level and cf follow level_code, trim_gain and cf_code; vtrim is the tap
    nearest the lock V_T predicted from the counts with the nominal steps.
    Returns (level, cf, vtrim, cf_tie) where cf_tie says the C_F rounding sat
    exactly on a half, where the model's floats may round either way.
    """
    cycles = cal.COUNT_CYCLES
    level_step = Fraction(53, 2)                         # 500 x 5.3 %
    cf_step = Fraction(39, 20)                           # 500 x 0.39 %
    e1, e2 = c1 - cycles, c2 - cycles
    level = min(15, max(0, 8 + _round_half_away(Fraction(e1) / level_step)))
    if level == 8:
        gain = Fraction(1)
    else:
        gain = Fraction(c1 - c2) / ((level - 8) * level_step)
        gain = min(Fraction(2), max(Fraction(1, 4), gain))
    x = Fraction(e2) / (cf_step * gain)
    cf_tie = (x - math.floor(x)) == Fraction(1, 2)
    cf = min(31, max(0, 16 - _round_half_away(x)))
    residual = e2 + (cf - 16) * cf_step * gain         # counts still off after C_F
    # one tap moves the ratio by 0.4 /V x VDD/105 (0.7 V: 2.67e-3), 4/3 of a count in 500
    per_tap = cycles * Fraction(2, 5) * Fraction(7, 10) / 105
    offset = -residual / per_tap
    tap = 8 + math.ceil(offset - Fraction(1, 2))        # the lower tap on a tie
    return level, cf, min(15, max(0, tap)), cf_tie


def tuning(f_mid_band0=10e9, step=0.94, kvco_fraction=0.9):
    """32 bands, each 6 % slower than the one before, linear in V_CTRL
    (the table of tests/unit/test_calibration.py)."""
    table = {}
    for band in range(32):
        f_mid = f_mid_band0 * step ** band
        slope = kvco_fraction * f_mid
        table[band] = [(v, f_mid + slope * (v - 0.35)) for v in (0.15, 0.25, 0.35, 0.45, 0.55)]
    return table


def offsets(true_offset_mv, lsb_mv=1.5):
    """SUM's balance point minus V_X at each ostrim code, mV."""
    return [true_offset_mv + (code - 32) * lsb_mv for code in range(64)]
