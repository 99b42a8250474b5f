# Lock-range operating point lost with decoupled bias lines

**Symptom.** With 1 pF on each bias input of the lock-range decks (added after
a first transient stalled with "timestep too small" at vref's bias node, 3 ns
in, at 5 ps steps), seed 14 at tt failed its operating point on every retry
("Transient op failed", trouble at ib1 and ib2); the same deck without the
capacitors solved at once.

**Cause.** When gmin stepping fails, ngspice falls back to a pseudo-transient
operating point, which the extra capacitors on the 10 uA bias nodes stall. The
original stall was a step-size matter only.

**Fix.** The capacitors are gone and the lock runs start at 3.5 ps steps, the
step that the first retry needed; all sixteen seeds solve at tt and ss.
