# ------------------------------------------------------------------------------
# test_spice.py  Reading ngspice's data files and logs
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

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
