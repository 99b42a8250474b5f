# ------------------------------------------------------------------------------
# test_top.py  The sequencer from enable to LOCK around the behavioural stand-in
# ------------------------------------------------------------------------------
import cocotb
from cocotb.triggers import ClockCycles, RisingEdge, Timer

from analog import Analog
from apb import BAND, CAL, COUNT, CTRL, STATUS, Apb, ctrl
from common import val
from mirror import cal, igain_for_counts, trims_exact, tuning

ST_BAND, ST_GAIN, ST_OUTER_NORM, ST_ERROR = 3, 4, 13, 15


async def setup(dut, **figures):
    analog = Analog(dut, **figures)
    apb = Apb(dut, dut.ref_clk_i)
    dut.rst_ni.value = 0
    analog.start()
    await ClockCycles(dut.ref_clk_i, 4)
    dut.rst_ni.value = 1
    await ClockCycles(dut.ref_clk_i, 2)
    return analog, apb


async def wait_for(dut, condition, limit_us, what):
    for cycle in range(int(limit_us * 250)):
        await RisingEdge(dut.ref_clk_i)
        if condition():
            return (cycle + 1) / 250
    raise AssertionError(f"no {what} within {limit_us} us")


async def check_codes(dut, apb, analog, n_div):
    """Every code against the model for the counts the logic saw."""
    band_reg, cal_reg, count_reg = await apb.read(BAND), await apb.read(CAL), await apb.read(COUNT)
    band, d = band_reg & 31, (band_reg >> 16) & 0xFFF
    ostrim, igain = cal_reg & 63, (cal_reg >> 8) & 15
    level, cf, vtrim = (cal_reg >> 12) & 15, (cal_reg >> 16) & 31, (cal_reg >> 24) & 15
    c1, c2 = count_reg & 0xFFF, (count_reg >> 16) & 0xFFF
    assert ostrim == cal.ostrim_code(analog.offsets)[0]
    assert band == cal.band_code(analog.table, n_div, analog.vdd), band
    assert igain == igain_for_counts(d, n_div, analog.vdd)[0], (d, igain)
    assert (level, cf, vtrim) == trims_exact(c1, c2)[:3], (c1, c2, level, cf, vtrim)
    # the counts are the stand-in's ratio at the count tap, to the sampling phase
    ratio = 1 + analog.vt_gain * (analog.tap_v(8) - analog.balance)
    assert abs(c1 - cal.COUNT_CYCLES * ratio) <= 1.01, (c1, ratio)
    return dict(band=band, d=d, igain=igain, level=level, cf=cf, vtrim=vtrim, c1=c1, c2=c2)


async def cold_start(dut, apb, analog, n_div, limit_us=20):
    assert not await apb.write(CTRL, ctrl(1, n_div))
    t = await wait_for(dut, lambda: val(dut.lock_o), limit_us, "LOCK")
    dut._log.info(f"cold start N = {n_div}: LOCK after {t:.2f} us")
    print(f"cold_start_us_n{n_div} = {t:.2f}")
    return t


@cocotb.test()
async def top_cold_start_to_lock(dut):
    """Enable at N = 19: LOCK within the 20 us of the cold-start row, every code
    as the model picks it for the logic's counts, loops and gear as planned."""
    analog, apb = await setup(dut)
    t = await cold_start(dut, apb, analog, 19)
    assert t <= 20
    codes = await check_codes(dut, apb, analog, 19)
    assert codes["band"] == 12 and codes["cf"] == 19
    assert (val(dut.fll_en_o), val(dut.pll_en_o), val(dut.gear_o), val(dut.pre_o)) == (1, 1, 0, 0)
    status = await apb.read(STATUS)
    assert status & 3 == 3 and (status >> 4) & 7 == 0, hex(status)


@cocotb.test()
async def top_ring_gain_off_30pct(dut):
    """Ring gain 30 % low and 30 % high (DR-5): igain moves up and down from
    the nominal ring's, each the model's code for the logic's counts."""
    codes = {}
    analog, apb = await setup(dut)
    for fraction in (0.63, 0.9, 1.17):
        analog.table = tuning(kvco_fraction=fraction)
        await cold_start(dut, apb, analog, 19)
        codes[fraction] = (await check_codes(dut, apb, analog, 19))["igain"]
        assert not await apb.write(CTRL, ctrl(0, 19))
    assert codes[0.63] > codes[0.9] > codes[1.17], codes


@cocotb.test()
async def top_n_change_while_locked(dut):
    """N 19 -> 13 while locked: LOCK and both loops drop at once, the band
    search restarts, and the loop locks again at N = 13 on the model's band."""
    analog, apb = await setup(dut)
    await cold_start(dut, apb, analog, 19)
    assert not await apb.write(CTRL, ctrl(1, 13))
    await ClockCycles(dut.ref_clk_i, 2)
    await ClockCycles(dut.ref_clk_i, 1)
    assert (val(dut.lock_o), val(dut.fll_en_o), val(dut.pll_en_o)) == (0, 0, 0)
    assert ((await apb.read(STATUS)) >> 8) & 31 == ST_BAND
    await wait_for(dut, lambda: val(dut.lock_o), 20, "LOCK at N = 13")
    codes = await check_codes(dut, apb, analog, 13)
    assert codes["band"] == 18
    # an N written during gain calibration restarts the search too
    assert not await apb.write(CTRL, ctrl(1, 19))
    await wait_for(dut, lambda: ((int(dut.u_seq.state_q.value)) == ST_GAIN), 5, "gain state")
    assert not await apb.write(CTRL, ctrl(1, 16))
    await ClockCycles(dut.ref_clk_i, 2)
    assert int(dut.u_seq.state_q.value) == ST_BAND
    await wait_for(dut, lambda: val(dut.lock_o), 20, "LOCK at N = 16")


