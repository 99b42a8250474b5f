# ------------------------------------------------------------------------------
# test_spice.py  Reading ngspice's data files and logs
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
import spice  # noqa: E402

LOG = """Circuit: * settle
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
xcore.sum                                 0.35
xcore.xint.v1                            0.312
vdd#branch                           -0.00647

v(vdd)[length(time)-1] = 7.000000000000e-01
v(xcore.sum)[length(time)-1] = 3.512345678900e-01
v(xcore.xint.v1)[length(time)-1] = 3.000000000000e-01
"""


def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(a) v(b)\n0 0.1 0.2\n1e-12 0.3 0.4\n")
    data = spice.read_wrdata(path, ["v(a)", "v(b)"])
    assert list(data["v(b)"]) == [0.2, 0.4]
    assert list(data["scale"]) == [0.0, 1e-12]


def test_read_wrdata_wrong_columns_raises(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(a)\n0 0.1\n1e-12 0.3\n")
    with pytest.raises(spice.SimError):
        spice.read_wrdata(path, ["v(a)", "v(b)"])
    path.write_text("time v(a)\n")
    with pytest.raises(spice.SimError):
        spice.read_wrdata(path, ["v(a)"])


def test_node_names_skip_branches(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    assert spice.node_names(path) == ["vdd", "xcore.sum", "xcore.xint.v1"]


def test_final_state_values_and_missing(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    state = spice.final_state(path, ["xcore.sum", "xcore.xint.v1"])
    assert state["xcore.sum"] == pytest.approx(0.35123456789)
    assert state["xcore.xint.v1"] == pytest.approx(0.3)
    with pytest.raises(spice.SimError):
        spice.final_state(path, ["xcore.sum", "xcore.vt"])


def test_node_names_without_table_raises(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("no table here\n")
    with pytest.raises(spice.SimError):
        spice.node_names(path)


LIBRARY = """
.subckt latch VDD VSS S R Q
Nq1 q s VSS VSS nmos_lvt nfin=1 l=20n
Nq2 qb r VSS VSS nmos_lvt nfin=1 l=20n
.ends latch
.subckt block VDD VSS A B
Xl1 VDD VSS A B Q latch
Xl2 VDD VSS B A
+ Q2 latch
.ends block
"""


def test_latch_ics_walks_the_hierarchy():
    library = spice.cell_library([LIBRARY])
    body = "Vdd vdd 0 0.7\nXtop vdd 0 a b block\n"
    text = spice.latch_ics(body, 0.7, library, {"latch": {"q": 0, "qb": 1}})
    assert text.startswith(".ic ")
    assert "v(xtop.xl1.q)=0 " in text and "v(xtop.xl1.qb)=0.7" in text
    assert "v(xtop.xl2.q)=0 " in text and "v(xtop.xl2.qb)=0.7" in text
    # the level follows the supply, and a high node is not taken for a low one
    text = spice.latch_ics(body, 0.665, library, {"latch": {"q": 1, "qb": 0}})
    assert "v(xtop.xl1.q)=0.665" in text and "v(xtop.xl1.qb)=0 " in text


def test_latch_ics_leave_the_body_presets_and_subckts():
    library = spice.cell_library([LIBRARY])
    body = ("Xtop vdd 0 a b block\n.ic v(xtop.xl1.q)=0.7\n"
            ".subckt local VDD VSS\nXin VDD VSS n1 n2 n3 latch\n.ends local\n")
    text = spice.latch_ics(body, 0.7, library, {"latch": {"q": 0, "qb": 1}})
    assert "xtop.xl1.q)" not in text
    assert "xtop.xl1.qb" in text and "xin." not in text
    assert spice.latch_ics("R1 a 0 1k\n", 0.7, library, {"latch": {"q": 0}}) == ""


def test_latch_ics_missing_node_raises():
    library = spice.cell_library([LIBRARY])
    with pytest.raises(spice.SimError):
        spice.latch_ics("Xtop vdd 0 a b block\n", 0.7, library, {"latch": {"qq": 0}})


def test_latch_states_name_real_nodes():
    # every listed node exists in today's cells (latch_ics raises otherwise)
    text = spice.latch_ics("Xcore vdd 0 clvf_core\n", 0.7)
    # the core holds two PFDs (the main one and the damping pump's) and one of each other cell
    copies = {"pfd": 2}
    assert text.count("v(xcore.") == sum(len(nodes) * copies.get(cell, 1)
                                         for cell, nodes in spice.LATCH_STATES.items())
    assert text.count("v(xcore.xdpfd.") == len(spice.LATCH_STATES["pfd"])



def test_leakage_shunts_reach_each_listed_node():
    library = spice.cell_library([LIBRARY])
    body = "Vdd vdd 0 0.7\nXtop vdd 0 a b block\n"
    lines = spice.leakage_shunts(body, library, {"latch": ("qb",)}).splitlines()
    assert lines == [f"Rleak_xtop_xl1_qb xtop.xl1.qb 0 {spice.LEAKAGE_SHUNT_OHM:.3g}",
                     f"Rleak_xtop_xl2_qb xtop.xl2.qb 0 {spice.LEAKAGE_SHUNT_OHM:.3g}"]
    assert spice.leakage_shunts("R1 a 0 1k\n", library, {"latch": ("qb",)}) == ""
    with pytest.raises(spice.SimError):
        spice.leakage_shunts(body, library, {"latch": ("nowhere",)})


def test_leakage_nodes_name_real_nodes():
    text = spice.leakage_shunts("Xcore vdd 0 clvf_core\n")
    # two PFDs and two pumps (the damping pump's), one of each other cell
    copies = {"pfd": 2, "cpump": 2}
    assert len(text.splitlines()) == sum(len(nodes) * copies.get(cell, 1)
                                         for cell, nodes in spice.LEAKAGE_NODES.items())
    assert all(line.split()[2] == "0" for line in text.splitlines())


def test_retry_keeps_the_step_after_a_failed_operating_point(tmp_path, monkeypatch):
    calls = []

    def fake_tran(corner, folder, name, body, tstep, tstop, vectors, options="", **kw):
        calls.append((name, tstep, options))
        if len(calls) == 1:
            (tmp_path / f"{name}.log").write_text(
                "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble\n")
            raise spice.SimError("op")
        if len(calls) == 2:
            (tmp_path / f"{name}.log").write_text("Timestep too small; time = 3e-08\n")
            raise spice.SimError("stall")
        return {"time": [0.0, tstop]}

    monkeypatch.setattr(spice, "tran", fake_tran)
    spice.tran_retried(None, tmp_path, "run", "", 3.5e-12, 1e-9, [], options="method=trap")
    steps = [step for _, step, _ in calls]
    # the failed operating point keeps 3.5 ps for the next attempt with other options
    # (the first retry's options are the first attempt's); the stall after it takes
    # the schedule's step
    assert steps[0] == pytest.approx(3.5e-12) and steps[1] == pytest.approx(3.5e-12)
    assert calls[1][0] == "run_retry2"
    assert calls[1][2] == ("method=trap " + spice.SEGMENT_RETRIES[2][1]).strip()
    assert steps[2] == pytest.approx(3.5e-12 * spice.SEGMENT_RETRIES[3][0])


def test_first_retry_only_moves_the_time_points():
    # a stall belongs to where the time points fall at an edge: the first retry
    # takes a step a few % shorter with the same options, not 0.7 of it
    (first, first_options), (second, second_options) = spice.SEGMENT_RETRIES[:2]
    assert first == 1.0 and 0.9 <= second < 0.97
    assert second_options == first_options == ""
    assert all(scale < second for scale, _ in spice.SEGMENT_RETRIES[2:5])


def test_operating_point_failed_reads_the_log(tmp_path):
    log = tmp_path / "a.log"
    assert not spice.operating_point_failed(log)
    log.write_text("Timestep too small; time = 2.0128e-09, timestep = 1.25e-23\n")
    assert not spice.operating_point_failed(log)
    log.write_text("Timestep too small; initial timepoint: trouble with node \"ref_in\"\n")
    assert spice.operating_point_failed(log)


# CPU time by group
def test_cpu_group_is_the_first_folder_below_the_root(tmp_path):
    assert spice.cpu_group(tmp_path / "lockrange" / "seed3", root=tmp_path) == "lockrange"
    assert spice.cpu_group(tmp_path / "settle", root=tmp_path) == "settle"
    # outside the root: the run folder's own name
    assert spice.cpu_group(tmp_path / "elsewhere" / "probe", root=tmp_path / "bench") == "probe"


def test_run_counted_adds_a_busy_process_time(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "_cpu_seconds", {})
    monkeypatch.setattr(spice, "CPU_ROOT", tmp_path)
    folder = tmp_path / "busy"
    folder.mkdir()
    burn = [sys.executable, "-c", "import time\nt = time.process_time()\n"
            "while time.process_time() - t < 0.3: pass"]
    with open(folder / "log", "w") as out:
        assert spice.run_counted(burn, folder, out) == 0
    seconds = spice.cpu_table()["busy"]
    # 0.3 s of work and an interpreter's start: neither half nor double
    assert 0.3 <= seconds < 0.6


def test_run_counted_returns_a_failing_exit_code(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "_cpu_seconds", {})
    with open(tmp_path / "log", "w") as out:
        assert spice.run_counted([sys.executable, "-c", "raise SystemExit(3)"], tmp_path,
                                 out) == 3
    assert tmp_path.name in spice.cpu_table()


def test_add_cpu_refuses_garbled_times(monkeypatch):
    monkeypatch.setattr(spice, "_cpu_seconds", {})
    for bad in (-1.0, float("nan"), float("inf"), "12"):
        with pytest.raises(ValueError):
            spice.add_cpu("group", bad)
    spice.add_cpu("group", 2.0)
    spice.add_cpu("group", 3.5)
    assert spice.cpu_table() == {"group": 5.5}


def test_saved_only_for_a_plain_transient():
    assert spice.saved_only("tran 3.5e-12 2e-08 0", "")
    assert spice.saved_only("TRAN 1p 1n", "  ")
    # a segment prints every node at its end, so it keeps them all
    assert not spice.saved_only("tran 3.5e-12 2e-08 0", "print v(a)[length(time)-1]")
    assert not spice.saved_only("dc Vcode 0 63 1", "")
    # a ring run's own control: transients, each writing vectors of its own
    assert not spice.saved_only("tran 1p 2n\nwrdata r_0.dat v(n1) v(n3)", "")
    assert not spice.saved_only("noise v(out) Vac dec 10 1meg 100meg", "setplot noise1")


def test_run_deck_saves_the_written_vectors_of_a_transient(tmp_path, monkeypatch):
    written = {}

    def fake_run(argv, folder, out):
        deck = (Path(folder) / argv[-1]).read_text()
        written["deck"] = deck
        names = [line for line in deck.splitlines() if line.startswith("wrdata")][0].split()[2:]
        rows = [[0.0] + [1.0 + k for k in range(len(names))],
                [1e-9] + [3.0 + k for k in range(len(names))]]
        (Path(folder) / "t.dat").write_text(" ".join(["time"] + names) + "\n" + "\n".join(
            " ".join(str(x) for x in row) for row in rows) + "\n")
        return 0

    class Corner:
        def header_text(self):
            return "* header"

        def netlist_text(self):
            return "* cells"

    def fake_run(argv, folder, out, fake_run=fake_run):
        written["argv"] = argv
        return fake_run(argv, folder, out)

    monkeypatch.setattr(spice, "run_counted", fake_run)
    monkeypatch.setattr(spice, "_spiceinit", lambda folder: None)
    r = spice.run_deck(Corner(), tmp_path, "t", "R1 a 0 1k", "tran 1p 1n", ["v(a)", "i(Vs)"])
    # ngspice's prints line by line, so a message on its other stream splits no value
    assert written["argv"] == ["stdbuf", "-oL", "ngspice", "-b", "t.sp"]
    assert ".save v(a) i(Vs)" in written["deck"].splitlines()
    assert list(r["v(a)"]) == [1, 3]
    spice.run_deck(Corner(), tmp_path, "t", "R1 a 0 1k", "tran 1p 1n", ["v(a)"],
                   extra_control="print v(a)[length(time)-1]")
    assert not any(line.startswith(".save") for line in written["deck"].splitlines())


def test_run_counted_starts_each_group_at_its_niceness(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "_cpu_seconds", {})
    monkeypatch.setattr(spice, "CPU_ROOT", tmp_path)
    monkeypatch.setattr(spice, "NICE_DEFAULT", 3)
    monkeypatch.setattr(spice, "NICE_BY_GROUP", {"chain": 1})
    own = os.nice(0)
    show = [sys.executable, "-c", "import os; print(os.nice(0))"]
    read = {}
    for group in ("chain", "rest"):
        folder = tmp_path / group / "run"
        folder.mkdir(parents=True)
        with open(folder / "log", "w") as out:
            assert spice.run_counted(show, folder, out) == 0
        read[group] = int((folder / "log").read_text().split()[-1]) - own
    # the group's own niceness, not the other's, added to this process's
    assert read == {"chain": min(1, 19 - own), "rest": min(3, 19 - own)}


def test_niceness_refuses_a_garbled_value(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "CPU_ROOT", tmp_path)
    for bad in (-1, 20, 2.5, "5"):
        monkeypatch.setattr(spice, "NICE_BY_GROUP", {"g": bad})
        with pytest.raises(ValueError):
            spice.niceness(tmp_path / "g")


def test_first_rung_steps_one_attempt_back():
    assert spice.first_rung(0) == 0 and spice.first_rung(1) == 0 and spice.first_rung(3) == 2
    for bad in (-1, len(spice.SEGMENT_RETRIES), 1.5, None):
        with pytest.raises(ValueError):
            spice.first_rung(bad)


def fake_segments(monkeypatch, passes):
    """tran replaced for segmented_tran: segment i stalls below attempt passes[i]
    (0 where absent); returns the list of run names it is asked for."""
    calls = []

    def fake_tran(corner, folder, name, body, tstep, tstop, vectors, options="", **kw):
        calls.append(name)
        if name.endswith("_nodes"):
            return {"time": np.array([0.0, tstep]), "scale": np.array([0.0, tstep])}
        _, index, attempt = name.rsplit("_", 2)
        if int(attempt) < passes.get(int(index), 0):
            raise spice.SimError("stall")
        t = np.array([0.0, tstop])
        return {"time": t, "scale": t, "v(a)": t}

    monkeypatch.setattr(spice, "tran", fake_tran)
    monkeypatch.setattr(spice, "node_names", lambda log: ["a"])
    monkeypatch.setattr(spice, "final_state", lambda log, names: {"a": 0.1})
    return calls


def test_segments_start_one_attempt_below_the_one_before(tmp_path, monkeypatch):
    """Segment 0 passes at attempt 2; segment 1 starts at attempt 1 and passes
    there; segment 2 starts at attempt 0 again."""
    calls = fake_segments(monkeypatch, {0: 2, 1: 1, 2: 0})
    out = spice.segmented_tran(None, tmp_path, "run", lambda t0, first: "", 3.5e-12, 3e-9,
                               1e-9, ["v(a)"])
    assert calls == ["run_nodes", "run_000_0", "run_000_1", "run_000_2",
                     "run_001_1", "run_002_0"]
    assert out["time"][-1] == pytest.approx(3e-9)


class FF:
    process = "ff"


class TT:
    process = "tt"


def test_first_attempt_by_corner_and_step():
    assert spice.first_attempt(FF(), 5e-12) == 2
    assert spice.first_attempt(FF(), 3.5e-12) == 1
    assert spice.first_attempt(FF(), 2e-12) == 0
    assert spice.first_attempt(TT(), 5e-12) == 0 and spice.first_attempt(TT(), 3.5e-12) == 0
    assert spice.first_attempt(None, 5e-12) == 0
    # at ff a 5 ps deck starts near 3.3 ps and a 3.5 ps deck near 3.29 ps
    assert 5e-12 * spice.SEGMENT_RETRIES[2][0] == pytest.approx(3.3e-12)
    assert 3.5e-12 * spice.SEGMENT_RETRIES[1][0] == pytest.approx(3.29e-12)


def test_tran_retried_starts_at_the_corners_first_attempt(tmp_path, monkeypatch):
    calls = []

    def fake_tran(corner, folder, name, body, tstep, tstop, vectors, options="", **kw):
        calls.append((name, tstep))
        return {"time": [0.0, tstop]}

    monkeypatch.setattr(spice, "tran", fake_tran)
    spice.tran_retried(FF(), tmp_path, "run", "", 5e-12, 1e-9, [])
    spice.tran_retried(TT(), tmp_path, "tt", "", 5e-12, 1e-9, [])
    assert calls[0] == ("run_retry2", pytest.approx(3.3e-12))
    assert calls[1] == ("tt", pytest.approx(5e-12))


def test_segments_at_ff_never_start_above_the_corners_first_attempt(tmp_path, monkeypatch):
    calls = fake_segments(monkeypatch, {})
    spice.segmented_tran(FF(), tmp_path, "run", lambda t0, first: "", 3.5e-12, 2e-9, 1e-9,
                         ["v(a)"])
    assert calls == ["run_nodes", "run_000_1", "run_001_1"]


def write_stall(folder, name, stop_s, vectors=("v(a)",), points=5):
    """A stalled run's files as ngspice leaves them: data to the stall, the
    'Timestep too small' line and every node printed at the last point."""
    t = np.linspace(0.0, stop_s, points)
    rows = ["time " + " ".join(vectors)] + [f"{x:.6e} " + " ".join(f"{x:.6e}" for _ in vectors)
                                            for x in t]
    (folder / f"{name}.dat").write_text("\n".join(rows) + "\n")
    (folder / f"{name}.log").write_text(
        "v(a)[length(time)-1] = 2.500000000000e-01\n"
        f"doAnalyses: TRAN:  Timestep too small; time = {stop_s:.5e}, timestep = 1e-24: "
        "trouble with node \"x\"\n\ntran simulation(s) aborted\n")


def test_stalled_piece_keeps_a_run_stopped_past_the_minimum(tmp_path):
    write_stall(tmp_path, "late", 6e-9)
    result, state = spice.stalled_piece(tmp_path / "late.log", tmp_path / "late.dat",
                                        ["v(a)"], ["a"])
    assert result["time"][-1] == pytest.approx(6e-9) and state == {"a": 0.25}
    # too early, an operating point that failed, no data, garbled data: None
    write_stall(tmp_path, "early", 0.4e-9)
    assert spice.stalled_piece(tmp_path / "early.log", tmp_path / "early.dat",
                               ["v(a)"], ["a"]) is None
    write_stall(tmp_path, "op", 6e-9)
    with open(tmp_path / "op.log", "a") as log:
        log.write("Error: initial timepoint failed\n")
    assert spice.stalled_piece(tmp_path / "op.log", tmp_path / "op.dat", ["v(a)"], ["a"]) is None
    assert spice.stalled_piece(tmp_path / "late.log", tmp_path / "none.dat",
                               ["v(a)"], ["a"]) is None
    (tmp_path / "bad.dat").write_text("time v(a)\n1e-9 x\n")
    assert spice.stalled_piece(tmp_path / "late.log", tmp_path / "bad.dat",
                               ["v(a)"], ["a"]) is None
    # a run that ended without a stall is no stalled piece
    (tmp_path / "ok.log").write_text("v(a)[length(time)-1] = 0.25\n")
    assert spice.stalled_piece(tmp_path / "ok.log", tmp_path / "late.dat", ["v(a)"], ["a"]) is None


def test_a_segment_goes_on_from_its_stall_at_the_next_attempt(tmp_path, monkeypatch):
    """Segment 0 of two (10 ns each) stalls at 6 ns at attempt 0: its run to 6 ns
    is kept and the next piece runs 6 to 10 ns at attempt 1; segment 1 starts one
    attempt back (0). A stall 0.4 ns in is run again whole at the next attempt."""
    calls, starts = [], []

    def fake_tran(corner, folder, name, body, tstep, tstop, vectors, options="", **kw):
        calls.append(name)
        if name.endswith("_nodes"):
            return {"time": np.array([0.0, tstep]), "scale": np.array([0.0, tstep])}
        stall = {"run_000_0": 6e-9, "late_000_0": 0.4e-9}.get(name)
        if stall is not None:
            write_stall(Path(folder), name, stall)
            raise spice.SimError("stall")
        (Path(folder) / f"{name}.log").write_text("v(a)[length(time)-1] = 0.1\n")
        t = np.array([0.0, tstop / 2, tstop])
        return {"time": t, "scale": t.copy(), "v(a)": t.copy()}

    def body_of(t0, first):
        starts.append((t0, first))
        return ""

    monkeypatch.setattr(spice, "tran", fake_tran)
    monkeypatch.setattr(spice, "node_names", lambda log: ["a"])
    out = spice.segmented_tran(None, tmp_path, "run", body_of, 3.5e-12, 20e-9, 10e-9, ["v(a)"])
    assert calls == ["run_nodes", "run_000_0", "run_001_1", "run_002_0"]
    assert [round(t0 * 1e9, 6) for t0, _ in starts[1:]] == [0.0, 6.0, 10.0]
    assert [first for _, first in starts[1:]] == [True, False, False]
    assert np.all(np.diff(out["time"]) > 0) and out["time"][-1] == pytest.approx(20e-9)
    assert out["time"][4] == pytest.approx(6e-9) and out["time"][5] == pytest.approx(8e-9)
    calls.clear()
    spice.segmented_tran(None, tmp_path, "late", lambda t0, first: "", 3.5e-12, 10e-9, 10e-9,
                         ["v(a)"])
    assert calls == ["late_nodes", "late_000_0", "late_000_1"]


def test_source_stepped_reads_the_operating_points_path(tmp_path):
    log = tmp_path / "a.log"
    log.write_text("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                   "Note: Starting source stepping\nNote: Transient op finished successfully\n")
    assert spice.source_stepped(log)
    log.write_text("Note: Starting source stepping\nWarning: source stepping failed\n")
    assert not spice.source_stepped(log)
    log.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert not spice.source_stepped(log)
    with pytest.raises(spice.SimError):
        spice.source_stepped(tmp_path / "none.log")


def test_tran_retried_refuses_a_source_stepped_start_when_asked(tmp_path, monkeypatch):
    """The first two attempts solve by source stepping: refused, the run goes on
    with other options at the same step; without the flag the first is taken."""
    calls = []

    def fake_tran(corner, folder, name, body, tstep, tstop, vectors, options="", **kw):
        calls.append((name, tstep, options))
        stepped = "rshunt" not in options
        (Path(folder) / f"{name}.log").write_text(
            "Note: Starting source stepping\n" if stepped else "gmin stepping completed\n")
        return {"time": [0.0, tstop]}

    monkeypatch.setattr(spice, "tran", fake_tran)
    spice.tran_retried(TT(), tmp_path, "run", "", 5e-12, 1e-9, [], refuse_source_stepping=True)
    assert [c[0] for c in calls] == ["run", "run_retry2"]
    assert calls[1][1] == pytest.approx(5e-12) and "rshunt=1e12" in calls[1][2]
    calls.clear()
    spice.tran_retried(TT(), tmp_path, "plain", "", 5e-12, 1e-9, [])
    assert [c[0] for c in calls] == ["plain"]


def test_operating_point_takes_the_first_retry_that_solves(tmp_path, monkeypatch):
    """The plain point fails, the shunted one solves: its name and options come
    back; the third option is never tried."""
    asked = []

    def fake_tran(corner, folder, name, body, tstep, tstop, vectors, options="", **kw):
        asked.append((name, options))
        if "rshunt" not in options:
            raise spice.SimError("initial timepoint")
        return {"time": np.array([0.0, tstep])}

    monkeypatch.setattr(spice, "tran", fake_tran)
    name, options = spice.operating_point(None, tmp_path, "op", "", 3.5e-12, ["v(a)"])
    assert (name, options) == ("op_retry1", "method=trap rshunt=1e10")
    assert asked == [("op", "method=trap"), ("op_retry1", "method=trap rshunt=1e10")]


def test_operating_point_raises_when_no_retry_solves(tmp_path, monkeypatch):
    asked = []

    def fake_tran(corner, folder, name, body, tstep, tstop, vectors, options="", **kw):
        asked.append(name)
        raise spice.SimError(f"{name}: no point")

    monkeypatch.setattr(spice, "tran", fake_tran)
    with pytest.raises(spice.SimError, match="op_retry2"):
        spice.operating_point(None, tmp_path, "op", "", 3.5e-12, ["v(a)"])
    assert asked == ["op", "op_retry1", "op_retry2"]
