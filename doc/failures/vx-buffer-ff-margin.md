# The faster V_X buffer's phase margin at ff

The faster V_X buffer this note's runs used (commit e89aa7c) is held back: it left a
lock-range seed at ff without an operating point (`vx-buffer-lockrange-ff.md`).

**Symptom.** With the output device grown with its current
(`vx-buffer-level-shift.md`), 2400 fins on a 600-fin sink (1.5 mA): scratch ac
runs of `vbuf` alone (schematic, ideal loads: 400 pF behind vref's 0.5 Ohm,
420 pF on OUT, a 0.07 mA load, an ideal 10 uA bias; the loop broken at Nm1's
gate) gave 35.5 MHz at ss but 282 MHz with 40.5 degrees of phase margin at ff
(64.7 at tt). The V_T copy shares the cell: at 1600 fins on 400 into its
200 pF behind 0.5 Ohm it had 37.8 degrees at ff (631 MHz).

**Cause.** The loop's bandwidth spreads 8 to 10 times from ss to ff (the first
stage's gain 44 against 60 dB, the output's gm/I at 125 C against -40 C), and
the output device's gate on the first stage's output is the second pole: four
times the fins put it four times lower, near the ff bandwidth. Half of V_X's
decoupling (fv_conv's local 400 pF) sits on OUT with no series resistor, so
vref's zero lifts the phase only a little (1.5 Ohm: +6 degrees).

**Fix.** A step smaller: 1800 fins on 450 (1.1 mA), and vref's series zero at
1.5 Ohm (265 MHz with its 400 pF): 28.2 MHz and 92 degrees at ss, 141 MHz and
81 degrees at tt, 282 MHz and 57 degrees at ff (same runs). The V_T copy keeps
600 fins on 120 (its 0.3 mA and 67 degrees at ff) as the cell's default
parameters; only vref's instance takes the faster sizes. fv_conv's local
reservoir stays on V_X with no resistor: a resistor there (1 Ohm each, 63
degrees at ff) would put the packets' edges on V_X.
