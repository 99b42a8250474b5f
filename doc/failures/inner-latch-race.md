# fv_conv: one-shot latch raced at its own reset

Symptom: ngspice stopped with "timestep too small" exactly when a transfer
phase ended, whenever a REF packet came without a DIV packet beside it.

Cause: the latch's reset was nand(q, q delayed), so it released as soon as q
started to fall, before the other latch node had settled; the latch could
race back, which the solver could not follow.

Fix: the reset is the inverted end of the delay line alone. The line clears
in about 80 ps once q falls, which holds the reset long enough to latch.
