# Inner bandwidth leaves 15 to 25 MHz when the ring gain moves

**Symptom.** With the plan's loop values (C_I1 = 40 pF, tau_2 = 28 ns, tau_z = 58 ns, ripple
pole 60 MHz, OTA GBW 300 MHz, 2 ns sampling delay) the closed inner loop is 22.3 MHz at
nominal ring gain but 27.9 MHz (tt), 26.3 MHz (ss) and 28.3 MHz (ff) at K_o + 25 %, and
already 25.8 MHz at K_o + 15 % at tt. The specification's window is 15 to 25 MHz.

**Cause.** The -3 dB bandwidth rises almost in proportion to the loop gain, and the 2.2 dB of
inner peaking from the OTA, ripple and sampling lags adds to it. The window holds only for
0.71 to 1.12 times the plan's loop gain at tt (0.70 to 1.17 at ss, 0.70 to 1.12 at ff), a span
of 1.58, so no centring can absorb a +-25 % ring gain and the plan's centre is too high for
the +-15 % that the gain calibration promises.

**Fix.** Centre the inner loop gain at 0.89 times the plan's value (C_I1 = 45 pF, or the
matching igain code) and hold it to +-15 % with the igain calibration. The model then gives
16.1 to 22.8 MHz over the three corners, with ring suppression at 1 MHz of 24.5 dB or more
and a bandwidth ratio of 21.8 or more.
