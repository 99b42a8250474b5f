# Settling run from the release at tt: 26.4 ps, the balance 0.16 mV under the loop's

Third recorded attempt at `lock_typical` on the converter with the slowed DIV input (the
others: `loop-settling-calibrated-codes.md`, `loop-tt-drift-div-delay.md`).

**Run.** The loop bench's settling run as now built (commit 871d4e3 and the constants of
this note's commit), at tt, schematic: `clvf_core` on transistors around the behavioural
oscillator and divider, the calibration's codes (band 8, igain 2, C_F 17, ostrim 32, level 8,
tap 7), V_T preset at the core's balance at those codes, 345.557 mV; the integrators released
at the start, 60 ns at zero phase error, the divider's phase stepped 0.6 ns late after
reference edge 14, 80 cycles, V_CTRL loaded with the ring's 12.8 fF. 2196 CPU s for the run
(36.6 CPU min, on a machine loaded to 12 processes on 8 cores), 60 s for its operating points.

| figure | value |
|---|---|
| lock_error_ps, last 20 of 80 cycles | 26.4 (limit 20) |
| error at the end of the warm-up / after the step | +29.6 / +629.4 ps |
| mean V_T over the warm-up less the balance | +0.156 mV, 15.6 ps through T dV / (I_cp R) |
| V_T just before the step less C1's preset | +0.29 mV |
| V_T's drift over the run | -0.152 mV |
| model_error_pct (edge / V_T part) | 7.1 % (5.5 / 7.1) |
| model's settling within 10 ps, cycles past it | 41, 24 |

**What the waveforms show.** In the warm-up the error moves from -15 to +30 ps within
12 cycles and holds there, with V_T 0.29 mV above C1: the loop's own balance lies some
0.2 to 0.3 mV above the converter bench's. After the step the run follows the model within
5.5 % of the step down to -15 ps at cycle 63, then walks at about 0.7 ps a cycle to -26.4 ps
at cycle 79 while V_T falls 0.06 mV. Sampled once a cycle, 2 ns after each reference edge:

- SUM rises 0.04 mV over the last 20 cycles (12 ps at 0.31 ps per uV), following OTA1's
  class-AB gate `g6` (Rab 200 kOhm on Cab 1 pF), which the step's swing knocked 1.8 mV down
  and 1 mV up and which returns over some 200 ns;
- the common gates' biases drift through the whole run without settling: `vgn` (DIV side)
  +0.20 mV, its slope falling 1.5 times every 40 ns (about 100 ns), `vgp` (REF side)
  -0.29 mV (150 to 200 ns); 0.015 mV of a level is 0.3 fC on C_D's 20 pF;
- V_X, V_TB, V_L and V_H settle within 0.03 mV in a few cycles.

So the slowest memories of the charge path on these circuits are 100 to 200 ns, and
three times them (300 to 600 ns of warm-up) does not fit the CPU budget: the warm-up is
sized for the 20 ns those nodes are to settle within (DR-26).

**The balance.** The balance deck agrees with the loop where both are settled: at the same
phase of the cycle V_X matches within 0.004 mV and V_TB less V_T within 0.025 mV. Its
charge at the balance V_T with the pump enabled, as in the loop, is -0.0003 fC (scratch run
of `inner._shift_run` at tt, PLLEN = 1, 340 CPU s): the pump is not the gap. SUM, at the same
phase, stands 0.13 mV lower in the loop's warm-up than in the balance runs, and the
common-gate biases are still moving in both: the two runs read OTA1 and the levels at
different points of their 100 to 200 ns settling (the balance runs from a reset release,
the loop from the presets), which is the gap's likely cause; not separated by a run.

**On the circuits without slow memory** (the fast class-AB biases and stiff common-gate
replicas merged, the balance run again at the same codes: 348.082 mV; the same settling run,
a diagnostic since the codes were not recalibrated): in the warm-up `vgn`, `vgp`, V_L, V_H and
both OTAs' `g6` now settle within 0.01 mV in 8 to 10 cycles, yet the error moves from -15.5
to +32 ps exactly as before and holds, with V_T 0.30 mV above C1. The gap is not the memories. After the
step the run no longer walks: the error crosses zero at cycle 56, levels at +13.1 ps and ends at
+11.5 ps; lock 13.2 ps over the last 20 of 80 cycles, V_T's drift +0.155 mV, the warm-up's mean
V_T 0.159 mV over the balance (15.9 ps through the pump's path), 2003 CPU s with the operating
points (the pump's current and R from the first run's blocks; no model fitted to these circuits).

**Cause of the gap: not found.** Ruled out by runs at tt (schematic, scratch runs of the
bench's own functions): the pump (the balance deck with PLLEN = 1 gives -0.0003 fC at the
balance V_T, 340 CPU s); the slow memories (the merged circuits above); and DIV's timing
against the converter's own REF. Both decks place DIV on the reference's edges at the pins,
and the converter sees the buffered REF 15.5 ps later (a three-cycle run of the balance deck:
-15.53 ps, as the settling run's first error); the balance pair rerun on the merged circuits
with DIV moved 15.53 ps later reads 348.073 mV against 348.082 mV at the pins (775 CPU s), so
the charge slope there is under 1 fC/ns and the alignment is not the 0.3 mV. That change was
reverted. Left to compare: the integrators' state (the balance deck holds the inner loop open,
v1 ramping 0.04 to 0.1 mV a cycle, where the loop holds it), and the shape of V_T at C_T's
transfer in the loop (the pump's kick on C2) against a forced V_T.

**Fix.** Not made in this version: the slow memories are removed (merged), and the balance
deck still reads 0.3 mV under the loop's own balance. The next run is the balance deck with
the inner loop closed around the same behavioural divider and V_T forced (a V_T sweep of two
points, no outer loop), which is the loop less its pump: if its balance meets the loop's, the
open integrator is the cause.

**Since.** The next run was made (`loop-balance-gap.md`): with the inner loop closed and V_T
forced, no pump, its own balance lies 0.02 to 0.035 mV above the balance deck's at tt, and
the warm-up's error is the same without the pump. The 0.15 mV gap is the pump's proportional
answer to the phase the release leaves, which the inner loop keeps because its charge slope
at lock has the wrong sign; the settling run now prints the loop's own balance as well.
