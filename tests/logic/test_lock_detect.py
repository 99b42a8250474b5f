# ------------------------------------------------------------------------------
# test_lock_detect.py  Lock detector: acquire, hold, drop on a 2-count move
# ------------------------------------------------------------------------------
import cocotb
from cocotb.triggers import RisingEdge

from common import reset, start_clock, val


class Divider:
    """div_count_i as a locked divider gives it: one edge a reference cycle,
    plus whatever phase the test adds (whole counts)."""

    def __init__(self, dut):
        self.dut, self.count, self.extra, self.wiggle = dut, 100, 0, False
        self.cycle = 0

    async def run(self):
        while True:
            self.count = (self.count + 1) % 4096
            jitter = (self.cycle // 7) % 2 if self.wiggle else 0   # +-1 sampling phase
            self.dut.div_count_i.value = (self.count + self.extra + jitter) % 4096
            self.cycle += 1
            await RisingEdge(self.dut.clk_i)


async def setup(dut):
    await start_clock(dut.clk_i)
    dut.en_i.value = 0
    dut.ctrl_lo_i.value = 0
    dut.ctrl_hi_i.value = 0
    dut.div_count_i.value = 0
    await reset(dut, dut.clk_i)
    div = Divider(dut)
    cocotb.start_soon(div.run())
    return div


async def cycles_to_lock(dut, limit):
    for n in range(limit):
        await RisingEdge(dut.clk_i)
        if val(dut.lock_o):
            return n + 1
    return None


async def run(dut, n):
    for _ in range(n):
        await RisingEdge(dut.clk_i)


@cocotb.test()
async def lock_acquires_after_four_windows_and_holds(dut):
    """LOCK comes 4 windows after the first sample (256 to 320 cycles after
    enable), not before, and holds through a +-1 sampling wiggle."""
    div = await setup(dut)
    dut.en_i.value = 1
    n = await cycles_to_lock(dut, 400)
    assert n is not None and 256 <= n <= 330, n
    div.wiggle = True
    for _ in range(20 * 64):
        await RisingEdge(dut.clk_i)
        assert val(dut.lock_o), "LOCK fell on a one-count wiggle"


@cocotb.test()
async def lock_drops_on_two_counts_never_cleared(dut):
    """A 2-count move drops LOCK; so do two 1-count moves a window apart (the
    running count is never cleared, so they add up against the anchor); a
    frequency slip of one count a window drops it too. ctrl_lo and ctrl_hi
    drop it within a few cycles."""
    div = await setup(dut)
    dut.en_i.value = 1
    assert await cycles_to_lock(dut, 400) is not None
    div.extra += 2
    await run(dut, 66)
    assert not val(dut.lock_o), "a 2-count move left LOCK set"
    assert await cycles_to_lock(dut, 400) is not None
    div.extra += 1
    await run(dut, 70)
    assert val(dut.lock_o), "a 1-count move dropped LOCK"
    div.extra += 1
    await run(dut, 70)
    assert not val(dut.lock_o), "two 1-count moves (2 from the anchor) left LOCK set"
    assert await cycles_to_lock(dut, 400) is not None
    for _ in range(3):                  # one count a window: a slipping divider
        div.extra += 1
        await run(dut, 64)
    assert not val(dut.lock_o), "a slip of one count a window left LOCK set"
    for pin in ("ctrl_lo_i", "ctrl_hi_i"):
        assert await cycles_to_lock(dut, 400) is not None
        getattr(dut, pin).value = 1
        await run(dut, 3)
        assert not val(dut.lock_o), f"{pin} left LOCK set"
        getattr(dut, pin).value = 0


@cocotb.test()
async def lock_cleared_by_disable(dut):
    """en_i low clears LOCK at once, and it is not regained while low."""
    await setup(dut)
    dut.en_i.value = 1
    assert await cycles_to_lock(dut, 400) is not None
    dut.en_i.value = 0
    await run(dut, 2)
    assert not val(dut.lock_o)
    assert await cycles_to_lock(dut, 600) is None
