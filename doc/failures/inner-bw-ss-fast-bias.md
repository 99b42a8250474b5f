# Inner bandwidth under 15 MHz at ss with the fast OTA biases

**Symptom.** The `.ci/run` of commit 06b08ed read `inner_bandwidth` 13.6 MHz at
ss (model by injection, at integrator gain code 8), against 15.3 MHz in the
run of commit 500f238 before the fast class-AB biases. The same model bench
at ss alone (`signoff sim`, commit 06b08ed) gave 13.61 MHz.

**What the runs show.** The converter, ring, loop_int, sum_step, OTA2 and
bias runs at ss on both versions side by side (schematic, the bench's own
functions): the ring and the converter's packets are unchanged (Q_D 3.91 /
3.93 pC, V_X 348.0 mV on both), but loop_int's fitted C_I1 rose from 58.8 to
66.4 pF (tau_2 24.3 to 25.1 ns). The physical C_I1 is 40 pF times
cap_scale, 48 pF at ss. OTA1's fast class-AB gate (4 kOhm, 0.5 pF) leaves
the NMOS output device out of the loop below about 45 MHz, and its
closed-loop pole at ss falls to 17 MHz (`ota1-low-band-gm.md`).

**Causes.** Two.

1. The fit read OTA1's lag twice. `fit_integrator_cap` took C from |z| over
   1 to 20 MHz as if the integrator were ideal, so the 17 MHz pole entered C
   (66.4 pF); the model holds the same lag as its own pole (`loops.ota1_pole`,
   from SUM's step recovery). The real part of 1 / (j w z) reads 55.8 pF over
   the same band and the fit below 1 MHz 57.5 pF: what is left above 48 pF
   is OTA1's finite dc gain, which belongs in C.
2. The model sat at code 8 while the calibration picks another code
   (DR-31), and the calibration's gain target was not the loop's design
   gain: it took K_o = 3.6 GHz/V, the ring's local slope at 4.75 GHz, where
   the calibration counts the band's mean gain between its two force levels,
   5.37 GHz/V at tt. So it picked code 2 at tt and 4 at ss, 0.67 and 0.8 of
   the gain, and the honest fit at those codes read 14.1 / 11.3 / 15.0 MHz at
   tt / ss / ff.

With C_I1, C_D and tau_2 on the same passive corners the calibration, which
counts the ring alone, does not see the integrator's RC: at one calibrated
gain the model still spreads about 1.4 times from ss to tt and ff.

**Fix.** C_I1 is read as the mean of -Re(1 / (j w z)), so OTA1's lag is
counted once, in the model's pole. The calibration's target is the tt ring's
count gain (5.37 GHz/V at band 8) with the tt converter's V_X (355 mV), so tt
picks code 8, the code the loop was designed at. The model bench runs OTA1's
offset run and the calibration, fails when the calibration cannot run, and
fits its rows at the picked band and igain (`blocks.at_codes`). At ss the
model bench then reads 16.81 MHz at code 11, `bandwidth_ratio` 20.5, ring
suppression 26.7 dB (`signoff sim` of the model bench, commit 745ed0c).

**Left open.** At ss, code 11 puts the inner loop at 25 degrees of phase
margin and 7.7 dB of peaking (36 degrees and 4.2 dB at code 8): the ss
margin is OTA1's 17 MHz pole and the 31 MHz ripple pole, not the gain. No
row bounds it; it is in `signoff/pending` under `inner_margin`.
