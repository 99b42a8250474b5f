# Converter spur at ff above -35 dBc

**Symptom.** In the sign-off run of this version the spur run on the core
(REF_IN and DIV aligned at 250 MHz, V_T at the balance, pump off; schematic)
read V_CTRL's 250 MHz ripple at 1.81 mV at ff against 0.71 mV at tt and
0.43 mV at ss; times the largest band gain (7.03 / 6.75 / 5.92 GHz/V) that is
-31.9 dBc at ff, -40.4 at tt and -45.8 at ss (limit -35 dBc). The converter
bench's own wiring gave -33.4 dBc at ff. Before the level trim the same run
read -52.4 dBc at tt and -42.5 dBc at ss (no ff figure: the core's operating
point did not solve there).

**Cause.** Not isolated by a run. With C_F's a-plate now rising from V_X to
VDD, the reference packet's charge comes from VDD through a PMOS switch and
the REF and DIV packets no longer mirror each other in time, so more of the
packets' difference reaches SUM within each cycle; at ff loop_int's ripple pole
sits highest (112 MHz against 64 MHz at tt) and filters the 250 MHz ripple least,
and the band gain is largest.

**Fix.** Not made. Candidates: a lower ripple pole at ff (loop_int's R_2 C_3
scaled with the corner), and the REF transfer's timing matched to the DIV one
so that the packets stay coincident in lock (DR-18).
