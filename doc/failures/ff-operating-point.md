# Core's operating point does not solve at ff

**Symptom.** At ff (0.735 V, -40 C) ngspice's operating point of decks that
hold `clvf_core` fails in gmin stepping, source stepping and the transient
operating point ("trouble with node ref_in"), on every retry of step, trtol,
chgtol, rshunt, gmin, itl1 and a full nodeset from a solved point 4 mV of V_T
away. In the validation run the loop bench's shift runs solved after V_T was
moved by 1 mV, but its settling run's operating point did not; in a spur run
outside sign-off the deck with the pump enabled did not solve at the balance
V_T or 1 mV above it. The loop and model benches therefore stopped at ff.

**Cause.** The core's latches. With both clocks low each latch has a
metastable dc point besides its two states, and the PFD's reset loop (UP's
set stage, the reset NAND, eight delay stages, the reset driver and the armed
latch: 13 inversions) has a mid-rail one. At tt source stepping solved, but
landed several latches on those points (`core-time-step.md`); at ff the
stepping paths fold at them and none is followed to the end. Which fold a
path meets changes with any input, so the failure moved with V_T by a few mV.
`ref_in` is only the first free node of the deck, which ngspice names when
the solution is lost. The suspects of the first note were not it: with the
latches held, the operating point solves with the common gates' drains and
the pump's cascodes as they are.

**Fix.** Every transient holds the latches of the converter, the PFD and the
comparators at their power-up state while its operating point is solved
(`LATCH_STATES` in `bench/spice.py`), then lets them go. At ff the shift deck
then solves at the balance V_T of 366.3 mV by dynamic gmin stepping, and the
11-cycle shift run reaches its end (trap, 3.5 ps, 240 s, 0.55 fC at the lock
level); the spur deck with the pump enabled and the loop bench's settling
deck solve there too (short runs of 2 and 1 ns). Over V_T of 360 to 372 mV in 2 mV steps the shift deck solved
at all seven points and the pump-on spur deck at six; the seventh (362 mV),
and the shift deck at 361.99 mV (the balance pair's lower run), solve with a
10 GOhm shunt on every node, which is now the first retry of
`SEGMENT_RETRIES`. What is left is numerical: an overshooting Newton iterate
with the gate tunnelling current (27 A for a 2-fin device at 30 V on its gate)
is lost, as in `core-time-step.md`, and a slightly different stepping path
avoids it. The V_T nudges of the shift and spur runs are removed.
