# ------------------------------------------------------------------------------
# spice.py  ngspice runs for the command benches
# ------------------------------------------------------------------------------
"""Writes a deck around a bench body, runs ngspice and reads its vectors back.

Every run must reach its stop time: ngspice with OSDI models can abort and
still exit 0, so the last time point written is compared with the stop time,
and a run that falls short raises SimError.

Every transient starts its bistable cells in a defined state (LATCH_STATES):
without it the operating point can land on a latch's metastable point.
"""

import math
import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

from corner import ROOT, Corner


class SimError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# CPU time of the runs, by group
# ------------------------------------------------------------------------------
# Each ngspice process's user plus system time, added to the group its folder
# belongs to: the first folder below CPU_ROOT (the bench's own folder), or the
# run folder's name where the run lies outside it.
CPU_ROOT = None
_cpu_seconds = {}
_cpu_lock = threading.Lock()


def cpu_group(folder, root=None):
    """The group a run folder's CPU time counts under."""
    folder = Path(folder).resolve()
    root = CPU_ROOT if root is None else root
    if root is not None:
        try:
            parts = folder.relative_to(Path(root).resolve()).parts
        except ValueError:
            parts = ()
        if parts:
            return parts[0]
    return folder.name


def add_cpu(group, seconds):
    if not (isinstance(seconds, (int, float)) and math.isfinite(seconds) and seconds >= 0):
        raise ValueError(f"CPU time must be a finite number of seconds, not {seconds!r}")
    with _cpu_lock:
        _cpu_seconds[group] = _cpu_seconds.get(group, 0.0) + float(seconds)


def cpu_table():
    """{group: CPU seconds} of every ngspice process run so far."""
    with _cpu_lock:
        return dict(_cpu_seconds)


# Niceness of a run's ngspice process, by its run group (cpu_group); a bench
# sets these once at its start (clvf_bench.py).
NICE_DEFAULT = 0
NICE_BY_GROUP = {}


def niceness(folder):
    """The niceness a run in folder starts its ngspice process at."""
    nice = NICE_BY_GROUP.get(cpu_group(folder), NICE_DEFAULT)
    if not (isinstance(nice, int) and 0 <= nice <= 19):
        raise ValueError(f"niceness {nice!r} is not 0..19")
    return nice


def run_counted(command, folder, out):
    """Runs a command to its end in folder, output to out, at the folder's
    niceness; its CPU time is counted under the folder's group. Returns the
    exit code."""
    nice = niceness(folder)
    proc = subprocess.Popen(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                            stdin=subprocess.DEVNULL,
                            preexec_fn=(lambda: os.nice(nice)) if nice else None)
    _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    add_cpu(cpu_group(folder), usage.ru_utime + usage.ru_stime)
    return proc.returncode


def _spiceinit(folder: Path):
    """A start-up file for runs made outside signoff, which sets its own."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    osdi = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {osdi}\n")


def saved_only(analysis, extra_control):
    """Whether a run keeps only the vectors it writes: a transient whose control
    section reads nothing else. Keeping every node and branch of a core deck over
    thousands of steps costs memory and about a tenth of the run's CPU; the
    written data are the same to the last digit (doc/failures/ci-time.md,
    attempt 9). A segment of a long run prints every node at its end, so it
    keeps them all, and so does a control section of several commands (the ring
    runs write their own vectors after each transient)."""
    lines = [line for line in analysis.splitlines() if line.strip()]
    return (len(lines) == 1 and lines[0].split()[0].lower() == "tran"
            and not extra_control.strip())


# ngspice with its standard output line-buffered: its log takes both streams, and
# a stalled run writes its error message to the unbuffered one while the node
# values it prints at its end still sit in the other's buffer, so the message
# landed inside a printed value (the loop bench's settling segments at ff)
# and the state the next piece starts from could not be read (stalled_piece).
NGSPICE = ["stdbuf", "-oL", "ngspice", "-b"]


def run_deck(corner: Corner, folder, name, body, analysis, vectors, options="", extra_control=""):
    """Runs one deck and returns {vector: array} for the listed vectors.

    analysis is one ngspice control command (tran, dc, ac, noise, op). The
    first column returned is the scale (time, sweep or frequency) under the
    key 'scale'.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _spiceinit(folder)
    data = folder / f"{name}.dat"
    if data.exists():
        data.unlink()
    deck = [f"* {name}", corner.header_text(), corner.netlist_text(), body]
    if saved_only(analysis, extra_control):
        deck.append(".save " + " ".join(vectors))
    if options:
        deck.append(f".options {options}")
    deck += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             analysis, extra_control,
             f"wrdata {data.name} " + " ".join(vectors), ".endc", ".end", ""]
    (folder / f"{name}.sp").write_text("\n".join(deck))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        code = run_counted(NGSPICE + [f"{name}.sp"], folder, out)
    text = log.read_text(errors="replace")
    if code != 0:
        raise SimError(f"{name}: ngspice exit {code}; see {log}")
    # a singular matrix met during gmin stepping is a warning: the stepping goes on
    for bad in ("Error:", "error:", "Timestep too small", "aborted"):
        if bad in text:
            raise SimError(f"{name}: ngspice reported '{bad.strip()}'; see {log}")
    if not data.exists():
        raise SimError(f"{name}: no data written; see {log}")
    return read_wrdata(data, vectors)


