# Outer benches: operating point and step control

**Symptom.** Several outer decks failed before producing a figure: the operating point of
the PFD and monitor latches needed gmin or source stepping (or failed) at ff_0p735v_m40c, and
transients with two PWL clocks whose corners were 5 ps apart stopped with "timestep too
small" at one of those corners.

**Cause.** The latches are bistable, so the DC solution from a zero guess is poorly
conditioned; and ngspice's step control with these device models can collapse at a pair of
closely spaced source breakpoints.

**Fix.** Transient decks ramp the supply from zero in 0.3 ns and start from initial
conditions (`uic`, with `.ic` on the few nodes that must start settled). The phase-step clocks
are B-source sums of tanh edges, which have no breakpoints. DC decks use a 100 MOhm shunt on
every node, and the shunt's current at the pump output is added back.
