# ------------------------------------------------------------------------------
# test_model_compare.py  Agreement of two settling sequences
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.compare import (CompareError, agreement_pct, model_error_parts_pct,  # noqa: E402
                           model_error_pct, read_settling_run)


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


# ------------------------------------------------------------------------------
# edge error and V_T together
# ------------------------------------------------------------------------------
TRAN_E = [600e-12, 200e-12, -100e-12, 10e-12]
TRAN_V = [0.3000, 0.3020, 0.3040, 0.3030]       # excursion 4 mV


def test_edge_part_known_answer():
    # 30 ps off at cycle 2 over the 600 ps start: 5 %; V_T exact
    model_e = [600e-12, 200e-12, -70e-12, 10e-12]
    edge, tune = model_error_parts_pct(model_e, TRAN_E, TRAN_V, TRAN_V)
    assert edge == pytest.approx(5.0)
    assert tune == 0.0
    assert model_error_pct(model_e, TRAN_E, TRAN_V, TRAN_V) == pytest.approx(5.0)


def test_vt_part_known_answer_and_larger_part_wins():
    # 1 mV off over the 4 mV excursion: 25 %, above the edge's 5 %
    model_e = [600e-12, 200e-12, -70e-12, 10e-12]
    model_v = [0.3000, 0.3020, 0.3040, 0.3040]
    edge, tune = model_error_parts_pct(model_e, TRAN_E, model_v, TRAN_V)
    assert (edge, tune) == pytest.approx((5.0, 25.0))
    assert model_error_pct(model_e, TRAN_E, model_v, TRAN_V) == pytest.approx(25.0)


def test_worst_cycle_picked_in_both_orders():
    model_e = [600e-12, 260e-12, -100e-12, 10e-12]      # 10 % at cycle 1
    late_e = [600e-12, 200e-12, -100e-12, 70e-12]       # 10 % at cycle 3
    worse_e = [600e-12, 230e-12, -100e-12, 130e-12]     # 5 % then 20 %
    assert model_error_pct(model_e, TRAN_E, TRAN_V, TRAN_V) == pytest.approx(10.0)
    assert model_error_pct(late_e, TRAN_E, TRAN_V, TRAN_V) == pytest.approx(10.0)
    assert model_error_pct(worse_e, TRAN_E, TRAN_V, TRAN_V) == pytest.approx(20.0)
    assert model_error_pct(worse_e[::-1], TRAN_E[::-1], TRAN_V, TRAN_V) == pytest.approx(
        20.0 * 600 / 10)


def test_scale_is_the_transistor_run():
    # the start error and excursion come from the transistor run, not the model
    model_e = [300e-12, 100e-12, -50e-12, 5e-12]
    assert model_error_parts_pct(model_e, TRAN_E, TRAN_V, TRAN_V)[0] == pytest.approx(50.0)
    assert model_error_parts_pct(TRAN_E, model_e, TRAN_V, TRAN_V)[0] == pytest.approx(100.0)


@pytest.mark.parametrize("model_e, tran_e, model_v, tran_v", [
    (TRAN_E[:3], TRAN_E, TRAN_V, TRAN_V),
    (TRAN_E, TRAN_E, TRAN_V[:3], TRAN_V),
    (TRAN_E, [0.0, 1e-12, 0.0, 0.0], TRAN_V, TRAN_V),
    (TRAN_E, TRAN_E, TRAN_V, [0.3] * 4),
    (TRAN_E, TRAN_E, [0.3, math.nan, 0.3, 0.3], TRAN_V),
    (TRAN_E, ["a", 1, 2, 3], TRAN_V, TRAN_V),
    (TRAN_E, TRAN_E, TRAN_V, None),
    ([], [], [], []),
])
def test_garbled_input_raises(model_e, tran_e, model_v, tran_v):
    with pytest.raises(CompareError):
        model_error_pct(model_e, tran_e, model_v, tran_v)


# ------------------------------------------------------------------------------
# the loop bench's csv
# ------------------------------------------------------------------------------
HEADER = "cycle,transistor_ps,model_ps,transistor_vt_mv,model_vt_mv"


def write(tmp_path, lines):
    path = tmp_path / "settle_errors.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_settling_csv_known_answer(tmp_path):
    path = write(tmp_path, [HEADER, "0,600.000,600.000,298.6040,298.6040",
                            "1,430.500,392.000,299.9590,299.8680"])
    errors, v_t = read_settling_run(path)
    assert errors == pytest.approx([600e-12, 430.5e-12])
    assert v_t == pytest.approx([0.298604, 0.299959])


@pytest.mark.parametrize("lines", [
    [HEADER],
    ["cycle,transistor_ps,model_ps", "0,600,600"],
    [HEADER, "0,600,600,298.6,298.6", "2,430,392,299.9,299.8"],
    [HEADER, "0,600,600,298.6,298.6", "1,abc,392,299.9,299.8"],
    [HEADER, "0,600,600,298.6,298.6", "1,430,392,nan,299.8"],
    [HEADER, "0,600,600"],
])
def test_garbled_settling_csv_raises(tmp_path, lines):
    with pytest.raises(CompareError):
        read_settling_run(write(tmp_path, lines))


def test_missing_settling_csv_raises(tmp_path):
    with pytest.raises(CompareError):
        read_settling_run(tmp_path / "absent.csv")


# ------------------------------------------------------------------------------
# a run with a warm-up: the edge part over the phase step
# ------------------------------------------------------------------------------
WARM_E = [0.0, 2e-12, -1e-12, 600e-12, 250e-12, -40e-12, 5e-12]
WARM_V = [0.3000, 0.3001, 0.3000, 0.3000, 0.3010, 0.3030, 0.3020]    # excursion 3 mV


def test_a_run_against_itself_gives_zero():
    assert model_error_parts_pct(WARM_E, WARM_E, WARM_V, WARM_V, 600e-12) == (0.0, 0.0)


def test_a_scaled_copy_gives_the_known_share():
    # 0.9 times the run: 60 ps off at the 600 ps peak, 10 % of a 600 ps step;
    # 20 % of a 300 ps one; V_T's deviations from its start 0.9 times: 10 %
    model_e = [0.9 * e for e in WARM_E]
    model_v = [WARM_V[0] + 0.9 * (v - WARM_V[0]) for v in WARM_V]
    assert model_error_parts_pct(model_e, WARM_E, model_v, WARM_V, 600e-12) == pytest.approx(
        (10.0, 10.0))
    assert model_error_parts_pct(model_e, WARM_E, model_v, WARM_V, -300e-12) == pytest.approx(
        (20.0, 10.0))
    assert model_error_pct(model_e, WARM_E, WARM_V, WARM_V, 300e-12) == pytest.approx(20.0)


def test_the_step_not_the_first_error_scales_the_edge_part():
    # the run starts at zero error: without a step the figure cannot be formed
    with pytest.raises(CompareError):
        model_error_pct(WARM_E, WARM_E, WARM_V, WARM_V)


@pytest.mark.parametrize("step", [0.0, math.nan, math.inf, "x", [1e-9]])
def test_a_garbled_step_raises(step):
    with pytest.raises(CompareError):
        model_error_pct(WARM_E, WARM_E, WARM_V, WARM_V, step)
