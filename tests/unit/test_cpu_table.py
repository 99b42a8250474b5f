# ------------------------------------------------------------------------------
# test_cpu_table.py  The sign-off run's CPU table
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import cpu_table  # noqa: E402

LOG = """model bench at tt_0p70v_25c in /x
# run cpu: user plus system seconds
cpu_s_lockrange = 1200
cpu_s_shift = 600
cpu_s_ngspice = 1800
cpu_s_python = 60
cpu_s_total = 1860
lock_range_margin = 3
"""


def write(root, bench, corner, text):
    folder = root / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_figures_of_a_log():
    figures = cpu_table.cpu_figures(LOG)
    assert figures["cpu_s_lockrange"] == 1200 and figures["cpu_s_total"] == 1860
    assert "lock_range_margin" not in figures


def test_table_in_minutes_with_totals(tmp_path):
    write(tmp_path, "model", "tt_0p70v_25c", LOG)
    write(tmp_path, "model", "ss_0p665v_125c", LOG.replace("= 1200", "= 2400")
          .replace("cpu_s_total = 1860", "cpu_s_total = 3060"))
    lines = cpu_table.table(cpu_table.collect(tmp_path))
    rows = {tuple(cell.strip() for cell in line.strip("|").split("|")[:2]): line
            for line in lines[2:]}
    # 1200 s at tt, 2400 s at ss: 20 and 40 minutes, 60 over the corners; ff empty
    assert rows[("model", "lockrange")].endswith("| 20.0 | 40.0 |  | 60.0 |")
    assert rows[("model", "**total**")].endswith("| 31.0 | 51.0 |  | 82.0 |")
    assert rows[("**all**", "**total**")].endswith("| 31.0 | 51.0 | 0.0 | 82.0 |")


def test_a_log_without_its_cpu_lines_fails(tmp_path):
    write(tmp_path, "loop", "tt_0p70v_25c", "loop bench failed\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(tmp_path)


def test_a_garbled_cpu_line_fails():
    with pytest.raises(cpu_table.TableError):
        cpu_table.cpu_figures(LOG.replace("= 600", "= -600"))
    with pytest.raises(cpu_table.TableError):
        cpu_table.cpu_figures(LOG.replace("= 600", "= six"))


def test_no_logs_fails(tmp_path):
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(tmp_path)
