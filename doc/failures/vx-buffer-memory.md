# V_X settles with some 20 ns at ss

**Symptom.** The zero-error probe with the inner loop open
(`tools/settle_probe.py ss_0p665v_125c open 379.95 25`, schematic, clvf_core
with the new OTA and converter biases) puts every converter bias and level
node inside 0.1 mV in the first cycle after the integrators' release, but
V_X falls from 2.1 mV above its final mean with a time constant of about
20 ns and comes within 0.1 mV only 56.6 ns after the release; SUM, held by
OTA1 on V_X, follows it (2.3 mV, not inside 20 uV by the run's end), and so
do OTA1's class-AB gate (28.6 ns) and, through v1 and V_CTRL, OTA2's (44.6 ns).

**Cause.** V_X is VCM through `vbuf` into 800 pF (400 pF in `vref`, 400 pF as
the converter's local reservoir), which the buffer's loop charges with a time
constant of some 20 ns at ss. The deck starts from an operating point without
packets, where V_X stands 2 mV above its loaded level.

**Left.** Not changed here: a faster V_X needs less decoupling (vbuf needs
200 pF or more) or a buffer of higher loop gain, weighed against V_X's sag
under the packets (2.3 mV at ss) and the converter spur. The loop's settling
run presets V_X at its lock level, which hides the start but not a change of
load.
