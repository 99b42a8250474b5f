# Settling run with the common-gate converter: a deep undershoot and a slow tail

**Symptom.** In the validation run's settling run at tt (transistor core,
behavioural ring and divider, V_T preset at the shift bench's balance of
373.3 mV, no trial runs of the loop), the divider's error from a 0.6 ns start
first grows to +820 ps over two cycles, then swings to -930 ps by cycle 12 and
decays with the outer loop, leaving 197.6 ps over the last 20 of 90 cycles
(the plot of that run, since replaced). V_T moves by -5.5 mV and has not come
back at cycle 90. The loop model, fitted to the same run's block benches,
swings to only -150 ps and settles within 40 cycles (`model_error_pct`
144.8 %). At ss the same run slipped a cycle (reference interval 9 held two
divider edges), which the lock check refuses; the first converter's run from
the converter bench's V_T gave 126.6 ps at tt.

**Cause.** Not isolated by a run. With the charge slope near zero the inner
loop no longer holds the phase error against V_T, so a V_T error is a
frequency error that only the outer loop removes, as planned; the undershoot
is the inner loop's, and the model misses it. The candidates are the
large-signal packets: with the divider 0.6 ns late the DIV packet lands
alone through its common gate and OTA1 (0.49 V/ns of slew into 238 pF on SUM)
moves it after the REF packet, and the growth of the error over the first two
cycles says the loop's first correction comes late. C_T was cut from 2.8 to
1.7 pF in this version to bring the outer gain back to the plan
(`conv-ct-outer-gain.md`), which slows the tail.

**Next.** Run the settling run with the inner loop's damping as the only
change (igain code, the zero), and a SUM step bench that measures OTA1's slew
with the packets' own current, so that the model carries the first swing.

**Found since.** The swing was the run's start, not the loop: a converter latch
left metastable by the operating point, the OTAs solved off their own balance
and V_X at its unloaded level (`loop-settle-start-state.md`). From a consistent
start and the calibration's codes the same run gives 15.8 ps at tt and 22.5 ps
at ss (`loop-settling-calibrated-codes.md`).
