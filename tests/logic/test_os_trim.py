# ------------------------------------------------------------------------------
# test_os_trim.py  OTA1 offset SAR against calibration.ostrim_code
# ------------------------------------------------------------------------------
import cocotb
from cocotb.triggers import RisingEdge

from common import reset, start_clock, val
from mirror import cal, offsets


@cocotb.test()
async def ostrim_known_answers(dut):
    """-20 mV of offset gives 45, +20 mV gives 18 (the model's codes), and a
    sweep of offsets gives ostrim_code's code every time; the comparator's
    sign reversed drives the SAR to an end instead."""
    await start_clock(dut.clk_i)
    dut.start_i.value = 0
    dut.osc_i.value = 0
    await reset(dut, dut.clk_i)

    async def run(table):
        dut.start_i.value = 1
        await RisingEdge(dut.clk_i)
        dut.start_i.value = 0
        for _ in range(400):
            code = val(dut.ostrim_o)
            dut.osc_i.value = int(cal.osc_decision(table[code]))
            await RisingEdge(dut.clk_i)
            if val(dut.done_o):
                return val(dut.ostrim_o)
        raise AssertionError("SAR did not finish")

    assert await run(offsets(-20.0)) == 45
    assert await run(offsets(20.0)) == 18
    for offset in (-45.0, -31.3, -7.1, 0.2, 3.3, 12.8, 44.0):
        assert await run(offsets(offset)) == cal.ostrim_code(offsets(offset))[0], offset
    assert await run([-x for x in offsets(-20.0)]) in (0, 63)
