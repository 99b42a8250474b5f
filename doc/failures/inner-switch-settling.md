# fv_conv: packet plates not settled at the end of each phase

Symptom: with 400-fin switches the a-plate of C_D was still 9 mV from V_X at
the end of the reset phase and the b-plate 11 mV from SUM at the end of the
transfer; packets came out at 6.5 pC against 7.0 pC.

Cause: each plate charges through two switches in series, about 27 Ohm, so
the time constant on 20 pF was 0.5 ns against a 1.5 ns transfer phase.

Fix: every switch 2.5 times wider (1000 fins for 20 pF, in proportion to its
capacitor), drivers scaled to match; the time constant is now about 0.2 ns and
each packet lands within 0.1 % of C*V at tt.
