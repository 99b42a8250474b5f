# ------------------------------------------------------------------------------
# test_igain_pick.py  igain codes against calibration.igain_code, every count
# ------------------------------------------------------------------------------
import cocotb
from cocotb.triggers import RisingEdge

from common import reset, start_clock, val
from mirror import igain_for_counts


async def pick(dut, d):
    dut.d_i.value = d
    dut.start_i.value = 1
    await RisingEdge(dut.clk_i)
    dut.start_i.value = 0
    for _ in range(40):
        await RisingEdge(dut.clk_i)
        if val(dut.done_o):
            return val(dut.igain_o), bool(val(dut.within_o))
    raise AssertionError(f"no done for D = {d}")


@cocotb.test()
async def igain_matches_model_for_every_count(dut):
    """Every D from 1 to 400 (7 times the nominal 57.9) gives the model's code and
    within flag, at N = 13 and 19 and at 0.665, 0.7 and 0.735 V."""
    await start_clock(dut.clk_i)
    dut.start_i.value = 0
    dut.d_i.value = 0
    await reset(dut, dut.clk_i)
    mismatches = []
    for d in range(1, 401):
        code, within = await pick(dut, d)
        for n in (13, 19):
            for vdd in (0.665, 0.7, 0.735):
                want, error, want_within = igain_for_counts(d, n, vdd)
                if (code, within) != (want, want_within):
                    mismatches.append((d, n, vdd, code, within, want, want_within, error))
    assert not mismatches, f"{len(mismatches)} mismatches, first {mismatches[:5]}"


@cocotb.test()
async def igain_known_answers(dut):
    """Known points: nominal count gives code 8; twice the gain (a factor of 2)
    code 0; 20 % less code 11; the direction is checked both ways."""
    await start_clock(dut.clk_i)
    dut.start_i.value = 0
    await reset(dut, dut.clk_i)
    assert (await pick(dut, 58))[0] == 8            # 57.9 nominal
    assert (await pick(dut, 116))[0] == 0           # twice: 1.07^-10.2, held at 0
    assert (await pick(dut, 46))[0] == 11           # 0.8 x nominal wants 1.25 = 1.07^3.3
    lo, hi = (await pick(dut, 41))[0], (await pick(dut, 75))[0]   # -30 %, +30 %
    assert lo > 8 > hi, f"-30 % gave {lo}, +30 % gave {hi}"
    # far outside the trim range: the best code is not within 15 %
    code, within = await pick(dut, 200)
    assert code == 0 and not within
    code, within = await pick(dut, 20)
    assert code == 15 and not within
