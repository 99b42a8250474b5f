# ------------------------------------------------------------------------------
# common.py  Clock, reset and value helpers shared by the logic tests
# ------------------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge

REF_PERIOD_PS = 4000          # 250 MHz


def val(signal):
    """A signal's value as an int; an x or z bit fails the test."""
    value = signal.value
    if not value.is_resolvable:
        raise AssertionError(f"{signal._name} is not resolvable: {value}")
    return int(value)


async def start_clock(clk, period_ps=REF_PERIOD_PS):
    cocotb.start_soon(Clock(clk, period_ps, unit="ps").start())


async def reset(dut, clk, cycles=4):
    dut.rst_ni.value = 0
    await ClockCycles(clk, cycles)
    dut.rst_ni.value = 1
    await RisingEdge(clk)
