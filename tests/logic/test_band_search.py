# ------------------------------------------------------------------------------
# test_band_search.py  Band search against ring tables with known answers
# ------------------------------------------------------------------------------
import cocotb
from cocotb.triggers import RisingEdge

from common import reset, start_clock, val
from mirror import cal, tuning

VDD = 0.7


async def search(dut, table, n_div, vdd=VDD):
    """Drive div_count_i as a divider would count the band's ring at V_CTRL mid
    (with a 2-cycle lag as through the synchroniser); return the outcome."""
    acc = 0.37                  # a sampling phase that is not a whole count
    count = 0
    lag = [0, 0]
    dut.start_i.value = 1
    await RisingEdge(dut.clk_i)
    dut.start_i.value = 0
    trials = []
    for step in range(5000):
        band = val(dut.band_o)
        f_div = cal.ring_frequency_hz(table, band, vdd / 2) / n_div
        acc += f_div / cal.F_REF_HZ
        whole = int(acc)
        acc -= whole
        count = (count + whole) % 4096
        lag.append(count)
        dut.div_count_i.value = lag.pop(0)
        await RisingEdge(dut.clk_i)
        # the first read still shows the previous result (read before the edge's update)
        if step > 0 and (not trials or trials[-1] != band):
            trials.append(band)
        if val(dut.done_o):
            return val(dut.band_o), bool(val(dut.err_slow_o)), bool(val(dut.err_fast_o)), trials
    raise AssertionError("band search did not finish")


async def setup(dut):
    await start_clock(dut.clk_i)
    dut.start_i.value = 0
    dut.div_count_i.value = 0
    await reset(dut, dut.clk_i)


@cocotb.test()
async def band_known_answers(dut):
    """tests/unit/test_calibration.py's table: N = 19 gives band 12, N = 13 band
    18 (mid 4.76 against 4.75 GHz and 3.28 against 3.25); both equal band_code,
    and the trials run most significant bit first."""
    await setup(dut)
    table = tuning()
    for n_div, want in ((19, 12), (13, 18)):
        band, slow, fast, trials = await search(dut, table, n_div)
        expected = cal.band_code(table, n_div, VDD)
        assert expected == want
        assert (band, slow, fast) == (expected, False, False), (n_div, band, trials)
        assert trials[0] == 16, trials
    # N = 16: band 15 sits 1.2 % below 4 GHz, inside the one divider edge in 64
    # that the window's phase leaves undecided, so the logic may keep it where
    # the model's ring count does not (band 14); any other band is wrong.
    band, slow, fast, _ = await search(dut, table, 16)
    assert cal.band_code(table, 16, VDD) == 14
    assert band in (14, 15) and not (slow or fast), band


@cocotb.test()
async def band_follows_ring_both_ways(dut):
    """A ring 6 % faster needs one band slower, 6 % slower one band faster: a
    swapped comparison would move the band the other way."""
    await setup(dut)
    base = (await search(dut, tuning(), 19))[0]
    faster = (await search(dut, tuning(f_mid_band0=10e9 / 0.94), 19))[0]
    slower = (await search(dut, tuning(f_mid_band0=10e9 * 0.94), 19))[0]
    assert (faster, slower) == (base + 1, base - 1), (base, faster, slower)


@cocotb.test()
async def band_unreachable_targets_fail(dut):
    """No band holds the target: a ring whose fastest band is 20 % short, and
    one whose slowest band is 20 % over, end in errors, not in a code."""
    await setup(dut)
    # band 0 at 0.8 x 4.75 GHz
    too_slow = tuning(f_mid_band0=0.8 * 4.75e9)
    band, slow, fast, _ = await search(dut, too_slow, 19)
    assert (band, slow, fast) == (0, True, False)
    # band 31 at 1.2 x 3.25 GHz
    too_fast = tuning(f_mid_band0=1.2 * 3.25e9 / 0.94 ** 31)
    band, slow, fast, _ = await search(dut, too_fast, 13)
    assert (band, slow, fast) == (31, False, True)
    # band 0 only 5 % short is still within its control range: no error
    band, slow, fast, _ = await search(dut, tuning(f_mid_band0=0.95 * 4.75e9), 19)
    assert (band, slow, fast) == (0, False, False)
