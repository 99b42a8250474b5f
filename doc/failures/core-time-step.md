# Core decks: no time step above 3.5 ps

**Symptom.** Every deck that holds `clvf_core` runs with its step pinned at
the maximum, 3.5 ps, about 18 ms a step: the shift run (`inner._shift_run`,
zero shift, V_T 373.3 mV, 11 cycles) takes 250 to 300 s at tt. With a maximum
step of 10 ps the same deck stops with "Timestep too small ... trouble with
node ref_in", about 75 ps in, before the first clock edge.

**What the message names.** Not the faulty element. When the solution vector
is lost (not finite), ngspice reports the first free node of the deck, and
`ref_in` is the first one in the shift deck. The operating point of a deck
with a floating node names it the same way, and with `ref_in` driven through
1 mOhm the run still stops at the same time with the same node named.

**Cause 1: latches on their metastable points.** Source stepping, the only
operating-point method that solved, landed the latches on their balanced dc
points: os_cmp's and both ctrl_mon comparators' SR latches at 0.335 V on both
sides, the converter's transfer latch at 0.32 V. In another deck it put the
PFD's reset loop at mid-rail: with both clocks low, UP's set stage, the reset
NAND, its eight delay stages, the reset driver and the armed latch form a ring
of 13 inversions, which has a mid-rail dc point. From there the latches
resolve (or the ring starts) in a few ps, which 10 ps steps do not follow.

**Cause 2: Newton at the clock edges.** With every latch started in a defined
state the 10 ps run passes the quiet start and stops at the first reference
edge (2.013 ns). So do fv_conv, pfd and ctrl_mon each alone, driven by an
ideal 30 ps clock (the PFD alone also at 3.5 ps, 10 ns in); an inverter chain
and os_cmp alone do not. When a latch or gate switches inside one step, the
first Newton iterates overshoot (the BSIM-CMG model takes no voltage
limiting, and its gate tunnelling current grows without bound: 27 A for a
2-fin device at 30 V on its gate), and after a failed step ngspice starts the
shorter step from that lost iterate, since its OSDI devices have no
predictor: every cut fails down to 1e-23 s. The step stays at its maximum
because the truncation-error control never acts: chgtol (1e-14 C) is above
every FinFET node charge (about 1e-16 C for 2 fins).

| shift run at tt, 11 cycles (schematic) | end | charge at lock level | wall |
|---|---|---|---|
| trap, 3.5 ps, as before | reached | 0.044 fC | 301 s |
| trap, 3.5 ps, latches started | reached | 0.050 fC | 248 s |
| trap, 3.5 ps, latches started, leakage shunts | reached | 0.054 fC | 144 s |
| trap, 5 ps, latches started | 28.0 ns | | 116 s |
| trap, 10 ps, latches started | 2.013 ns | | |
| trap, 10 ps, chgtol 1e-18 | 31.7 ns | | 139 s |
| gear, 10 ps, chgtol 1e-17 | reached | 0.255 fC, cycles up to 0.59 fC off | 277 s |

Wall times are of one process on the shared machine, whose load (other runs on
its eight cores) sets most of their spread: the same run with and without a 1
TOhm shunt on every node, side by side, took 179 and 176 s. With chgtol low
enough for the step control to see the edges (1e-17 to 1e-18 C) a 10 ps
maximum passes more edges, but the step falls to 1 to 2 ps at each of them:
over the first 8 ns trap at chgtol 1e-18 took 6351 Newton iterations (1725
points, 422 rejected) against 5905 at a fixed 3.5 ps, and gear, the one that
reached the end, moves the charge a cycle by up to 0.6 fC against the 0.3 fC
the bench can afford.

**Fix.** Cause 1: every transient holds the latches of the cells it
instantiates (converter, PFD, comparators) at their power-up state while its
operating point is solved (`LATCH_STATES` in `bench/spice.py`), then lets
them go. With 10 GOhm shunts on the nodes that leakage alone holds, that also
makes the operating point at ff solve (`ff-operating-point.md`). Cause 2 is
not fixed: it needs voltage limiting in the device model or a predictor in
the simulator. The core's runs keep their
3.5 ps step with the retries of `SEGMENT_RETRIES`; a shorter run must come
from fewer steps of the bench (cycles, shift points), not a longer step.
