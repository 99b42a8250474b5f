# ------------------------------------------------------------------------------
# test_reset.py  No unknown output bit after reset
# ------------------------------------------------------------------------------
import cocotb
from cocotb.triggers import ClockCycles, Timer

from analog import Analog
from apb import Apb

OUTPUTS = ("prdata_o", "pready_o", "pslverr_o", "band_o", "ndiv_o", "igain_o", "cf_o",
           "vtrim_o", "ostrim_o", "level_o", "bias_en_o", "fll_en_o", "pll_en_o", "gear_o",
           "pre_o", "force_o", "osen_o", "lock_o")


def unknown_bits(dut):
    count = 0
    for name in OUTPUTS:
        text = str(getattr(dut, name).value).lower()
        count += sum(ch in "xzuwl-" for ch in text)
    return count


@cocotb.test()
async def reset_leaves_no_unknown_output(dut):
    """Every output bit is 0 or 1 from a few ns into reset, through it and for
    100 cycles after it, with the reference and the divider running and the
    inputs known; prints reset_unknowns."""
    Apb(dut, dut.ref_clk_i)
    analog = Analog(dut)
    dut.rst_ni.value = 0
    analog.start()
    await Timer(1, unit="ns")
    total = unknown_bits(dut)
    await ClockCycles(dut.ref_clk_i, 5)
    total += unknown_bits(dut)
    dut.rst_ni.value = 1
    for _ in range(100):
        await ClockCycles(dut.ref_clk_i, 1)
        total += unknown_bits(dut)
    print(f"reset_unknowns = {total}")
    dut._log.info(f"reset_unknowns = {total}")
    assert total == 0, f"reset_unknowns = {total}"
