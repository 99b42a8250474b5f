# Ring noise run: kicks off their phases, q_max low, a kick "not settled"

**Symptom.** Three faults of the ring noise run (`bench/ring_noise.py`,
schematic, ring_vco on its 4.75 GHz band) while it was written:
1. the kicks' phases bunched instead of spreading over the cycle;
2. q_max read from the kicked node's swing at the kick's end came out low
   (about 50 fF of node capacitance at tt against 85 fF from `.ac`);
3. at ss, kick 19 of 32 failed the run's check that each kick's phase step
   settles before the next kick.

**Cause.** 1: the ring's period creeps for 30 to 80 periods after start-up
while the header bias settles, and the frequency of the ring run's 50-step
sweep was 0.04 to 0.3 % off the 200-step run's, so phases computed from a
nominal period drifted. 2: the band capacitors' switches take about 3 ps, so
part of the node's capacitance is not yet charged when the kick ends. 3: the
kicked run had built up a shift of about +-5 ps by then, so the kick's phase
and its read window, both taken from the unkicked run, no longer matched the
kicked run's edges.

**Fix.** 40 periods of settling before the first kick, and the kicks placed
on the unkicked run's own rising edges; q_max from the `.ac` capacitance of
n1; phases and read windows from the kicked run's own edges, windows ending a
quarter period before the next kick, edges paired by nearest. Two faults of
the run's own code came out in its tests: the interpolation over the cycle
clamped shifted phases instead of wrapping them, and `pytest.approx`'s
default absolute tolerance (1e-12) let any tiny value pass; every comparison
now sets its tolerance.

**Figures after the fix** (estimates from the simulated impulse sensitivity
and device noise, schematic, the ring noise run at each corner outside
sign-off): L(1 MHz) -87.7 / -84.9 / -90.8 dBc/Hz at tt / ss / ff, 1/f^3
corner 0.36 / 0.23 / 0.53 MHz; Gamma's mean from the kicks 0.1012 / 0.1325 /
0.0602 against 0.1008 / 0.1329 / 0.0599 from a dc current's frequency shift.
The ring's header bias pair (Nmbn, Nmbp, 4 fins) gives 66 to 70 % of the
1/f^3 term and 17 to 28 % of the white term: a larger pair or a larger Cvbp
is where the ring's noise would next come down.
