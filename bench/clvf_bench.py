#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# clvf_bench.py  Every analog command bench: model, duty, loop
# ------------------------------------------------------------------------------
"""python3 bench/clvf_bench.py model|duty|loop|loop-full|spur-core

Prints `name = number` lines for signoff on stdout, and a line naming the run
behind each group of figures. Progress goes to stderr. Any failed simulation
ends the bench with a non-zero exit.
"""

import os
import re
import resource
import sys
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import corner as corners  # noqa: E402

# Scheduling weight of the block benches against the loop bench's settling run,
# the longest single chain of runs when all benches run at once: a niceness of 10
# gives a process about a tenth of a core that a niceness-0 process also wants.
BLOCK_BENCH_NICE = 10
# The model bench's one long serial chain (the balance, then the staircase) at a
# niceness between the loop bench's and the model bench's other runs': at 10 the
# ff balance took 63 minutes and the staircase after it 41. With the spur, the
# packet scale, the C_F trim and the lock range at 5 as well, the loop benches'
# settling runs slowed to about 12 minutes a segment and would have ended past
# 120 minutes (doc/failures/ci-time.md, attempts 12 and 13).
# The chain now starts with the calibration's inputs, since the balance and the
# staircase run at its codes (DR-31): they take the same niceness.
MODEL_CHAIN_NICE = 5
MODEL_CHAIN_GROUPS = ("ring", "converter", "packet_scale", "cf_trim", "level_trim", "loop_int",
                      "ostrim", "vref", "balance", "shift")
# The duty bench (about a CPU minute a corner) does not yield: signoff starts
# eight commands at once, the three duty benches among the first, and the ninth,
# a loop bench, waits for one of them to end; at niceness 10 under the model
# benches' load a duty bench held its slot for eight minutes.


def set_niceness(mode):
    """Each run group's niceness in this bench: the model bench's short runs at
    BLOCK_BENCH_NICE, its long chains at MODEL_CHAIN_NICE, every other bench's
    runs at 0."""
    import spice
    if mode == "model":
        spice.NICE_DEFAULT = BLOCK_BENCH_NICE
        spice.NICE_BY_GROUP = {group: MODEL_CHAIN_NICE for group in MODEL_CHAIN_GROUPS}
    else:
        spice.NICE_DEFAULT, spice.NICE_BY_GROUP = 0, {}


def say(text):
    print(text, file=sys.stderr, flush=True)


def emit(figures, run):
    """Prints figures under the run that made them; keys with '_' first are data."""
    print(f"# run {run}", flush=True)
    for key, value in figures.items():
        if key.startswith("_"):
            continue
        print(f"{key} = {float(value):.6g}", flush=True)


def cpu_figures(table, own_seconds):
    """CPU seconds of the bench's ngspice runs by group, their total, and the
    bench's own Python time."""
    figures = {}
    for group, seconds in sorted(table.items()):
        name = "cpu_s_" + re.sub(r"[^a-z0-9_]", "_", group.lower())
        figures[name] = figures.get(name, 0.0) + seconds
    figures["cpu_s_ngspice"] = sum(table.values())
    figures["cpu_s_python"] = own_seconds
    figures["cpu_s_total"] = figures["cpu_s_ngspice"] + own_seconds
    return figures


def emit_cpu():
    import spice
    usage = resource.getrusage(resource.RUSAGE_SELF)
    emit(cpu_figures(spice.cpu_table(), usage.ru_utime + usage.ru_stime),
         "cpu: user plus system seconds of every ngspice process of this bench by run group, "
         "and of the bench's own Python")


def work_folder(mode, corner):
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        return Path(folder)
    return corners.ROOT / "build" / "bench" / mode / corner.name


# ------------------------------------------------------------------------------
# model bench
# ------------------------------------------------------------------------------
def model_bench(corner, folder):
    import blocks
    return blocks.measure_all(corner, folder, emit)


# ------------------------------------------------------------------------------
# duty bench
# ------------------------------------------------------------------------------
def duty_bench(corner, folder):
    import ring_div
    figures = ring_div.run_duty(corner, folder / "duty")
    emit(figures, "duty: ring_vco into outbuf into 30 fF, fixed-seed threshold mismatch, transistors")
    return figures


# ------------------------------------------------------------------------------
# loop bench
# ------------------------------------------------------------------------------
def loop_bench(corner, folder, full=False):
    """The preset runs, then the loop's runs beside the model's other inputs."""
    import blocks
    import loop
    presets = blocks.loop_preset_runs(corner, folder, emit)
    return loop.run(corner, folder, presets, emit,
                    lambda figures: blocks.fit_model(corner, figures), full=full,
                    rest=lambda: blocks.loop_model_runs(corner, folder, emit, presets))


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "duty", "loop", "loop-full", "spur-core"):
        say(__doc__)
        return 2
    mode = argv[1]
    corner = corners.current()
    folder = work_folder(mode, corner)
    folder.mkdir(parents=True, exist_ok=True)
    say(f"{mode} bench at {corner.name} in {folder}")
    import spice
    set_niceness(mode)
    spice.CPU_ROOT = folder
    try:
        if mode == "model":
            model_bench(corner, folder)
        elif mode == "duty":
            duty_bench(corner, folder)
        elif mode == "spur-core":
            import blocks
            blocks.core_spur(corner, folder, emit)
        else:
            loop_bench(corner, folder, full=(mode == "loop-full"))
    except Exception:
        traceback.print_exc()
        emit_cpu()
        say(f"{mode} bench failed at {corner.name}")
        return 1
    emit_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
