# Lock range missed: trims not yet in OTA1 and the converter

**Symptom.** The lock-range bench (sixteen seeds, delvtrand of 15 mV on every
transistor of fv_conv, ota1, vref and both vbufs, transistors) gives a worst
lock V_T margin of -288 mV at tt (seed 9) and -397 mV at ss (seed 14) against
the +20 mV the row needs. In every seed OSC keeps one value over all 64 ostrim
codes, so the SAR ends at code 0 or 63, and the C_F count asks for code 0 or 31
in most seeds with no effect on the ratio.

**Cause.** OTA1's OS0..OS5 and the converter's CF0..CF4 are ports that reach no
device yet. Untrimmed, OTA1's offset moves SUM's balance point, and each 1 mV
of it moves lock V_T by 2 C_D / C_T = 14 mV: the ratio count at the count tap
spans 453 to 582 of 500 at tt (-9 % to +16 %). A second, systematic error
shows at ss without mismatch: with OTA1's non-inverting input on the buffered
V_X (as in loop_int) the ratio is +12.1 % (lock V_T at 0.051 V); the same deck
with that input on VCM gives +2.9 %, and with OTA2's amplifier on VCM -0.3 %
(`trim_lock` runs at sigma 0, seed 1). OTA1 follows the packets' 11 mV sawtooth
on V_X, which moves SUM during the transfers; the C_F trim covers only +-6 %.

**What is left.** The ostrim DAC in ota1 and the C_F trim in fv_conv; then the
bench, unchanged, reads the codes the calibration picks. The ss error of OTA1 on
V_X needs either a filtered V_X copy for OTA1's input or a converter owner's
check of the packet timing against the V_X sawtooth.
