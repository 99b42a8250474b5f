# fv_conv: PMOS switch halves driven in phase with the NMOS halves

Symptom: at tt the packet charges came out near 4.5 pC against 7 pC, and the
summing node drew current while every switch should have been open.

Cause: the PMOS-gate drivers (dptb, dprb, rptb, rprb) had four inversions
from the non-overlap gate, the same parity as the NMOS-gate drivers, so each
transmission gate had its PMOS on in the wrong phase.

Fix: one inverter fewer in each PMOS-gate chain (three inversions), checked on
the phase waveforms before any charge was measured again.
