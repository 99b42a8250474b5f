# Core's operating point does not solve at ff

**Symptom.** At ff (0.735 V, -40 C) ngspice's operating point of decks that
hold `clvf_core` fails in gmin stepping, source stepping and the transient
operating point ("trouble with node ref_in"), on every retry of step, trtol,
chgtol, rshunt, gmin, itl1 and a full nodeset from a solved point 4 mV of V_T
away. In the validation run the loop bench's shift runs solved after V_T was
moved by 1 mV, but its settling run's operating point did not; in a spur run
outside sign-off the deck with the pump enabled did not solve at the balance
V_T or 1 mV above it. The loop and model benches therefore stop at ff.

**Cause.** Not found. It came with the common-gate converter (the first
loop's decks solved at ff), and it moves with V_T by a few mV, which points at
a near-singular node the common gates leave between two off devices in the
reset phase (their drains dcg and rcg), or at the pump's cascodes with the
pump enabled against a forced V_T.

**Fix.** Not made. The shift and spur runs retry at V_T 1 mV either side of
the one asked for, and the measured charge is brought back along C_T's slope.
Next: a weak keeper on the common gates' drains, and a supply-ramped start for
the core's decks.
