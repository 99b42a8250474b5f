# V_CTRL monitor thresholds 10 mV late on a rising ramp

**Symptom.** The first `ctrl_mon` switched LO at 200 mV and HI at 519 mV on a rising V_CTRL
ramp (targets 190 mV and 510 mV); a static check at fixed V_CTRL placed the thresholds
within 5 mV. An even earlier version was 30 to 40 mV off.

**Cause.** First, kickback: the ladder taps are 30 kOhm nodes, and each StrongARM
evaluation pulled its threshold input by tens of mV. Then, hysteresis: each StrongARM output
drove the SR latch directly, whose input capacitance depends on the latch's present state,
so the comparator favoured the decision it already held.

**Fix.** 300 fF on each ladder tap, and an inverter between each StrongARM output and the
latch (the latch types swapped to keep the polarity). The thresholds are now 192 mV and
511 mV at tt, within one ramp step (2.7 mV a clock cycle).
