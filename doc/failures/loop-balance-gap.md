# The settling run's balance gap: the pump's answer to the release's phase, not a balance error

**Symptom.** Over its zero-error warm-up the loop bench's settling run holds a mean V_T
0.154 / -0.337 / -0.026 mV from the converter bench's balance at tt / ss / ff
(`settle_vt_gap_mv`, sign-off run of commit 1b39406, schematic), 15 / -33 / -3 ps through
the pump's proportional path, where DR-35 asks 0.05 mV. `loop-warmup-memories.md` ruled out
the pump, the slow memories and DIV's timing. The loop bench's runs at each corner read below (the
same circuits, unchanged since commit c2fe321, codes and balances) print 0.153 / -0.337 /
-0.027 mV.

**Run.** The proposed diagnostic (scratch runs of the bench's own functions, commit
efd5b5d, schematic): the settling deck with the inner loop closed around the same
behavioural oscillator and divider, from the same presets (`loop.start_state`,
`ring_input_load`, `ota_state`), PLLEN = 0 and an ideal source on the VT pin, no step,
100 cycles; at tt band 8, igain 8, C_F 17, ostrim 32, level 8, vtrim 8, where the balance
deck gives 348.0825 mV (1.523 fC/mV). 1259 and 1233 CPU s for the two runs.

| forced V_T | error, cycles 0-14 | error at cycle 30 / 99 | charge into SUM a cycle, cycles 30-50 / 70-99 |
|---|---|---|---|
| 348.082 mV | -15.5 to +28.7 ps (cycle 7) | +22.1 / +32.6 ps | -0.129 / -0.180 fC |
| 348.382 mV | -15.5 to +26.2 ps (cycle 7) | +5.8 / -28.5 ps | +0.389 / +0.481 fC |

The charge is read as the balance deck reads it (C_I1 (SUM - v1) + C_S SUM, 3.6 ns after
each reference edge). A fit of q = s (V_T - V_in) + k e over cycles 30-99 of both runs gives
s 1.42 fC/mV, k -4.2 fC/ns and V_in 348.105 mV; with s held at the deck's, k -3.5 fC/ns and
V_in 348.117 mV. **The closed inner loop's own balance lies 0.02-0.035 mV above the balance
deck's**, inside DR-35's 0.05 mV; the staircase's zero-shift point reads the same
(`conv_balance_check_fc` -0.039 fC, 0.026 mV).

**Cause of the gap.** The warm-up's error is the inner loop's own: the forced run without a
pump repeats the loop's warm-up error within 0.2 ps to cycle 9 and 2.4 ps at cycle 14 (mean
16.9 against 16.5 ps). The loop then holds V_T above C1 by the pump's proportional answer to
that error, I_cp R e / T = 0.01 mV/ps x 16.5 ps = 0.165 mV, while C1 stays within 0.002 mV of
its preset: `settle_vt_gap_mv` measures the release's phase, not the balance. The phase
stays because the converter's charge slope at lock has the wrong sign (the staircase's chord
across zero: -3.38 fC/ns at tt, -3.29 at ss; k/Q_D -0.93 and -0.84 per us, past the
-0.40 per us DR-25 allows): with V_T forced, the phase does not return but runs away, 0.13 to
0.18 ps a cycle at the balance and faster as it grows; the pump removes it.

At ss the same forced runs (359.491 mV, the deck's balance at band 2, igain 11, C_F 20,
ostrim 36, level 8, vtrim 11, and 359.791 mV; 1174 and 1184 CPU s) follow the loop's warm-up
with no pump (-165 against -164 ps at cycle 13), swing to -373 ps at cycle 28, come back to
-334 ps and run away again, -375 and -450 ps at cycle 99: the ss gap is the same mechanism
on a larger release transient (V_X and the levels still settling). So far from zero error
they do not pin the balance: carried back through the staircase's chord (-3.29 fC/ns) they
read +0.11 and +0.09 mV, through the staircase's own charges between -0.5 ns and zero shift
+0.02 to +0.11 mV. Near zero error two readings agree: over the last 20 of its 110 cycles
(error -40 to -60 ps) the ss loop run's own balance stands 0.30 mV above the deck's, and the
staircase's zero-shift point, read 10 cycles later than the balance runs, 0.31 mV (-0.517
fC): at ss the deck reads its cycles 6 to 9, while the core's charge still falls 0.07 fC a
cycle, and at 349.979 and 353.979 mV, 5.5 mV under its answer (the calibration's predicted
lock V_T lies 7.5 mV under the balance); which of the two makes the 0.3 mV is not separated
by a run.

**Fix.** The balance deck is kept: at tt it is within 0.035 mV of the loop's. The settling
run now prints the loop's own balance beside its lock error (`loop.balance_gap_figures`, no
simulation): over its last 20 cycles, V_T's cycle mean less (q - k e) / s, with q the
converter's charge per cycle read the deck's way, k the staircase's signed chord at zero
shift and s C_T's slope from the balance runs; `settle_balance_gap_mv` is that less the
converter bench's balance, `settle_balance_offset_ps` the offset it holds through the pump.
On the loop bench's runs: +0.005 mV (0.5 ps, per-cycle spread 0.06 mV) at tt, +0.300 mV
(29.8 ps, spread 0.03 mV) at ss, -0.111 mV (-11.1 ps, spread 0.15 mV) at ff, where the
staircase's zero-shift point reads -0.030 mV; on the forced tt runs +0.045 and +0.034 mV.
`settle_vt_gap_mv` stays, as the pump's answer to the warm-up's phase.

**Left.** At ss the deck reads the balance 0.30 mV low, before the core settles and 5.5 mV
from its runs; V_X's slow settling is under change, and the gap is to be read again after
it. Reading the deck's cycles 15 to 20 instead would take its two runs from 11 to about 21
cycles, some 90 % more of their CPU. The warm-up's phase (DR-29, DR-41) and the charge
slope's sign (DR-25) are the lock error's causes at ss, not the balance.