# ------------------------------------------------------------------------------
# corner.py  Corner settings for the command benches
# ------------------------------------------------------------------------------
"""The corner a bench runs at: from signoff's environment, or a named default.

signoff gives SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST and the corner
params. Outside signoff (make targets, development) the same three corners are
built here from the locked limits file, so a standalone run sees the same
models, temperature and scale factors.
"""

import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "clvf.limits.toml"
PROCESS_MODEL = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# Levels above the leaf cells: signoff's netlist holds the leaves only, so
# benches include these themselves, in this order.
LEVELS = ["loop_int", "vref", "clvf_core", "clvf_inner", "clvf_top"]


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)
    header: Path | None = None
    netlist: Path | None = None
    seed: int = 1
    overrides: dict = field(default_factory=dict)

    @property
    def res_scale(self):
        return float(self.params["res_scale"])

    @property
    def cap_scale(self):
        return float(self.params["cap_scale"])

    @property
    def wire_ff(self):
        return float(self.params["wire_ff"])

    @property
    def vth_sigma(self):
        return float(self.params["vth_sigma"])

    def header_text(self):
        extra = "".join(f".param {key}={value}\n" for key, value in self.overrides.items())
        if self.header is not None:
            return f'.include "{self.header}"\n' + extra
        model = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "ngspice" / PROCESS_MODEL[self.process]
        lines = [f'.include "{model}"', f".temp {self.temp}", f".param vdd={self.vdd}"]
        lines += [f".param {key}={value}" for key, value in self.params.items()]
        return "\n".join(lines) + "\n" + extra

    def netlist_text(self):
        levels = [ROOT / "spice" / f"{name}.sp" for name in LEVELS]
        if self.netlist is not None:
            paths = [self.netlist] + [path for path in levels if path.exists()]
        else:
            paths = sorted((ROOT / "spice").glob("*.sp"))
        return "".join(f'.include "{path}"\n' for path in paths)


def corners_from_limits():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {c["name"]: c for c in table["corner"]}


def current(default="tt_0p70v_25c", overrides=None):
    """The corner of this run: signoff's if set, else the named one."""
    table = corners_from_limits()
    name = os.environ.get("SIGNOFF_CORNER", default)
    if name not in table:
        raise SystemExit(f"unknown corner {name!r}; known: {', '.join(table)}")
    entry = table[name]
    params = dict(entry.get("params", {}))
    for key in list(params):
        env = os.environ.get("SIGNOFF_" + key.upper())
        if env:
            params[key] = float(env)
    params.update(overrides or {})
    vdd = float(os.environ.get("SIGNOFF_VDD") or entry["vdd"])
    temp = float(os.environ.get("SIGNOFF_TEMP") or entry["temp"])
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    return Corner(name, entry["process"], vdd, temp, params,
                  Path(header) if header else None,
                  Path(netlist) if netlist else None, int(seed), dict(overrides or {}))
