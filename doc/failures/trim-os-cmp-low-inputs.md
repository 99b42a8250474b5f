# Offset comparator blind at low input levels

**Symptom.** The first os_cmp, a StrongARM latch with an NMOS input pair
(super-low threshold, 2 fins, 40 nm), gave OUT = 0 on every cycle with both
inputs at 0.1 V, for +-10 mV down to +-0.5 mV, at tt (0.70 V, 25 C); from
0.2 V to 0.6 V it decided every difference right (`trim_os_cmp` run,
transistors).

**Cause.** At 0.1 V the NMOS pair is below threshold: the latch's source nodes
hardly fall within the clock's high half, so the latch never regenerates.

**Fix.** A PMOS pair (tail on while CLK is high) feeds current back into the
latch's source nodes, the INN device into d2, and a small equal clocked
pull-down on each node starts their fall when the NMOS pair is off. Both pairs
steer the same way, so the latch decides over the whole input range: 0.5 mV
(the smallest tried) at all three corners with inputs from 0.1 V to VDD - 0.1 V,
decision delay at 10 mV 72 to 123 ps, 4 to 10 uW (`trim_os_cmp` runs).
