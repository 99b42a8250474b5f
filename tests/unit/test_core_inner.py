# ------------------------------------------------------------------------------
# test_core_inner.py  clvf_inner generated from clvf_core
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import gen_core_inner  # noqa: E402

CORE = """.subckt clvf_core VDD VSS REF_IN LO HI VT PLLEN GEAR PRE
Xconv   VDD VSS REF VX VTB SUM fv_conv
Xpfd    VDD VSS REF DIV UP UPB DN DNB pfd
Xcp     VDD VSS UP UPB DN DNB IBCP PLLEN GEAR VT cpump
Xlf     VDD VSS VT PRE GEAR VT0 lf_outer
Xmon    VDD VSS REF VCTRL LO HI ctrl_mon
Xvtbuf  VDD VSS VT VTB IBBUF vbuf
Xdpfd   VDD VSS REF DIV DUP DUPB DDN DDNB pfd
Xdpb    VDD VSS REF VX PLLEN GEAR DPEN IBD dpbias
Xdp     VDD VSS DUP DUPB DDN DDNB IBD DPEN VSS SUM cpump
Cw_up    UP    VSS {wire_ff*1f}
Cw_ibd   IBD   VSS {wire_ff*1f}
Cw_sum   SUM   VSS {wire_ff*1f}
.ends clvf_core
"""


def test_committed_inner_is_the_generators():
    text = gen_core_inner.inner_netlist((ROOT / "spice" / "clvf_core.sp").read_text())
    assert (ROOT / "spice" / "clvf_inner.sp").read_text() == text


def test_inner_keeps_the_inner_lines_and_drops_the_outer():
    text = gen_core_inner.inner_netlist(CORE)
    lines = text.splitlines()
    assert ".subckt clvf_inner VDD VSS REF_IN VT" in lines
    assert "Xconv   VDD VSS REF VX VTB SUM fv_conv" in lines
    assert "Xvtbuf  VDD VSS VT VTB IBBUF vbuf" in lines
    assert "Cw_sum   SUM   VSS {wire_ff*1f}" in lines
    for gone in ("Xpfd", "Xcp", "Xlf", "Xmon", "Xdpfd", "Xdpb", "Xdp", "Cw_up", "Cw_ibd"):
        assert not any(line.startswith(gone) for line in lines)
    assert lines[-1] == ".ends clvf_inner"


def test_a_core_without_an_outer_block_fails():
    with pytest.raises(ValueError):
        gen_core_inner.inner_netlist(CORE.replace("Xmon    VDD VSS REF VCTRL LO HI ctrl_mon\n", ""))


def test_an_outer_net_left_on_an_inner_block_fails():
    with pytest.raises(ValueError):
        gen_core_inner.inner_netlist(CORE.replace("Xconv   VDD VSS REF VX VTB SUM fv_conv",
                                                  "Xconv   VDD VSS REF VX VTB UP fv_conv"))


def test_a_netlist_without_the_core_fails():
    with pytest.raises(ValueError):
        gen_core_inner.inner_netlist("* nothing\n")
