# Damping pump bench: the switches' edges need a 5 ps step

**Symptom.** The damping pump's bench (`bench/dpump.py`, deck `dp_pump.cir`: dpbias into a
cpump, REF at 250 MHz) asked for a 10 ps maximum step stopped at tt with "Timestep too small
... trouble with node xdpb.enb" at 25.1 ns and, on the retry at 9.4 ps, at 24.0 ns: at PLLEN's
rising edge, where dpbias's enable inverter, its NOR to DPEN and the phase generator's NAND
switch together while the switched capacitors' transmission gates start. The third attempt
(6.6 ps, `rshunt=1e12`) ran whole and gave the same figures as a run at 5 ps (I_d 5.908 uA,
UP 5.883 uA, DN 5.907 uA, settling 68 ns). Runs: `measure_dpump` at tt_0p70v_25c with
`STEP` at 10 ps and at 5 ps, schematic.

**Cause.** As in `core-time-step.md`: a gate that switches inside one step of the BSIM-CMG
models makes Newton's first iterates overshoot.

**Fix.** The bench asks for 5 ps, as the converter's and the core's decks do; the two failed
attempts at 10 and 9.4 ps cost about twice the run's CPU.
