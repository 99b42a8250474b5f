#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_lock.py  Lock transient plot from a loop bench run
# ------------------------------------------------------------------------------
"""python3 tools/plot_lock.py RUN_FOLDER OUT.png TITLE

RUN_FOLDER is the loop bench's folder of one corner (it holds
settle_errors.csv); the plot shows the transistor settling run's divider edge
error per reference cycle against the loop model's.
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    rows = list(csv.DictReader(open(Path(argv[1]) / "settle_errors.csv")))
    if not rows:
        print("no rows in settle_errors.csv", file=sys.stderr)
        return 1
    cycle = [int(r["cycle"]) for r in rows]
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.plot(cycle, [float(r["transistor_ps"]) for r in rows], "o-", ms=3,
            label="schematic: transistor core, behavioural ring and divider")
    ax.plot(cycle, [float(r["model_ps"]) for r in rows], "--", label="loop model")
    ax.axhspan(-20, 20, color="0.9", label="lock_typical limit, +-20 ps")
    ax.set_xlabel("reference cycle")
    ax.set_ylabel("divider edge error (ps)")
    ax.set_title(argv[3], fontsize=10)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
