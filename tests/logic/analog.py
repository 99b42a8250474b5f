# ------------------------------------------------------------------------------
# analog.py  Behavioural stand-in of the analog side for the logic's tests
# ------------------------------------------------------------------------------
"""The reference clock, a ring by a frequency table, a divider counting it, the
offset comparator and a first-order picture of the two loops, enough for the
sequencer to run from enable to LOCK. Not the loop model: the converter's
ratio is 1 + g (V_T - balance) + the trims' nominal steps, reached at once
when the inner loop closes; with the pump on V_T moves toward the lock value
with a time constant (shorter in the acquisition gear), and with PRE it sits
on the tap."""
import math

import cocotb
from cocotb.triggers import Timer

from common import REF_PERIOD_PS
from mirror import cal, offsets, tuning


class Analog:
    def __init__(self, dut, table=None, vdd=0.7, vx=0.35, balance=0.38, vt_gain=0.4,
                 offset_mv=-20.0, div_phase_ps=1000):
        self.dut, self.vdd, self.vx = dut, vdd, vx
        self.table = table if table is not None else tuning()
        self.balance, self.vt_gain = balance, vt_gain
        self.offsets = offsets(offset_mv)
        self.ref_running = True
        self.vt = vx
        self.ref_edges = 0
        self.div_edges = 0
        self.div_phase_ps = div_phase_ps
        self.t_ps = 0.0

    # -- pins ---------------------------------------------------------------
    def pin(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            raise AssertionError(f"{name} is unknown: {value}")
        return int(value)

    def tap_v(self, code):
        return cal.vtrim_tap_v(code, self.vx, self.vdd)

    def ratio(self):
        level_change = -(self.pin("level_o") - 8) * cal.LEVEL_STEP_RATIO
        cf_change = (self.pin("cf_o") - 16) * cal.CF_STEP_RATIO
        return 1 + self.vt_gain * (self.vt - self.balance) + level_change + cf_change

    def lock_vt(self):
        level_change = -(self.pin("level_o") - 8) * cal.LEVEL_STEP_RATIO
        cf_change = (self.pin("cf_o") - 16) * cal.CF_STEP_RATIO
        return self.balance - (level_change + cf_change) / self.vt_gain

    def div_period_ps(self, dt_ps):
        """The next divider period, after moving V_T over dt_ps."""
        if self.pin("pre_o"):
            self.vt = self.tap_v(self.pin("vtrim_o"))
        elif self.pin("pll_en_o"):
            tau_ps = 0.3e6 if self.pin("gear_o") else 0.6e6
            self.vt += (self.lock_vt() - self.vt) * (1 - math.exp(-dt_ps / tau_ps))
        if self.pin("fll_en_o"):
            return REF_PERIOD_PS / self.ratio()
        force = self.pin("force_o")
        v = {1: cal.FORCE_LOW_FRACTION * self.vdd,
             2: cal.FORCE_HIGH_FRACTION * self.vdd}.get(force, self.vdd / 2)
        f_ring = cal.ring_frequency_hz(self.table, self.pin("band_o"), v)
        return self.pin("ndiv_o") * 1e12 / f_ring

    # -- processes ----------------------------------------------------------
    async def ref_clock(self):
        self.dut.ref_clk_i.value = 0
        await Timer(REF_PERIOD_PS // 2, unit="ps")     # low first: reset settles
        while True:
            if self.ref_running:
                self.dut.ref_clk_i.value = 1
                self.ref_edges += 1
                # the offset comparator decides on the reference's rising edge
                if self.pin("osen_o"):
                    self.dut.os_cmp_i.value = int(cal.osc_decision(
                        self.offsets[self.pin("ostrim_o")]))
                await Timer(REF_PERIOD_PS // 2, unit="ps")
                self.dut.ref_clk_i.value = 0
                await Timer(REF_PERIOD_PS // 2, unit="ps")
            else:
                await Timer(REF_PERIOD_PS // 2, unit="ps")

    async def divider(self):
        """Rising edges at absolute times kept as floats, so whole-ps rounding
        never adds up to a frequency error."""
        self.dut.div_clk_i.value = 0
        await Timer(self.div_phase_ps, unit="ps")
        now = float(self.div_phase_ps)
        period = REF_PERIOD_PS
        while True:
            self.dut.div_clk_i.value = 1
            self.div_edges += 1
            period = self.div_period_ps(period)
            high_until = now + period / 2
            now += period
            await Timer(max(1, round(high_until) - round(now - period)), unit="ps")
            self.dut.div_clk_i.value = 0
            await Timer(max(1, round(now) - round(high_until)), unit="ps")

    def start(self):
        self.dut.os_cmp_i.value = 0
        self.dut.ctrl_lo_i.value = 0
        self.dut.ctrl_hi_i.value = 0
        cocotb.start_soon(self.ref_clock())
        cocotb.start_soon(self.divider())
