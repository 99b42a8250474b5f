# ------------------------------------------------------------------------------
# test_bench_cpu.py  The benches' CPU table
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
import clvf_bench  # noqa: E402


def test_cpu_figures_by_group_and_totals():
    figures = clvf_bench.cpu_figures({"settle": 1800.0, "lockrange": 600.5}, 42.0)
    assert figures["cpu_s_settle"] == 1800.0
    assert figures["cpu_s_lockrange"] == 600.5
    assert figures["cpu_s_ngspice"] == 2400.5
    assert figures["cpu_s_python"] == 42.0
    assert figures["cpu_s_total"] == 2442.5


def test_cpu_figures_names_are_figure_names():
    figures = clvf_bench.cpu_figures({"Seed 3.x": 1.0, "seed_3_x": 2.0}, 0.0)
    # both fold into one name, added, not overwritten
    assert figures["cpu_s_seed_3_x"] == 3.0


def test_cpu_figures_of_no_runs():
    assert clvf_bench.cpu_figures({}, 1.5) == {"cpu_s_ngspice": 0, "cpu_s_python": 1.5,
                                               "cpu_s_total": 1.5}


def test_set_niceness_by_bench(monkeypatch):
    import spice
    monkeypatch.setattr(spice, "NICE_DEFAULT", 0)
    monkeypatch.setattr(spice, "NICE_BY_GROUP", {})
    clvf_bench.set_niceness("model")
    assert spice.NICE_DEFAULT == clvf_bench.BLOCK_BENCH_NICE == 10
    assert spice.NICE_BY_GROUP["shift"] == spice.NICE_BY_GROUP["balance"] == 5
    assert "divider" not in spice.NICE_BY_GROUP and "lockrange" not in spice.NICE_BY_GROUP
    for mode in ("loop", "duty"):
        clvf_bench.set_niceness(mode)
        assert spice.NICE_DEFAULT == 0 and spice.NICE_BY_GROUP == {}
