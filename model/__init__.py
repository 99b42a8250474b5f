# ------------------------------------------------------------------------------
# __init__.py  Loop model of the CLVF clock synthesiser
# ------------------------------------------------------------------------------
from .params import LoopParams, ParamError, from_figures, nominal
from .report import rows

__all__ = ["LoopParams", "ParamError", "from_figures", "nominal", "rows"]
