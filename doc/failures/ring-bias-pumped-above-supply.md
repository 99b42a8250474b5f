# Ring header bias pumped above the supply at start-up

**Symptom.** The first ring runs stopped with a time step near 1e-23 s at the
header bias node `vbp`, at V_CTRL = 0.15 V.

**Cause.** The runs started with `uic`. All nodes began at 0 V while the supply
stood at its full value, so the 100 fF filter capacitor from `vbp` to VDD
lifted `vbp` to about 1.05 V. With V_CTRL at 0.15 V the bias pair carries almost
no current and could not pull it back, and the models failed to converge there.

**Fix.** The ring benches compute an operating point with two stage nodes held
by `.ic` instead of using `uic`, so every node, `vbp` included, starts where the
supply puts it and the ring still starts at once.
