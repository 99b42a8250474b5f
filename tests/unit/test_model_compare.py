# ------------------------------------------------------------------------------
# test_model_compare.py  Agreement of two settling sequences
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.compare import CompareError, agreement_pct  # noqa: E402


def test_known_answer():
    assert agreement_pct([10, 5, 2, 0], [10, 6, 2, 0], 10) == pytest.approx(10.0)


def test_largest_difference_wins_in_both_orders():
    model = [20e-12, 9e-12, 3e-12, 1e-12]
    tran = [20e-12, 10e-12, 6e-12, 1e-12]
    assert agreement_pct(model, tran, 20e-12) == pytest.approx(15.0)
    assert agreement_pct(tran, model, 20e-12) == pytest.approx(15.0)
    assert agreement_pct(model[::-1], tran[::-1], 20e-12) == pytest.approx(15.0)


def test_negative_start_error_uses_its_size():
    assert agreement_pct([-4, -2], [-4, -1], -4) == pytest.approx(25.0)


def test_identical_sequences_agree():
    assert agreement_pct([3, 2, 1], [3, 2, 1], 3) == 0.0


@pytest.mark.parametrize("model, tran, start", [
    ([], [], 1.0),
    ([1, 2], [1], 1.0),
    ([1, math.nan], [1, 2], 1.0),
    ([1, 2], [1, math.inf], 1.0),
    ([1, 2], [1, 2], 0.0),
    ([1, 2], [1, 2], math.nan),
    (["a", 2], [1, 2], 1.0),
    ([1, 2], [1, 2], "x"),
    ([[1, 2]], [[1, 2]], 1.0),
])
def test_bad_input_raises(model, tran, start):
    with pytest.raises(CompareError):
        agreement_pct(model, tran, start)
