#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_spur.py  Spur run plot: V_T's ripple and what it does to V_CTRL
# ------------------------------------------------------------------------------
"""python3 tools/plot_spur.py SPUR_FOLDER OUT.png TITLE

SPUR_FOLDER is the model bench's spur run folder of one corner (it holds
pump/outer_vt_ripple.dat and spur_conv_off.dat, spur_conv_on.dat); the plot
shows one reference period, each waveform the mean of the run's last cycles
with its drift line off: the pump bench's V_T and V_TB, and the converter
bench's V_CTRL with V_T constant and with the pump bench's ripple.
"""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import spice  # noqa: E402
import spur  # noqa: E402


def load(path, vectors):
    data = spice.read_wrdata(path, vectors)
    data["time"] = data["scale"]
    return data


def mean_cycle(data, vector):
    return spur.folded(data["time"], data[vector], spur.F_REF_HZ, spur.CYCLES, spur.REF_DELAY_S)


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[1])
    pump = load(folder / "pump" / "outer_vt_ripple.dat", ["v(vt)", "v(vtb)", "v(ref)"])
    runs = {name: load(folder / f"spur_conv_{name}.dat", spur.CONVERTER_VECTORS)
            for name in ("off", "on")}
    phase = np.arange(spur.PER_CYCLE) / spur.PER_CYCLE * spur.T_REF_S * 1e9
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.4), dpi=100, sharex=True)
    top.plot(phase, mean_cycle(pump, "v(vt)") * 1e6, label="V_T, pump bench")
    top.plot(phase, mean_cycle(pump, "v(vtb)") * 1e6, label="V_TB, pump bench")
    top.set_ylabel("ripple (uV)")
    top.set_title(argv[3], fontsize=10)
    top.legend(fontsize=7)
    off, on = (mean_cycle(runs[name], "v(vctrl)") for name in ("off", "on"))
    bottom.plot(phase, off * 1e6, label="V_CTRL, converter bench, V_T constant")
    bottom.plot(phase, on * 1e6, "--", label="V_CTRL, V_T with the pump bench's ripple")
    bottom.plot(phase, (on - off) * 1e6, label="difference")
    bottom.set_ylabel("ripple (uV)")
    bottom.set_xlabel("time from the reference pin's rising edge (ns)")
    bottom.legend(fontsize=7)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
