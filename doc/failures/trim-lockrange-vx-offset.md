# Lock range missed: V_X's buffer offset moves the converter's ratio

**Symptom.** The lock-range bench (sixteen seeds, delvtrand of 15 mV on every
transistor of fv_conv, ota1, vref and both vbufs; transistors) misses the
+20 mV margin by far. Before the trims reached the devices (ostrim and C_F
ports not yet wired) the worst margins were -288 mV at tt, -397 mV at ss and
-245 mV at ff, OSC keeping one value over all 64 codes in every seed. With the
offset DAC and the C_F trim in (common-gate converter), at tt: worst -433 mV
(seed 9), five seeds of sixteen at 20 mV or more; the ratio count at the count
tap spans 375 to 607 of 500 (-25 % to +21 %) against the trim's +-6 %.

**Cause.** The count follows V_X's buffer offset. Isolated at tt with no other
mismatch, a +-20 mV offset on the V_X buffer's input device moves V_X by
+-20 mV and the count from 500 to 548 and 457 (+9.6 % / -8.6 %); lock V_T at
C_F code 16 moves from 0.556 V to 0.097 V, about 11.5 times V_X's move, where a
ratio-metric converter moves it one for one (`trim_lock` runs, seed 1 with one
device offset). With 15 mV on every device the V_X buffer's offset spreads over
about +-60 mV (V_X from 0.31 to 0.41 V at tt), so the ratio spreads over
+-25 %. Seed 9 with only the V_X buffer mismatched: V_X 0.412 V, count 615;
with only fv_conv mismatched: count 495; only OTA1: count 506, ostrim 11. One
seed (2) has an OTA1 offset beyond the DAC's +-60 mV: OSC never toggles.

An earlier systematic error, seen before the converter changed: with OTA1's
non-inverting input on V_X the old converter read +12.1 % at ss without
mismatch, +2.9 % with that input on VCM.

**What is left.** The converter's packets must scale with V_X as the taps and
V_T do (or V_X must come from the same string without a buffer offset of this
size); the V_X buffer's offset must be trimmed or cancelled; OTA1's DAC range
must cover its offset at 4 sigma. The bench reads whatever the blocks do, with
no change.