def read_wrdata(path, vectors):
    """Reads a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise SimError(f"{path}: no data rows")
    values = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    if values.ndim != 2 or values.shape[1] != len(vectors) + 1:
        raise SimError(f"{path}: expected {len(vectors) + 1} columns, got {values.shape}")
    out = {"scale": values[:, 0]}
    for index, vector in enumerate(vectors):
        out[vector] = values[:, index + 1]
    return out


def tran(corner, folder, name, body, tstep, tstop, vectors, tstart=0.0, uic=False,
         options="method=trap", extra_control="", tmax=None):
    """Transient run that must reach tstop; returns vectors with 'time'.

    Unless uic is set, the latches of the cells the body instantiates start
    in their power-up state (latch_ics), where the body does not set them.
    The nodes of LEAKAGE_NODES carry their shunts (leakage_shunts).
    """
    cmd = f"tran {tstep:.6g} {tstop:.6g} {tstart:.6g}"
    if tmax is not None:
        cmd += f" {tmax:.6g}"
    cmd += " uic" if uic else ""
    if not uic:
        body = body + "\n" + latch_ics(body, corner.vdd)
    body = body + "\n" + leakage_shunts(body)
    result = run_deck(corner, folder, name, body, cmd, vectors, options, extra_control)
    result["time"] = result["scale"]
    if result["time"][-1] < tstop * (1 - 1e-6):
        raise SimError(f"{name}: run stopped at {result['time'][-1]:.4g} s of {tstop:.4g} s")
    return result


def operating_point_failed(log_path):
    """Whether a run's log shows its operating point failing (not a later stall)."""
    path = Path(log_path)
    return path.exists() and "initial timepoint" in path.read_text(errors="replace")


# Where a corner's decks stall at the first attempts every time, they start
# further down the schedule: at ff every 5 ps deck of the converter (lock-range
# counts, packet scale, level and C_F trims, converter runs) stalled at 5 ps and
# at 4.7 ps, one to two ns in, and every 3.5 ps deck of the core (balance,
# staircase, settling segments) stalled at 3.5 ps within 10 ns (the sign-off
# run of commit 4fb2c2e; doc/failures/ci-time.md, attempt 14). Each stall costs
# an operating point (about 36 CPU seconds for the core at ff) and the run up
# to it. (process, smallest step, first attempt), the first match taken.
STALL_START = (("ff", 4.5e-12, 2), ("ff", 3.4e-12, 1))


def first_attempt(corner, tstep):
    """The SEGMENT_RETRIES attempt a run at tstep starts at, at its corner."""
    process = getattr(corner, "process", None)
    for where, smallest, attempt in STALL_START:
        if process == where and tstep >= smallest:
            return attempt
    return 0


def source_stepped(log_path):
    """Whether a run's operating point was solved by source stepping."""
    path = Path(log_path)
    if not path.exists():
        raise SimError(f"{path}: no log to read the operating point's path from")
    text = path.read_text(errors="replace")
    return "Starting source stepping" in text and "source stepping failed" not in text


