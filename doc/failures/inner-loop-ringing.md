# Inner loop rings after a phase step

**Symptom.** In the settling run (transistor core, behavioural ring and
divider, typical corner) a 0.6 ns divider phase error swung to -620 ps, then
+380 ps, then -340 ps, at about 12 MHz, and had not settled after 30 reference
cycles; the loop model, fitted to the same block runs, settles in about 40
cycles with a single undershoot of 140 ps. The filter's own ac response matches
the model within 20 degrees up to 12 MHz, so the difference is large-signal.

**Cause.** The divider's and the reference's packets arrive apart by the phase
error. The zero turns each charge pulse into a step of some 300 mV at VCTRL
that lasts only the phase error; OTA2 at 10 uA slews at about 0.3 V/ns and
rounded these steps off, and the 120 pF on SUM let the first packet lift SUM
by about 40 mV before the second ended, which changes the second packet by a
charge that grows with the phase error. Both weaken the zero.

**Fix.** OTA2 runs at four times the bias (40 uA into its diode) and SUM
carries 240 pF. The same step then undershoots to -410 ps and rings down to
+50 ps one swing later. Also tried and not taken: a lower or higher gain code
(no change in damping), 20 or 40 pF on SUM (unstable), 400 pF alone (slow), a
larger ripple-pole capacitor (worse), a ten times larger integrating capacitor
with the filter rescaled (worse), OTA1 at four times its bias (worse), and
ending both packets at the reference's falling edge (no change).
The loop model does not yet hold either effect, so it settles faster than the
transistors.
