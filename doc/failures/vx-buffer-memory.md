# V_X settles with some 20 ns at ss

**Symptom.** The zero-error probe with the inner loop open
(`make probe CORNER=ss_0p665v_125c MODE=open VT_MV=379.952`, the shift deck at
zero shift, V_T forced at the model bench's balance of the sign-off run of
commit fa22de4; schematic, clvf_core with the fast OTA and converter biases,
commit fa22de4's circuits, 299 CPU s) puts every converter bias and level node
inside 0.1 mV in the first cycle after the integrators' release, but V_X falls
from 2.1 mV above its final mean with a time constant of about 20 ns and comes
within 0.1 mV only 56.6 ns after the release; SUM, held by OTA1 on V_X, follows
it (2.3 mV, not inside 20 uV by the run's end), and so do OTA1's class-AB gate
(28.6 ns) and, through v1 and V_CTRL, OTA2's (44.6 ns).

**Cause.** V_X is VCM through `vbuf` into 820 pF (400 pF in `vref` behind
0.5 Ohm, 400 pF as the converter's local reservoir, 20 pF on V_X), and the
buffer's output stage is class A on a 0.3 mA standing sink: the packets' mean
draw is only about 0.07 mA (a scratch run of the converter bench's lock deck,
`inner_convlock`, at ss: the output device carries 0.32 to 0.41 mA), so its gm
is that of 0.37 mA in deep subthreshold, and the loop's bandwidth into 820 pF
is 7.9 MHz at ss (scratch ac runs of `vbuf` alone, ideal loads), a 20 ns time
constant. The deck starts from an operating point without packets, where V_X
stands 2 mV above its loaded level. The cell's comment gave a 3.3 mA mean
load, which the vbuf bench still applies; the packets draw about 0.1 mA.

**Status: held back.** The fix below (commit e89aa7c) is not in the circuits: in the sign-off
run of commit 6ec5612 it stopped the model bench at ff, where the lock range's OTA1 offset-trim
deck of mismatch seed 8 found no operating point (`vx-buffer-lockrange-ff.md`). spice/vbuf.sp
and spice/vref.sp are back at their earlier sizes; the figures after the fix stand as the
record of that trial.

**Fix (trial, held back).** vref's instance of the buffer runs 1.1 mA standing (sink 450 fins)
with its output device grown in proportion (1800 fins), so its V_SG, the
buffer's systematic offset and V_X's level stay put
(`vx-buffer-level-shift.md`), and vref's zero resistor is 1.5 Ohm for the phase
margin at ff (`vx-buffer-ff-margin.md`); the V_T copy keeps the old sizes as the
cell's defaults. Loop bandwidth 28.2 / 141 / 282 MHz at ss / tt / ff, phase
margin 92 / 81 / 57 degrees (same ac runs). Decoupling unchanged.

**Figures after the fix** (commit e89aa7c's circuits, schematic; probes on clvf_core by `make probe`,
open mode, V_T forced at fa22de4's balance; block runs `inner.measure_vbuf` and
`inner.measure_converter` of the model bench, the converter's spur at the
sign-off run of fa22de4's largest band gain, the ring being unchanged; before
= that sign-off run of fa22de4):

| figure | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| V_X settling after the release, open probe (ns) | not run / 0.0 | 56.6 / 8.6 | not run / 0.0 |
| the slowest probed node, open probe (ns) | not run / 0.0 | V_X 56.6 / SUM 28.6 | not run / 0.0 |
| V_X's final mean, open probe (mV) | not run / 354.989 | 343.901 / 344.267 | not run / 370.618 |
| V_X settling, closed probe (ns) | not run / 0.0 | 45.0 / 9.0 | not run / 0.0 |
| balance V_T at the nominal codes (mV): sign-off's model bench / closed probe's pair | 356.924 / 356.877 | 379.952 / 379.584 | 336.337 / 337.360 |
| V_X sag under the packets, `vx_sag_mv` (mV) | 0.743 / 0.496 | 2.326 / 0.992 | 0.503 / 0.498 |
| V_X in the packet run, `conv_vx_mv` (mV) | 355.306 / 355.075 | 347.973 / 346.356 | 370.203 / 370.095 |
| V_X in lock, `_conv_vx_v` of the lock run (mV) | 355.092 / 355.009 | 347.129 / 346.029 | 370.129 / 370.075 |
| lock V_T of the converter run (mV) | 364.670 / 364.637 | 398.032 / 399.002 | 321.700 / 321.954 |
| untrimmed ratio error, `clvf_error_pct` (%) | -0.252 / -0.253 | -1.520 / -1.568 | 1.210 / 1.201 |
| Q_T (pC) | 0.3418 / 0.3414 | 0.4107 / 0.4073 | 0.2932 / 0.2930 |
| converter spur, `spur_fv_dbc` (dBc, limit -35) | -45.8 / -47.2 | -58.0 / -57.7 | -46.0 / -56.0 |
| vbuf noise at 10 MHz (nV/rtHz, limit 5) | 3.14 / 3.14 | 4.40 / 4.48 | 2.41 / 2.40 |
| vref power in the lock run (mW) | 0.563 / 1.142 | 0.480 / 1.051 | 0.622 / 1.232 |
| vbuf offset at the bench's 3.3 mA load (mV) | 0.06 / 2.49 | -1.19 / 5.40 | 0.18 / 1.38 |

The ss lock-run mean before was read while V_X still settled (8 cycles from
the operating point); the probe's 100 ns finals move +0.37 mV. The offset at
3.3 mA is not where the buffer works (the packets draw about 0.1 mA); it moves
because the bench's load sits 4.4 mA in 1800 fins. At tt the core's power rises
by the vref run's 0.58 mW, from the loop bench's 6.55 mW (cycles run of the
sign-off run of fa22de4) to about 7.1 mW; the cycles run was not repeated.
CPU: probes 325 / 334 / 626 s (ss / tt / ff, ff with two stalled attempts),
block runs 202 / 129 / 195 s.

The closed probe (`make probe CORNER=...`: the settling deck at zero phase
error, V_T and the lock levels from its own balance pair, 25 cycles; ss before
594 CPU s, after 628 / 584 / 747 CPU s at ss / tt / ff) gives V_X 45.0 ns
before and 9.0 ns after at ss, and puts it inside in the first cycle at tt and
ff. The ff balance pair ended its two runs on different retries (the second
after two stalls), as the sign-off's did not; a pair split so has moved the ff
balance by 0.7 mV before (`spur-converter-ff-2.md`), so its +1.0 mV is not read
as V_X's (V_X moved -0.05 mV there).

**Left.** At ss the open probe still fails two nodes by the 20 ns rule, neither
through V_X: SUM (28.6 ns to 20 uV) and OTA2's class-AB gate (20.6 ns); in the
closed probe the loop's own release transient moves SUM, both class-AB gates and
V_TB for longer than 20 ns at ss, before and after, and SUM and V_TB at tt and
V_TB at ff (`sum-release-ss.md`).