def tran_retried(corner, folder, name, body, tstep, tstop, vectors, refuse_source_stepping=False,
                 **options):
    """tran, run again on the SEGMENT_RETRIES schedule when it stops short,
    from the attempt first_attempt gives.

    An attempt whose operating point failed passes its step on to the next
    one with other options, which then changes the options alone. With
    refuse_source_stepping an operating point that only source stepping solved
    counts as failed: on the converter's decks it starts the common-gate biases,
    whose memory outlasts the run, away from their level (a lock-range count at
    ss read 33 mV of lock V_T low; doc/failures/trim-source-stepping.md). A run
    that fails every attempt raises the last attempt's error.
    """
    base = options.pop("options", "method=trap")
    error, kept, failed_options = None, None, None
    start = first_attempt(corner, tstep)
    for attempt, (scale, extra) in enumerate(SEGMENT_RETRIES):
        if attempt < start:
            continue
        if kept is not None and extra == failed_options:
            continue        # the same options would fail the same operating point
        scale = scale if kept is None else kept
        attempt_name = name if attempt == 0 else f"{name}_retry{attempt}"
        try:
            result = tran(corner, folder, attempt_name, body, tstep * scale, tstop, vectors,
                          options=(base + " " + extra).strip(), **options)
            if refuse_source_stepping and source_stepped(Path(folder) / f"{attempt_name}.log"):
                error = SimError(f"{attempt_name}: operating point by source stepping")
                kept, failed_options = scale, extra
                continue
            return result
        except SimError as failure:
            error = failure
            kept = scale if operating_point_failed(Path(folder) / f"{attempt_name}.log") else None
            failed_options = extra
    raise error


# ------------------------------------------------------------------------------
# power-up states of the bistable cells
# ------------------------------------------------------------------------------
# Each latch has a metastable dc solution besides its two states, and with
# every clock low ngspice's operating point can land on it: source stepping
# keeps a symmetric latch exactly balanced, and the PFD's reset loop (an odd
# ring through both set stages) has a mid-rail point. A transient from there
# resolves the latches in a few ps, which a step of 10 ps does not follow, and
# at ff the stepping paths fold at these points and no operating point is
# found. So every transient holds these nodes at the state the cell takes with
# its clocks low (1 = VDD) while its operating point is solved, unless the
# body sets them itself, then lets them go. Levels: transfers idle, PFD armed
# with UP and DN low, comparator outputs low.
LATCH_STATES = {
    "fv_conv": {"dq": 0, "dqb": 1, "rq": 0, "rqb": 1},
    "pfd": {"xu": 1, "xd": 1, "upi": 0, "dni": 0, "rst": 0},
    "os_cmp": {"q": 0, "qb": 1},
    "ctrl_mon": {"hq": 0, "hqb": 1, "lq": 0, "lqb": 1},
}


def logical_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _instances(lines):
    """(instance, cell) of the X lines given, names in lower case."""
    found = []
    for line in lines:
        words = line.split()
        if words[0][0] in "xX":
            cells = [w for w in words[1:] if "=" not in w]
            if cells:
                found.append((words[0].lower(), cells[-1].lower()))
    return found


def cell_library(texts):
    """{cell: (instances inside it, its netlist text)} from netlist texts."""
    library, name, inside = {}, None, []
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if words[0].lower() == ".subckt":
                name, inside = words[1].lower(), []
            elif words[0].lower() == ".ends" and name is not None:
                library[name] = (_instances(inside), "\n".join(inside).lower())
                name = None
            elif name is not None:
                inside.append(line)
    return library


def _default_library():
    return cell_library(path.read_text() for path in sorted((ROOT / "spice").glob("*.sp")))


def _cell_nodes(body, library, table, what):
    """[(hierarchical node, value)] of table {cell: {node: value}} under the
    instances at the body's top level; a node missing from its cell raises."""
    for cell, nodes in table.items():
        if cell in library:
            text = library[cell][1]
            missing = [node for node in nodes if not re.search(rf"(?<![\w.]){node}(?![\w.])", text)]
            if missing:
                raise SimError(f"{what} node {missing[0]} not found in cell {cell}")
    top, depth = [], 0
    for line in logical_lines(body):
        word = line.split()[0].lower()
        depth += word == ".subckt"
        if depth == 0:
            top.append(line)
        depth -= word == ".ends"
    found = []

    def walk(prefix, cell, depth):
        if depth > 20:
            raise SimError(f"cell hierarchy too deep at {prefix}")
        found.extend((f"{prefix}.{node}", value) for node, value in table.get(cell, {}).items())
        for instance, child in library.get(cell, ((), ""))[0]:
            walk(f"{prefix}.{instance}", child, depth + 1)

    for instance, cell in _instances(top):
        walk(instance, cell, 0)
    return found


