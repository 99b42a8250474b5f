# ------------------------------------------------------------------------------
# test_apb.py  Register block: reset values, N range, refused accesses
# ------------------------------------------------------------------------------
import cocotb
from cocotb.triggers import ClockCycles

from analog import Analog
from apb import BAND, CAL, COUNT, CTRL, ID, STATUS, Apb, ctrl


async def setup(dut):
    analog = Analog(dut)
    apb = Apb(dut, dut.ref_clk_i)
    dut.rst_ni.value = 0
    analog.start()
    await ClockCycles(dut.ref_clk_i, 4)
    dut.rst_ni.value = 1
    await ClockCycles(dut.ref_clk_i, 2)
    return apb


@cocotb.test()
async def apb_reset_values(dut):
    """CTRL resets to EN 0, N 16; STATUS idle; CAL holds the nominal codes
    (ostrim 32, igain 8, level 8, C_F 16, vtrim 8); BAND band 16; ID reads."""
    apb = await setup(dut)
    assert await apb.read(CTRL) == ctrl(0, 16)
    assert await apb.read(STATUS) == 0
    assert await apb.read(BAND) == 16
    assert await apb.read(CAL) == (8 << 24) | (16 << 16) | (8 << 12) | (8 << 8) | 32
    assert await apb.read(COUNT) == 0
    assert await apb.read(ID) == 0x434C5601


@cocotb.test()
async def apb_n_range(dut):
    """N = 0, 12, 20 and 31 are refused with PSLVERR and leave CTRL (EN with
    it) as it was; 13 and 19 are taken."""
    apb = await setup(dut)
    assert not await apb.write(CTRL, ctrl(0, 13))
    assert await apb.read(CTRL) == ctrl(0, 13)
    for n in (0, 12, 20, 31):
        assert await apb.write(CTRL, ctrl(1, n)), f"N = {n} accepted"
        assert await apb.read(CTRL) == ctrl(0, 13), f"N = {n} changed CTRL"
        assert int(dut.ndiv_o.value) == 13
    assert not await apb.write(CTRL, ctrl(0, 19))
    assert await apb.read(CTRL) == ctrl(0, 19)
    assert int(dut.ndiv_o.value) == 19


@cocotb.test()
async def apb_refused_addresses(dut):
    """Unmapped addresses (0x18, 0x40, 0xFC, unaligned 0x02) are refused on
    read and write; writes to the read-only BAND, CAL, COUNT and ID are
    refused and change nothing; STATUS takes a write (REF_LOST is W1C)."""
    apb = await setup(dut)
    for addr in (0x18, 0x40, 0xFC, 0x02):
        assert await apb.write(addr, 0xFFFFFFFF), f"write to {addr:#x} accepted"
        assert await apb.read_err(addr), f"read of {addr:#x} accepted"
    for addr in (BAND, CAL, COUNT, ID):
        before = await apb.read(addr)
        assert await apb.write(addr, 0x5A5A5A5A), f"write to {addr:#x} accepted"
        assert await apb.read(addr) == before
    assert not await apb.write(STATUS, 1 << 16)
    assert await apb.read(CTRL) == ctrl(0, 16)
