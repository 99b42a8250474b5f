# ------------------------------------------------------------------------------
# compare.py  Model against transistors on a settling response
# ------------------------------------------------------------------------------
import math

import numpy as np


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
