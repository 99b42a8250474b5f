# Lock range: a count run started by source stepping, and a prediction blind to the seed

**Symptom.** In the sign-off run of commit d96eb9a the lock range's predicted
lock V_T missed the run at the picked codes by up to -64.2 mV at ss and
-7.2 mV at ff (predicted less run; -3.3 mV at tt), so at ss and ff every seed
ran its third transient (16 of 16 confirmed) where a prediction within the
6 mV guard would have sent one or two: about 40 CPU minutes.

**What the runs show.** Read again from that run's own decks and data with
the bench's functions (schematic, no new simulation but one), seed by seed:

| seed at ss | level / C_F | predicted | run | miss (mV) |
|---|---|---|---|---|
| 14 | 7 / 31 | 282.76 | 346.96 | -64.20 |
| 13 | 10 / 9 | 338.67 | 295.59 | +43.08 |
| 8 | 10 / 0 | 335.85 | 294.24 | +41.60 |
| 1 | 13 / 0 | 337.83 | 364.49 | -26.66 |
| 10 | 9 / 4 | 344.06 | 332.65 | +11.41 |

**Causes.** Three.

1. The seed's V_X. A C_F code moves a plate that swings from V_X to VDD, so
   its charge goes with VDD - V_X; over the seeds V_X runs from 323 to
   412 mV against 370 mV on the sample without mismatch, so a seed's C_F
   step is up to 12 % off the table's. At ff the step's error follows V_X
   with a correlation of -0.998; it alone explains the ff miss (seed 16,
   -7.2 mV) and the tt one.
2. Packets that answer a trim less. At ss some seeds' level step, measured
   between their two counts, is 0.47 (seed 14), 0.68 (seed 8) and 0.78
   (seed 5) of the table's, and their C_F step shrinks by the same factor
   (seed 14's moved 0.39 of the table's step). The calibration scales its C_F
   step by that measured level step; the prediction did not.
3. A count run started by source stepping. Seed 13's picked-code run and seed
   1's level run solved their operating point only by source stepping, which
   leaves the common gates' biases (0.15 to 1.2 us of memory) and OTA1's
   output off their levels: v1 starts 1.1 to 1.4 mV away from the seed's other
   runs and some 0.5 to 0.7 pC more charge reaches SUM, still visible in the
   cycles the bench reads. Seed 13's deck run again with a 10 GOhm shunt on
   every node, whose operating point gmin stepping then solved, reads
   328.27 mV, not 295.59 mV: the run, not the prediction, was wrong (its
   margin 68 mV, not 35.6; the worst seed at ss, seed 8, is unchanged). In the
   same sign-off run the packet scale's nominal deck and the C_F trim's code 0
   deck at ss also started by source stepping.

**Fix.** The prediction takes the C_F table's step scaled to the seed
(`lockrange.cf_step_scale`): (VDD - V_X,seed) / (VDD - V_X,sample) times the
seed's level step over the table's (the ratio's change between its two count
runs, held within the calibration's TRIM_GAIN_LIMITS, 1 at level 8). Replayed
on the same data with the bench's own rule for which seeds to run, every miss
but seed 1's (whose level run is the faulty one) falls within 5.0 mV at ss,
0.6 mV at ff and 1.3 mV at tt, and only seed 8 at ss and seeds 7 and 16 at ff
would have run at their picked codes, with the same worst margins (34.2, 92.3
and 76.8 mV), each still from a run. The converter's decks (the lock range's,
the packet and C_F decks, the converter's runs in lock) refuse an operating
point that only source stepping solved and go on to the next attempt's
options (`spice.tran_retried(refuse_source_stepping=True)`), the last of
which is the 10 GOhm shunt. The prediction only picks which seeds run: the
6 mV guard still sends every seed to a run when a prediction misses.