def latch_ics(body, vdd, library=None, states=None):
    """.ic lines holding the latches under the body's instances at their power-up
    state, less the nodes the body's own .ic lines set; '' when none.

    library maps a cell to (instances, text) as cell_library gives; by default
    it is read from spice/*.sp. A latch node missing from its cell raises.
    """
    library = _default_library() if library is None else library
    states = LATCH_STATES if states is None else states
    preset = {m.lower() for line in logical_lines(body) if line.lower().startswith(".ic")
              for m in re.findall(r"v\(([^)]+)\)", line, re.I)}
    held = [(node, level) for node, level in _cell_nodes(body, library, states, "latch")
            if node not in preset]
    return "\n".join(".ic " + " ".join(f"v({node})={level * vdd:.6g}" for node, level in chunk)
                     for chunk in _chunks(held, 8))


# Nodes between two devices that are both off in some phase (inside gate
# stacks, comparator tails, the pump's idle gear units). At ff (-40 C) nothing
# but leakage holds them, and with them the core's operating point failed at
# about one V_T in four (the ones tried: 361.99 mV for the shift deck, 362.0
# and 366.24 mV for the spur decks). Each gets 10 GOhm to ground in every
# transient: 70 pA at most, none of them on a packet's path.
LEAKAGE_NODES = {
    "fv_conv": ("dtp1", "rtp1", "drp1", "rrp1"),
    "cpump": ("up_on_p", "dn_on_p", "up_onb_n", "dn_onb_n", "nx2", "px2"),
    "ctrl_mon": ("hn_t", "lp_t", "hs_a", "hs_b", "ls_a", "ls_b"),
    "os_cmp": ("tl", "sa", "sb"),
    "pfd": ("xu_n", "xd_n", "yu_n", "yd_n", "rs_n"),
    "loop_int": ("lo1", "hi1"),
    "dpbias": ("dp_p", "rg_n", "p1_p", "p2_p"),
}
LEAKAGE_SHUNT_OHM = 1e10


def leakage_shunts(body, library=None, nodes=None):
    """Resistor lines tying the LEAKAGE_NODES under the body's instances to
    ground through LEAKAGE_SHUNT_OHM; '' when none."""
    library = _default_library() if library is None else library
    table = {cell: dict.fromkeys(names, LEAKAGE_SHUNT_OHM)
             for cell, names in (LEAKAGE_NODES if nodes is None else nodes).items()}
    return "\n".join(f"Rleak_{node.replace('.', '_')} {node} 0 {ohm:.3g}"
                     for node, ohm in _cell_nodes(body, library, table, "leakage"))


# ------------------------------------------------------------------------------
# long transients in segments
# ------------------------------------------------------------------------------
# A long run with these device models can stop at an unlucky time point with
# "timestep too small" that a slightly different step avoids. So a long run is
# cut into segments: each starts from every node voltage at the end of the one
# before, and a segment that stops short is run again with a smaller step. The
# models have no internal nodes, so the node voltages are the whole state. The
# voltages are imposed as .ic on the operating point, not with uic: uic does not
# set the charges of OSDI devices, so their nodes would start elsewhere.
# Each retry also moves the operating point's stepping path, which fails at
# ff at about one V_T in ten and solves on another path: a shunt of 1 TOhm or
# 300 GOhm on every node (the charge a cycle moves by 0.003 or about 0.01 fC;
# 10 GOhm moves it by 0.3 fC) or a larger gmin.
# Last, 10 GOhm on every node: with faster common-gate biases a lock-range deck
# at ff stalled at the bias input on every other attempt and ran with this one.
# The first retry only moves the time points: a stall belongs to where the points
# fall at one clock edge, not to the step's size. At ff the core's balance deck
# stalls at 3.5 ps at its first reference edge (3.27 ns) and runs past it at 2.8,
# 3.0, 3.2, 3.29, 3.4, 3.6 and 4.0 ps; a lock-range deck stalls at 5 ps (1 to
# 2 ns) and at 3.5 ps (6.3 ns), and three seeds of four run whole at 3.3 ps
# (doc/failures/ci-time.md, attempt 14). The step of 0.94 costs 6 % more steps
# where 0.7 cost 43 %.
SEGMENT_RETRIES = ((1.0, ""), (0.94, ""), (0.66, "rshunt=1e12"), (0.5, "trtol=30 rshunt=3e11"),
                   (0.35, "trtol=30 chgtol=1e-15 gmin=1e-11"), (0.7, "gmin=1e-10"),
                   (0.7, "rshunt=1e10"))
