#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_settle_probe.py  Per-cycle means of the zero-error settling probe
# ------------------------------------------------------------------------------
"""python3 tools/plot_settle_probe.py BEFORE.npz AFTER.npz OUT.png TITLE

Each .npz is the probe.npz that tools/settle_probe.py writes. The plot shows,
per reference cycle, the divider's edge error, SUM's mean and OTA1's class-AB
gate's mean (both less their final means) of the two runs.
"""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402


def traces(path):
    data = np.load(path)
    time = data["time"]
    vdd = float(np.max(data["v(ref)"]))
    ref = measure.crossings(time, data["v(ref)"], vdd / 2, "rise")
    div = measure.crossings(time, data["v(div)"], vdd / 2, "rise")
    edges = ref[ref + (ref[1] - ref[0]) <= time[-1]]
    errors = measure.edge_errors(edges, div)
    out = {"error_ps": errors * 1e12}
    for key, node in (("sum_uv", "v(xcore.sum)"), ("g6_mv", "v(xcore.xint.x1.g6)")):
        means = measure.cycle_means(time, data[node], edges)
        scale = 1e6 if key == "sum_uv" else 1e3
        out[key] = (means - np.mean(means[-3:])) * scale
    return out


def main(argv):
    if len(argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    runs = {"before": traces(argv[1]), "after": traces(argv[2])}
    figure, axes = plt.subplots(3, 1, figsize=(6, 6), sharex=True)
    labels = (("error_ps", "DIV edge error (ps)"), ("sum_uv", "SUM mean - final (uV)"),
              ("g6_mv", "OTA1 g6 mean - final (mV)"))
    for axis, (key, label) in zip(axes, labels):
        for name, run in runs.items():
            axis.plot(np.arange(run[key].size), run[key], marker=".", label=name)
        axis.set_ylabel(label, fontsize=8)
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=8)
    axes[-1].set_xlabel("reference cycle")
    axes[0].set_title(argv[4], fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[3], dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
