# ------------------------------------------------------------------------------
# apb.py  An APB3 requester for the logic's tests
# ------------------------------------------------------------------------------
from cocotb.triggers import FallingEdge, RisingEdge

from common import val

CTRL, STATUS, BAND, CAL, COUNT, ID = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14


class Apb:
    def __init__(self, dut, clk):
        self.dut, self.clk = dut, clk
        dut.psel_i.value = 0
        dut.penable_i.value = 0
        dut.pwrite_i.value = 0
        dut.paddr_i.value = 0
        dut.pwdata_i.value = 0

    async def _transfer(self, addr, write, data):
        d = self.dut
        await FallingEdge(self.clk)
        d.psel_i.value, d.penable_i.value = 1, 0
        d.pwrite_i.value, d.paddr_i.value, d.pwdata_i.value = int(write), addr, data
        await FallingEdge(self.clk)
        d.penable_i.value = 1
        await RisingEdge(self.clk)
        assert val(d.pready_o) == 1
        rdata, err = val(d.prdata_o), bool(val(d.pslverr_o))
        await FallingEdge(self.clk)
        d.psel_i.value, d.penable_i.value, d.pwrite_i.value = 0, 0, 0
        return rdata, err

    async def write(self, addr, data):
        """Returns True when the write was refused (PSLVERR)."""
        return (await self._transfer(addr, True, data))[1]

    async def read(self, addr):
        rdata, err = await self._transfer(addr, False, 0)
        assert not err, f"read of {addr:#x} refused"
        return rdata

    async def read_err(self, addr):
        return (await self._transfer(addr, False, 0))[1]


def ctrl(en, n):
    return (n << 8) | int(en)
