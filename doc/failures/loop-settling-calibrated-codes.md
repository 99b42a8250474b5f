# Settling run at the calibration's codes: tt meets 20 ps, ss misses

Second recorded attempt at `lock_typical` and `lock_corners` (the first is
`loop-common-gate-settling.md`).

**What was changed.** The settling run (transistor `clvf_core`, behavioural ring
and divider fitted at the corner, N = 19, 0.6 ns start, 90 cycles) now starts
from the codes the calibration (`model/calibration.py`) picks from the corner's
block runs, with V_T preset to the core's balance at those codes, and from a
consistent state (`loop-settle-start-state.md`). The calibration's gain code is
the designer's lever on the inner loop's damping: it sets the loop gain to the
plan's from the band's counted gain, where the first attempt ran the nominal
code 8 whatever the ring's gain.

| corner | codes (band, igain, cf, ostrim, vtrim) | balance V_T | lock error, last 20 of 90 | first swing |
|---|---|---|---|---|
| tt 0.70 V 25 C | 8, 2, 19, 32, 7 | 346.0 mV | 15.8 ps | 585 ps to -72 ps at cycle 17, +33 ps at 48 |
| ss 0.665 V 125 C | 2, 4, 18, 36, 8 | 367.4 mV | 22.5 ps | 582 ps to -269 ps at cycle 28 |

Both are transistor runs (scratch runs of the bench's own functions at the
bench's settings), neither slipped a cycle, and V_T ends within 0.06 mV (tt) and
0.33 mV (ss) of its preset. At tt the last 20 cycles run from +11.9 ps down
through zero (cycle 78) to -15.8 ps at cycle 89, still moving 1.4 ps a cycle:
the figure is the last cycle's, on a slow swing, not a settled floor, and a
longer run would give more. ff was not run: the core's operating point
does not solve there (`ff-operating-point.md`).

The loop model, fitted to the same corner's block runs (the validation run's
model inputs, the balance at the codes, loop_int's tau_2 at the picked code,
the stand-in's two gains), against these runs: `model_error_pct` 41.9 % at tt
(edge error 15.0 % of the start error, V_T 41.9 % of its 1.8 mV excursion) and
38.2 % at ss (edge 21.9 %, V_T 38.2 %). The model undershoots more at tt
(-160 ps) and less at ss (-210 ps), and settles faster at both; its V_T,
which follows the pump's integral of the error, follows that difference.

**Also tried: the zero.** R_z 5.8 to 7.5 kOhm with C_3 0.2 to 0.155 pF
(tau_z 77 ns at tt and 115 ns at ss by the loop_int bench, ripple pole about
kept). In the model, fitted with those figures, the undershoot fell from 159 to
122 ps at tt and stayed at 209 ps at ss, the last 20 cycles within 5 and 11 ps.
On transistors at the same codes: tt 14.3 ps (undershoot -37 ps), ss 43.3 ps
(undershoot -225 ps, then a slower tail: -43 ps at cycle 70);
`model_error_pct` 41.4 % at tt (edge 15.1 %) and 36.1 % at ss (edge 22.9 %).
The slower tail at ss outweighs the smaller swing, so the zero stays at
5.8 kOhm and `spice/loop_int.sp` is unchanged.

**Cause of the miss at ss.** The tail decays by about 4 % a cycle (some
100 ns) at ss, slower than the model's, and at tt the error swings back to
+33 ps at cycle 48 where the model's stays below +7 ps. The OTAs, started at
their reset state as the logic releases them, move SUM on their own after the
release: 0.50 mV within 14 ns at tt, relaxing over some 300 ns; 0.64 mV at ss,
then through zero to -0.40 mV at 300 ns (the SUM step bench's deck run to
300 ns without a step). That is 120 to 185 fC on SUM, 125 to 195 ps of
divider phase over the first 50 to 75 cycles, and the model has no such
disturbance. OTA1's class-AB gate, biased through 200 kOhm on 1 pF, is the
likely slow node.

**Next.** That release transient measured at each corner (a block run of
loop_int alone, released from reset with no charge, 300 ns) and carried by the
model as a charge disturbance on SUM; then the damping judged again in the
model at ss. In OTA1, a faster class-AB bias (R_ab C_ab of 20 ns instead of
200 ns) is the circuit candidate, and the settling run could start after the
release transient, as the logic may hold the inner loop open until it has
passed.

**In the sign-off run of this version** (the converter with the level trim,
`.ci/run` on a clean clone of commit 5533d00, schematic): 19.1 ps at tt,
69.2 ps at ss (the error swings to -663 ps and decays with the outer loop) and
48.7 ps at ff, where the core's operating point now solves; no cycle slipped;
`model_error_pct` 44.6 / 86.6 / 23.7 %; ten transistor cycles with no fault at
every corner.
