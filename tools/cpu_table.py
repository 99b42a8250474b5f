#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cpu_table.py  The sign-off run's CPU minutes by bench, run group and corner
# ------------------------------------------------------------------------------
"""python3 tools/cpu_table.py [build/signoff/clvf/spec]

Reads the `cpu_s_*` figures each command bench printed into signoff's
command.log of every bench and corner, and prints a Markdown table of CPU
minutes: one row a bench's run group, one column a corner, the benches' and
the whole run's totals last. A bench folder whose log lacks its CPU lines
fails: a table with a hole would understate the run.
"""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(cpu_s_\w+) = (\S+)$")
CORNERS = ("tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c")
SUMS = ("cpu_s_ngspice", "cpu_s_total")


class TableError(ValueError):
    pass


def cpu_figures(text):
    """{figure: seconds} of the cpu_s_ lines of one bench's log."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise TableError(f"unreadable CPU figure: {line.strip()!r}") from None
        if not value >= 0:
            raise TableError(f"CPU figure not a time: {line.strip()!r}")
        figures[match.group(1)] = value
    if "cpu_s_total" not in figures:
        raise TableError("the log has no cpu_s_total line")
    return figures


def collect(root):
    """{(bench, corner): figures} from root/BENCH/CORNER/command.log."""
    root = Path(root)
    runs = {}
    for log in sorted(root.glob("*/*/command.log")):
        bench, corner = log.parent.parent.name, log.parent.name
        try:
            runs[(bench, corner)] = cpu_figures(log.read_text(errors="replace"))
        except TableError as error:
            raise TableError(f"{log}: {error}") from None
    if not runs:
        raise TableError(f"no command.log under {root}")
    return runs


def table(runs, corners=CORNERS):
    """Markdown lines: CPU minutes by bench and group at each corner, and totals."""
    head = "| bench | run group | " + " | ".join(corners) + " | all corners |"
    lines = [head, "|" + "---|" * (len(corners) + 3)]

    def row(bench, label, values):
        cells = [f"{v / 60:.1f}" if v is not None else "" for v in values]
        known = [v for v in values if v is not None]
        lines.append(f"| {bench} | {label} | " + " | ".join(cells)
                     + f" | {sum(known) / 60:.1f} |")

    totals = [0.0] * len(corners)
    for bench in sorted({b for b, _ in runs}):
        groups = sorted({g for (b, _), figures in runs.items() if b == bench
                         for g in figures if g not in SUMS})
        for group in groups:
            row(bench, group[len("cpu_s_"):],
                [runs.get((bench, c), {}).get(group) for c in corners])
        bench_totals = [runs[(bench, c)]["cpu_s_total"] if (bench, c) in runs else None
                        for c in corners]
        row(bench, "**total**", bench_totals)
        totals = [t + (v or 0.0) for t, v in zip(totals, bench_totals)]
    row("**all**", "**total**", totals)
    return lines


def main(argv):
    root = Path(argv[1]) if len(argv) > 1 else Path("build/signoff/clvf/spec")
    try:
        print("\n".join(table(collect(root))))
    except TableError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
