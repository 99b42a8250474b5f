#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_settle_probe.py  Per-cycle means of the zero-error settling probe
# ------------------------------------------------------------------------------
"""python3 tools/plot_settle_probe.py BEFORE.npz AFTER.npz OUT.png TITLE

Each .npz is the probe_open.npz that `make probe MODE=open` writes in its
folder. The plot shows, per reference cycle after the integrators' release,
V_X's, SUM's and both OTAs' class-AB gates' means less their final means
(the mean of the last three cycles) for the two runs.
"""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import inner  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402

# the open mode's release, as tools/settle_probe.py sets it
RELEASE_S = (inner.SHIFT_REF_START_S + inner.SHIFT_SAMPLE_PHASE_S
             + (inner.SHIFT_RELEASE - 1) * loop.T_REF_S - 0.2e-9)
NODES = (("xcore.vx", "V_X (mV)", 1e3), ("xcore.sum", "SUM (uV)", 1e6),
         ("xcore.xint.x1.g6", "OTA1 class-AB gate (mV)", 1e3),
         ("xcore.xint.x2.g6", "OTA2 class-AB gate (mV)", 1e3))


def traces(path):
    data = np.load(path)
    time = data["time"]
    vdd = float(np.max(data["v(ref)"]))
    ref = measure.crossings(time, data["v(ref)"], vdd / 2, "rise")
    edges = ref[(ref > RELEASE_S) & (ref + loop.T_REF_S <= time[-1])]
    ends_ns = (edges[1:] - RELEASE_S) * 1e9
    out = {}
    for node, _, scale in NODES:
        means = measure.cycle_means(time, data[f"v({node})"], edges)
        out[node] = (ends_ns, (means - np.mean(means[-3:])) * scale)
    return out


def main(argv):
    if len(argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    runs = {"before": traces(argv[1]), "after": traces(argv[2])}
    figure, axes = plt.subplots(len(NODES), 1, figsize=(6, 7), sharex=True)
    for axis, (node, label, _) in zip(axes, NODES):
        for name, run in runs.items():
            axis.plot(*run[node], marker=".", label=name)
        axis.axvline(20, color="grey", linestyle="--", linewidth=0.8)
        axis.set_ylabel(label, fontsize=8)
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=8)
    axes[-1].set_xlabel("end of the reference cycle after the release (ns); cycle mean less final")
    axes[0].set_title(argv[4], fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[3], dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
