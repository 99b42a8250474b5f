# ------------------------------------------------------------------------------
# compare.py  Model against transistors on a settling response
# ------------------------------------------------------------------------------
import csv
import math
from pathlib import Path

import numpy as np

SETTLING_COLUMNS = ("cycle", "transistor_ps", "transistor_vt_mv")


class CompareError(ValueError):
    pass


def _sequence(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise CompareError(f"{name} is not a sequence of numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise CompareError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)):
        raise CompareError(f"{name} holds a non-finite value")
    return array


def agreement_pct(model_errors, tran_errors, start_error):
    """Largest |model - transistor| per-cycle error over the settling, in % of the start error."""
    model = _sequence("model_errors", model_errors)
    tran = _sequence("tran_errors", tran_errors)
    if model.size != tran.size:
        raise CompareError(f"sequences differ in length: {model.size} and {tran.size}")
    try:
        start = float(start_error)
    except (TypeError, ValueError):
        raise CompareError(f"start error is not a number: {start_error!r}") from None
    if not math.isfinite(start) or start == 0:
        raise CompareError(f"start error must be finite and non-zero, not {start_error!r}")
    return float(np.max(np.abs(model - tran)) / abs(start) * 100)


def model_error_pct(model_errors_s, tran_errors_s, model_v_t_v, tran_v_t_v, step_s=None):
    """Model against the transistor settling run, on edge error and V_T, in %.

    Both runs give per reference cycle the divider edge error (DIV minus REF)
    and V_T, from the same start. The figure is the larger of

        edge  max |e_model - e_tran| / |step|         (the phase step)
        V_T   max |v_model - v_tran| / max |v_tran - v_tran[0]|   (its excursion)

    times 100, where the step is step_s, or the transistor run's start error
    e_tran[0] for a run that starts with its step. The V_T part holds the slow
    tail: with a small charge slope a V_T off balance is a frequency error
    that only the outer loop removes. All four sequences must have one
    length, cycle 0 being the start.
    """
    return max(model_error_parts_pct(model_errors_s, tran_errors_s, model_v_t_v, tran_v_t_v,
                                     step_s))


def model_error_parts_pct(model_errors_s, tran_errors_s, model_v_t_v, tran_v_t_v, step_s=None):
    """The edge and V_T parts of model_error_pct, in that order."""
    model_e = _sequence("model_errors_s", model_errors_s)
    tran_e = _sequence("tran_errors_s", tran_errors_s)
    model_v = _sequence("model_v_t_v", model_v_t_v)
    tran_v = _sequence("tran_v_t_v", tran_v_t_v)
    sizes = {model_e.size, tran_e.size, model_v.size, tran_v.size}
    if len(sizes) != 1:
        raise CompareError(f"sequences differ in length: {model_e.size}, {tran_e.size}, "
                           f"{model_v.size} and {tran_v.size}")
    if step_s is None:
        start = abs(tran_e[0])
        if start == 0:
            raise CompareError("the transistor run starts with no edge error")
    else:
        try:
            start = abs(float(step_s))
        except (TypeError, ValueError):
            raise CompareError(f"the phase step is not a number: {step_s!r}") from None
        if not math.isfinite(start) or start == 0:
            raise CompareError(f"the phase step must be finite and non-zero, not {step_s!r}")
    excursion = float(np.max(np.abs(tran_v - tran_v[0])))
    if excursion == 0:
        raise CompareError("the transistor run's V_T does not move")
    edge = float(np.max(np.abs(model_e - tran_e)) / start * 100)
    tune = float(np.max(np.abs(model_v - tran_v)) / excursion * 100)
    return edge, tune


def read_settling_run(path):
    """The transistor settling run's per-cycle edge error (s) and V_T (V) from its csv.

    The loop bench writes one row a reference cycle with at least the columns
    cycle, transistor_ps and transistor_vt_mv; cycles must run 0, 1, 2, ... A
    missing file or column, an empty table, a gap in the cycles or a cell that
    is not a finite number raises.
    """
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no settling run at {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in SETTLING_COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise CompareError(f"{path.name} lacks the columns " + ", ".join(missing))
        rows = list(reader)
    if not rows:
        raise CompareError(f"{path.name} holds no cycles")
    values = {name: [] for name in SETTLING_COLUMNS}
    for line, row in enumerate(rows, start=2):
        for name in SETTLING_COLUMNS:
            try:
                value = float(row[name])
            except (TypeError, ValueError):
                raise CompareError(f"{path.name} line {line}: {name} is {row[name]!r}") from None
            if not math.isfinite(value):
                raise CompareError(f"{path.name} line {line}: {name} is not finite")
            values[name].append(value)
    if values["cycle"] != list(range(len(rows))):
        raise CompareError(f"{path.name}: cycles do not run 0, 1, 2, ...")
    return (np.array(values["transistor_ps"]) * 1e-12,
            np.array(values["transistor_vt_mv"]) * 1e-3)
