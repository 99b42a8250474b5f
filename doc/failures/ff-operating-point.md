# Core's operating point does not solve at ff

**Symptom.** At ff (0.735 V, -40 C) ngspice's operating point of decks that
hold `clvf_core` fails in gmin stepping, source stepping and the transient
operating point ("trouble with node ref_in"), on every retry of step, trtol,
chgtol, rshunt, gmin, itl1 and a full nodeset from a solved point 4 mV of V_T
away. In the validation run the loop bench's shift runs solved after V_T was
moved by 1 mV, but its settling run's operating point did not; in a spur run
outside sign-off the deck with the pump enabled did not solve at the balance
V_T or 1 mV above it. The loop and model benches therefore stopped at ff.

**Cause.** Two, both in the operating point's stepping. First, the core's
latches: with both clocks low each latch has a metastable dc point besides
its two states, and the PFD's reset loop (UP's set stage, the reset NAND,
eight delay stages, the reset driver and the armed latch: 13 inversions) has
a mid-rail one. At tt source stepping solved, but landed several latches on
those points (`core-time-step.md`); at ff no stepping path reached the end.
Second, with the latches held the operating point still failed at about one
V_T in four (shift deck at 361.99 mV, pump-on spur deck at 362.0 mV, all three
spur decks at 366.24 mV). A 10 GOhm shunt on every node made each solve; at
ff it moved 21 nodes by 2 to 650 mV and no other by 0.1 mV: the inner nodes of
gate stacks whose two devices are both off with the clocks low (the
converter's and the pump's NOR stacks by 650 mV), the comparators' tails and
the pump's idle gear units. At -40 C nothing but leakage holds them. The
common gates' drains were not among them: their common gate holds each in
reset. Which V_T fails looks random, because it depends on where a stepping
path meets a lost Newton iterate. `ref_in` is only the first free node of the
deck, which ngspice names when the solution is lost.

**Fix.** Every transient holds the latches of the converter, the PFD and the
comparators at their power-up state while its operating point is solved
(`LATCH_STATES` in `bench/spice.py`), then lets them go, and ties the
leakage-held nodes (`LEAKAGE_NODES`, 26 in the core) to ground through
10 GOhm each. The shunt on every node moved the net charge a cycle at tt by
-0.30 fC (-0.027 fC at 100 GOhm, -0.003 fC at 1 TOhm); the 26 shunts move it
by less than 0.01 fC (shift run at tt, 3.5 ps: 0.054 fC at the lock level
against 0.050 fC with the latches alone and 0.044 fC before). With both, the
operating point at ff failed at 2 of 21 decks tried (shift deck at 360.0 and
366.0 mV of 13 from 360 to 370 mV; pump-on spur deck at none of 8 from 360 to
372 mV, nor at the three V_T that failed before), against 5 of 19 with the
latches alone. The rest is chaotic: each retry of `SEGMENT_RETRIES` now also
moves the stepping path, with a shunt of 1 TOhm or 300 GOhm on every node
(both solved the two failures) or a larger gmin, and keeps the step when only
the operating point failed. With the latches held but no shunt, the 11-cycle
shift run at ff reached its end at 366.3 mV (trap, 3.5 ps, 240 s, 0.55 fC at
the lock level), the balance pair gave 366.24 mV (1.28 fC/mV), and the whole
spur measurement ran at 366.24 mV, their failed operating points solving on a
retry. The V_T nudges of the shift and spur runs are removed.

**Again, with the fast OTA biases.** In the `.ci/run` of commit 06b08ed the
loop bench at ff stopped at its first run, the OTAs' reset point (the
integrators held, FLLEN low): every stepping failed and each node read nan.
That run was a single transient with no retry. Its deck, run alone in ngspice, solved
with a 10 GOhm or a 1 TOhm shunt on every node and failed with gmin 1e-10 or
gear. It now tries `spice.OP_RETRIES` in turn (`spice.operating_point`, the
same ladder as the settling run's own first point), and the loop bench at ff
ran to its end on the shunted point (`signoff sim` of the loop bench on the
code of commit 06b08ed with this retry, the calibration's old gain target,
igain code 1: lock error 6.7 ps, model error 2.4 %, no faulty cycle).