# The operating point held by .ic can come out as nan at some corners; a 10 GOhm
# shunt on every node (35 pA at 0.35 V) or a larger gmin lets it solve.
OP_RETRIES = ("", "rshunt=1e10", "gmin=1e-10")


def node_names(log_path):
    """Node names from the 'Initial Transient Solution' table of a log."""
    names, inside = [], False
    for line in Path(log_path).read_text(errors="replace").splitlines():
        if line.startswith("Node") and "Voltage" in line:
            inside = True
            continue
        if inside:
            parts = line.split()
            if not parts:
                if names:
                    break
                continue
            if len(parts) == 2 and "#" not in parts[0] and not parts[0].startswith("-"):
                names.append(parts[0])
    if not names:
        raise SimError(f"{log_path}: no node table to take the state from")
    return names


def final_state(log_path, names):
    """Node voltages printed at the end of a segment as 'v(NAME)[...] = VALUE'."""
    found = {}
    for line in Path(log_path).read_text(errors="replace").splitlines():
        match = re.match(r"^\s*v\((\S+)\)\[[^\]]*\]\s*=\s*([-+0-9.eE]+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimError(f"{log_path}: end state lacks {len(missing)} nodes, e.g. {missing[0]}")
    return found


def first_rung(passed, start=0):
    """The SEGMENT_RETRIES attempt a segment starts at, after the one before it
    ran at attempt passed: one attempt back, so the step grows again where the
    run allows it, but not above start (first_attempt). At ff a core segment
    stalls at the full step within a few ns and often at 0.94 of it (the loop
    bench's settling run of commit 4fb2c2e); a stalled attempt costs its
    operating point and the time to its stall. The segments run one after
    another, so the attempts made are the same in every run of a deck."""
    for value in (passed, start):
        if not (isinstance(value, int) and 0 <= value < len(SEGMENT_RETRIES)):
            raise ValueError(f"no retry attempt {value!r}")
    return max(start, passed - 1)


# A segment that stalls after this much of its own time is not run again from
# its start: its run up to the stall is kept and the segment goes on from its
# last time point at the next attempt. Every stall of the loop bench's runs in the
# sign-off run of commit d96eb9a fell at a clock edge, 5 to 46 ns into its
# segment, and each retry ran the segment again from its start: 43 % of the
# cycles run's steps at tt and 15 % of the settling run's at ff were run twice
# (doc/failures/ci-time.md, attempt 15). Below this a stall is retried whole.
RESUME_MIN_S = 1e-9


def stalled_piece(log_path, data_path, vectors, names, min_s=RESUME_MIN_S):
    """The part of a stalled segment that can be kept: (result, state) where
    the run stopped with 'Timestep too small' after min_s of its own time and
    wrote its data and every node at its last time point; None otherwise (an
    operating point that failed, a stall too early, a run that wrote nothing)."""
    log_path, data_path = Path(log_path), Path(data_path)
    if not (log_path.exists() and data_path.exists()):
        return None
    text = log_path.read_text(errors="replace")
    if "Timestep too small" not in text or operating_point_failed(log_path):
        return None
    try:
        result = read_wrdata(data_path, vectors)
        state = final_state(log_path, names)
    except (SimError, ValueError):
        return None
    result["time"] = result["scale"]
    if result["time"].size < 2 or not result["time"][-1] >= min_s:
        return None
    return result, state


def operating_point(corner, folder, name, body, tstep, vectors, options="method=trap"):
    """The body's operating point as a one-step run, tried on OP_RETRIES in turn.

    Returns (the name of the run that solved, the options it needed), so that
    the runs which start from that point take the same options and do not
    fail their way to them again. The last attempt's error is raised when
    none solves.
    """
    for attempt, extra in enumerate(OP_RETRIES):
        run_name = name if attempt == 0 else f"{name}_retry{attempt}"
        run_options = (options + " " + extra).strip()
        try:
            tran(corner, folder, run_name, body, tstep, tstep, vectors, options=run_options)
            return run_name, run_options
        except SimError:
            if attempt == len(OP_RETRIES) - 1:
                raise
    raise SimError(f"{name}: no operating point attempt")   # OP_RETRIES is empty


def segmented_tran(corner, folder, name, body_of, tstep, tstop, segment, vectors,
                   options="method=trap", driven=(), extend=None):
    """A long transient as a chain of segments, each retried on a stall.

    extend, when given, is called once the run has reached tstop and returns
    the run's final stop time: a later one adds segments (no longer than
    segment) up to it, an earlier one ends the run where it is.

    body_of(t0, first) returns the deck body of the piece starting at t0;
    the first piece solves its own operating point (its body may hold .ic
    lines); later ones start from the end state of the one before, imposed on
    every node but those in driven (outputs of sources). Sources in the body
    must read time + t0. A segment that stalls past RESUME_MIN_S keeps its run
    to the stall and goes on from there at the next attempt (stalled_piece);
    one that stalls earlier is run again from its start at the next attempt.
    Each piece is a run of its own, named NAME_<piece>_<attempt>.
    """
    folder = Path(folder)
    probe_name, options = operating_point(corner, folder, f"{name}_nodes", body_of(0.0, True),
                                          tstep, vectors[:1], options)
    names = node_names(folder / f"{probe_name}.log")
    held = [n for n in names if n not in set(driven)]
    prints = "\n".join(f"print v({n})[length(time)-1]" for n in names)
    # equal segments no longer than segment, so no short one is left at the end
    count = math.ceil(tstop / segment * (1 - 1e-9))
    ends = [tstop * (k + 1) / count for k in range(count)]
    start = first_attempt(corner, tstep)
    pieces, t0, state, index, next_attempt = [], 0.0, None, 0, start
    done = 0
    while True:
        if done == len(ends):
            if extend is None:
                break
            final, extend = float(extend()), None
            if not math.isfinite(final):
                raise SimError(f"{name}: the run's extension is not a time: {final!r}")
            if final <= ends[-1] * (1 + 1e-9):
                break
            more = math.ceil((final - ends[-1]) / segment * (1 - 1e-9))
            ends += [ends[-1] + (final - ends[-1]) * (k + 1) / more for k in range(more)]
            continue
        end = ends[done]
        done += 1
        while t0 < end * (1 - 1e-9):
            length = end - t0
            body = body_of(t0, state is None)
            if state is not None:
                body += "\n" + "\n".join(
                    ".ic " + " ".join(f"v({n})={state[n]:.9g}" for n in chunk)
                    for chunk in _chunks(held, 8))
            result, seg_name, attempt = None, None, next_attempt
            while attempt < len(SEGMENT_RETRIES):
                scale, extra = SEGMENT_RETRIES[attempt]
                seg_name = f"{name}_{index:03d}_{attempt}"
                try:
                    result = tran(corner, folder, seg_name, body, tstep * scale, length, vectors,
                                  options=(options + " " + extra).strip(),
                                  extra_control=prints)
                except SimError:
                    kept = stalled_piece(folder / f"{seg_name}.log", folder / f"{seg_name}.dat",
                                         vectors, names)
                    attempt += 1
                    if kept is not None and attempt < len(SEGMENT_RETRIES):
                        result, piece_state = kept
                        break
                    continue
                piece_state = final_state(folder / f"{seg_name}.log", names)
                # a whole piece ends on its segment's end, not on its last point's rounding
                result["time"][-1] = length
                attempt = first_rung(attempt, start)
                break
            if result is None:
                raise SimError(f"{name}: segment at {t0:.4g} s stalled on every retry")
            next_attempt, state = attempt, piece_state
            piece_length = float(result["time"][-1])
            result["time"] = result["time"] + t0
            result["scale"] = result["time"]
            pieces.append(result if not pieces else {k: v[1:] for k, v in result.items()})
            t0 += piece_length
            index += 1
    return {key: np.concatenate([piece[key] for piece in pieces]) for key in pieces[0]}


def _chunks(items, size):
    return [items[i:i + size] for i in range(0, len(items), size)]
