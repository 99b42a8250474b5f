#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_lock.py  Lock transient plot from a loop bench run
# ------------------------------------------------------------------------------
"""python3 tools/plot_lock.py RUN_FOLDER OUT.png TITLE

RUN_FOLDER is the loop bench's folder of one corner (it holds
settle_errors.csv); the plot shows the transistor settling run's divider edge
error and V_T per reference cycle against the loop model's.
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ("cycle", "transistor_ps", "model_ps", "transistor_vt_mv", "model_vt_mv")


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    with open(Path(argv[1]) / "settle_errors.csv") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            print("settle_errors.csv lacks " + ", ".join(missing), file=sys.stderr)
            return 1
        rows = list(reader)
    if not rows:
        print("no rows in settle_errors.csv", file=sys.stderr)
        return 1
    cycle = [int(r["cycle"]) for r in rows]
    column = {name: [float(r[name]) for r in rows] for name in COLUMNS[1:]}
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.4), dpi=100, sharex=True)
    top.plot(cycle, column["transistor_ps"], "o-", ms=3,
             label="schematic: transistor core, behavioural ring and divider")
    top.plot(cycle, column["model_ps"], "--", label="loop model")
    top.axhspan(-20, 20, color="0.9", label="lock_typical limit, +-20 ps")
    top.set_ylabel("divider edge error (ps)")
    top.set_title(argv[3], fontsize=10)
    top.legend(fontsize=7)
    # V_T from its first value, so the model's and the circuit's balance both start at 0
    for name, style, label in (("transistor_vt_mv", "o-", "schematic"),
                               ("model_vt_mv", "--", "loop model")):
        values = column[name]
        bottom.plot(cycle, [v - values[0] for v in values], style, ms=3, label=label)
    bottom.set_ylabel("V_T from its start (mV)")
    bottom.set_xlabel("reference cycle")
    bottom.legend(fontsize=7)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
