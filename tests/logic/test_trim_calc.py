# ------------------------------------------------------------------------------
# test_trim_calc.py  Level, C_F and vtrim codes against the model's functions
# ------------------------------------------------------------------------------
import cocotb
from cocotb.triggers import RisingEdge

from common import reset, start_clock, val
from mirror import cal, trims_exact


async def pulse(dut, name):
    getattr(dut, name).value = 1
    await RisingEdge(dut.clk_i)
    getattr(dut, name).value = 0


async def wait_done(dut, limit=200):
    for _ in range(limit):
        await RisingEdge(dut.clk_i)
        if val(dut.done_o):
            return
    raise AssertionError("trim_calc gave no done")


async def trims(dut, c1, c2):
    await pulse(dut, "init_i")
    dut.c1_i.value = c1
    await pulse(dut, "start_level_i")
    await wait_done(dut)
    level = val(dut.level_o)
    dut.c2_i.value = c2
    await pulse(dut, "start_trim_i")
    await wait_done(dut)
    return level, val(dut.cf_o), val(dut.vtrim_o)


async def setup(dut):
    await start_clock(dut.clk_i)
    for name in ("init_i", "start_level_i", "start_trim_i", "c1_i", "c2_i"):
        getattr(dut, name).value = 0
    await reset(dut, dut.clk_i)


def model_codes(c1, c2):
    level = cal.level_code(c1)
    cf = cal.cf_code(c2, gain=cal.trim_gain(c1, c2, level))
    return level, cf


@cocotb.test()
async def trims_known_answers(dut):
    """The worked cases of tests/unit/test_calibration.py, both signs."""
    await setup(dut)
    # 1.2 % low at level 8: C_F 19; the lock sits at tap 8
    assert await trims(dut, 494, 494) == (8, 19, 8)
    # 12 % low: level 6, then 493 at level 6: C_F 20; lock 0.3493 V nearest tap 7
    assert await trims(dut, 440, 493) == (6, 20, 7)
    # the mirror image, 12 % high: level 10, C_F 12
    level, cf, _ = await trims(dut, 560, 507)
    assert (level, cf) == (10, 12)
    # the level moving half its nominal step: trim gain 0.49, C_F clipped at 31
    level, cf, vtrim = await trims(dut, 440, 466)
    assert (level, cf) == (6, 31) and vtrim == 15
    # 1 % high and low at level 8 (cf_code's own cases): 13 and 19, never swapped
    assert (await trims(dut, 505, 505))[1] == 13
    assert (await trims(dut, 495, 495))[1] == 19


@cocotb.test()
async def trims_match_model_sweep(dut):
    """A sweep of count pairs: level and C_F equal the model's level_code,
    trim_gain and cf_code; vtrim equals the counts' nearest tap."""
    await setup(dut)
    bad, ties = [], 0
    for c1 in range(380, 625, 9):
        level = cal.level_code(c1)
        # the second count near where the level put the ratio, and off it
        centre = c1 - (level - 8) * 26.5
        for dc2 in (-40, -17, -6, -3, -1, 0, 1, 2, 5, 11, 23, 47):
            c2 = int(round(centre)) + dc2
            got = await trims(dut, c1, c2)
            want_level, want_cf = model_codes(c1, c2)
            exact = trims_exact(c1, c2)
            if exact[3]:
                ties += 1                       # the model's float may round either way
                want_cf = exact[1]
            if got != (want_level, want_cf, exact[2]) or exact[:2] != (want_level, want_cf):
                bad.append((c1, c2, got, (want_level, want_cf, exact[2])))
    dut._log.info(f"C_F rounding ties met: {ties}")
    assert not bad, f"{len(bad)} mismatches, first {bad[:5]}"


@cocotb.test()
async def trims_against_calibrate(dut):
    """calibrate() on the unit test's figures over balances 0.2 .. 0.5 V: the
    logic's codes from the model's own counts equal its level and C_F, and its
    tap lies within one of the model's (the model's tap reads the true lock
    V_T, the logic's the counts, which lose up to 0.75 of a tap)."""
    await setup(dut)
    taps = [cal.vtrim_tap_v(k, 0.35, 0.7) for k in range(16)]
    base = {
        "vdd_v": 0.7, "vx_v": 0.35, "ring_tuning": __import__("mirror").tuning(),
        "li_igain_gains": [1.07 ** (k - 8) for k in range(16)],
        "ota1_offset_mv_by_code": __import__("mirror").offsets(-20.0),
        "vt_gain_per_v": 0.4,
        "level_dratio_by_code": {0: 8 * 0.053, 8: 0.0, 15: -7 * 0.053},
        "cf_dratio_by_code": {0: -16 * 0.0039, 16: 0.0, 31: 15 * 0.0039},
        "vref_taps_v": taps,
    }
    far, same, cases = [], 0, 0
    for i in range(61):
        balance = 0.2 + 0.005 * i
        result = cal.calibrate(dict(base, vt_balance_v=balance), 19)
        got = await trims(dut, result["level_count"], result["ratio_count"])
        cases += 1
        assert got[:2] == (result["level"], result["cf"]), (balance, got, result)
        same += got[2] == result["vtrim"]
        if abs(got[2] - result["vtrim"]) > 1:
            far.append((balance, got, result["vtrim"]))
    dut._log.info(f"vtrim equal to the model's in {same} of {cases}")
    assert not far, far
