# Lock range missed: V_X's buffer offset moves the converter's ratio

**Symptom.** The lock-range bench (sixteen seeds, delvtrand of 15 mV on every
transistor of fv_conv, ota1, vref and both vbufs; transistors) misses the
+20 mV margin by far. With the offset DAC and the C_F trim in (common-gate
converter), at tt: worst -526 mV (seed 9), five seeds of sixteen at 20 mV or
more; the ratio count at the count tap spans 162 to 876 of 500 against the
trim's reach (`lockrange` run, ratio from the measured DIV packet). At ss:
worst -902 mV (seed 7), DIV packet 1.87 pC, slope 2.05 pF, three seeds with an
OTA1 offset beyond the DAC. Before the
trims reached the devices the worst margins were -288 mV at tt, -397 mV at ss
and -245 mV at ff (ratio scaled by C_D V_X), OSC keeping one value over all 64
codes in every seed.

**Cause.** The count follows V_X's buffer offset. Isolated at tt with no other
mismatch, a +-20 mV offset on the V_X buffer's input device moves V_X by
+-20 mV and the net charge per cycle at the count tap by -0.57 and +0.71 pC.
Against the measured DIV packet (2.29 pC at tt, from a run with REF held low)
that is a ratio of -25 % and +31 %, and with the measured slope against V_TB
(2.38 pF) lock V_T at C_F code 16 moves from 0.59 V to 0.05 V: 13.5 times V_X's
move, where a ratio-metric converter moves it one for one (`trim_lock` runs,
seed 1 with one device offset). With 15 mV on every device V_X spreads from
0.31 to 0.41 V at tt. Seed 9 with only the V_X buffer mismatched: V_X 0.412 V,
count 615 in the first scaling (C_D V_X as the packet); with only fv_conv
mismatched the count is 495, with only OTA1 506 (ostrim 11). One seed (2) has
an OTA1 offset beyond the DAC's reach: OSC never toggles.

The trims themselves measure (tt, no mismatch): OTA1's DAC 1.78 mV a code
(1.85 mV largest), 112 mV over the codes, -1.8 mV at code 32; the C_F trim
0.59 % of ratio a code (agreed 0.39 %), the ratio +3.2 % at code 16 at the
count tap (`trim_ostrim` and `trim_cf` runs).

An earlier systematic error, seen before the converter changed: with OTA1's
non-inverting input on V_X the old converter read +12.1 % at ss without
mismatch, +2.9 % with that input on VCM.

**What is left.** The converter's packets must scale with V_X as the taps and
V_T do (or V_X must come from the same string without a buffer offset of this
size); the V_X buffer's offset must be trimmed or cancelled; OTA1's DAC range
must cover its offset at 4 sigma. The bench reads whatever the blocks do, with
no change.