@cocotb.test()
async def top_reset_mid_calibration(dut):
    """Reset during the gain counts: every output back to its reset value at
    once, no unknown bit; enabled again, it locks with the same codes."""
    analog, apb = await setup(dut)
    assert not await apb.write(CTRL, ctrl(1, 19))
    await wait_for(dut, lambda: int(dut.u_seq.state_q.value) == ST_GAIN, 5, "gain state")
    await ClockCycles(dut.ref_clk_i, 100)
    dut.rst_ni.value = 0
    await Timer(1, unit="ns")
    expect = dict(bias_en_o=0, fll_en_o=0, pll_en_o=0, lock_o=0, osen_o=0, force_o=0,
                  band_o=16, igain_o=8, ostrim_o=32, level_o=8, cf_o=16, vtrim_o=8, ndiv_o=16)
    got = {name: val(getattr(dut, name)) for name in expect}
    assert got == expect, got
    await ClockCycles(dut.ref_clk_i, 3)
    dut.rst_ni.value = 1
    await cold_start(dut, apb, analog, 19)
    await check_codes(dut, apb, analog, 19)


@cocotb.test()
async def top_reference_stops(dut):
    """The reference stops after lock: pll_en and LOCK fall on the fifth
    divider edge without a reference edge, not the fourth; when it returns
    STATUS.REF_LOST is set, the outer loop closes again and LOCK returns."""
    analog, apb = await setup(dut)
    await cold_start(dut, apb, analog, 19)
    await RisingEdge(dut.ref_clk_i)
    analog.ref_running = False        # this rising edge is the last
    edges = analog.div_edges          # the next divider edge, 1 ns on, is the first
    while analog.div_edges - edges < 4:
        await RisingEdge(dut.div_clk_i)
        await Timer(10, unit="ps")
        assert val(dut.pll_en_o) and val(dut.lock_o), \
            f"dropped after {analog.div_edges - edges} divider edges"
    await RisingEdge(dut.div_clk_i)
    await Timer(10, unit="ps")
    assert analog.div_edges - edges == 5
    assert not val(dut.pll_en_o) and not val(dut.lock_o), "still on after 5 divider edges"
    await Timer(5, unit="us")          # the reference stays away 5 us
    assert not val(dut.pll_en_o) and not val(dut.lock_o)
    analog.ref_running = True
    await ClockCycles(dut.ref_clk_i, 20)
    assert (await apb.read(STATUS)) >> 16 & 1 == 1
    await wait_for(dut, lambda: val(dut.lock_o), 10, "LOCK after the reference returned")
    assert not await apb.write(STATUS, 1 << 16)
    assert (await apb.read(STATUS)) >> 16 & 1 == 0


@cocotb.test()
async def top_ctrl_limits_drop_lock(dut):
    """ctrl_hi after lock drops LOCK within 4 cycles, and it returns once the
    flag clears."""
    analog, apb = await setup(dut)
    await cold_start(dut, apb, analog, 19)
    dut.ctrl_hi_i.value = 1
    await ClockCycles(dut.ref_clk_i, 4)
    assert not val(dut.lock_o)
    dut.ctrl_hi_i.value = 0
    await wait_for(dut, lambda: val(dut.lock_o), 3, "LOCK again")


@cocotb.test()
async def top_band_unreachable_fails(dut):
    """A ring whose fastest band is 20 % short of 4.75 GHz: STATUS.ERR 1 in
    the error state, loops open, no hang, no LOCK; a ring 20 % too fast at
    its slowest band for N = 13: ERR 2."""
    analog, apb = await setup(dut)
    for table, n_div, err in ((tuning(f_mid_band0=0.8 * 4.75e9), 19, 1),
                              (tuning(f_mid_band0=1.2 * 3.25e9 / 0.94 ** 31), 13, 2)):
        analog.table = table
        assert not await apb.write(CTRL, ctrl(1, n_div))
        await wait_for(dut, lambda: int(dut.u_seq.state_q.value) == ST_ERROR, 10, "error state")
        status = await apb.read(STATUS)
        assert (status >> 4) & 7 == err and status & 1 == 0, hex(status)
        assert (val(dut.fll_en_o), val(dut.pll_en_o)) == (0, 0)
        assert not await apb.write(CTRL, ctrl(0, n_div))


@cocotb.test()
async def top_gain_outside_trim_fails(dut):
    """A band gain three times the nominal (no igain brings it within 15 %):
    ERR 3; a flat band (no gain): ERR 4."""
    analog, apb = await setup(dut)
    for fraction, err in ((2.7, 3), (0.0, 4)):
        analog.table = tuning(kvco_fraction=fraction)
        assert not await apb.write(CTRL, ctrl(1, 19))
        await wait_for(dut, lambda: int(dut.u_seq.state_q.value) == ST_ERROR, 10, "error state")
        status = await apb.read(STATUS)
        assert (status >> 4) & 7 == err, hex(status)
        d = ((await apb.read(BAND)) >> 16) & 0xFFF
        if err == 3:
            assert not igain_for_counts(d, 19, 0.7)[2]
        assert not await apb.write(CTRL, ctrl(0, 19))
