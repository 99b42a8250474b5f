# Jitter of the circuits as built: 14.0 / 21.9 / 12.5 ps against 4 ps

**What was run.** The jitter estimate by source (`model/noise.py`), fitted at each corner to
the block runs of `make model CORNER=<corner>` on commit 3c347c2 (schematic block runs; the
loop model at the calibration's codes, with the damping pump); the sign-off run of commit
78eabbf, on the same circuits, printed the same figures. It is an estimate from simulated
sensitivities and device noise, not a noiseless run's jitter: each source is a one-sided
density from a block run (`.noise` at the circuit's bias, the packets' sensitivity to a node
from packet runs at +-5 mV on it, kT/C of the packet capacitors, edge noise over the edge's
slope at its crossing), entered at the circuit's own injection point with its own gain, and
carried to the output by the loop transfers; the squares of the sources add, 10 kHz to
100 MHz. The noise benches are `bench/noise_front.py` (OTA1, its offset DAC, the V_X buffer as
OTA1's reference and in the packet path, VCM, OTA2, R_2's string and gain mux, R_z),
`bench/noise_packet.py` (the two levels' gate nodes, kT/C), `bench/noise_outer.py` (V_T
buffer, filter R, pump, damping pump, refbuf, PFD, divider and output buffer edges) and the
ring's noise run.

**Result (ps rms, 10 kHz to 100 MHz, at the output, 4.75 GHz).**

| source | tt | ss | ff |
|---|---|---|---|
| OTA1's offset DAC and R_os (`ota1_dac`) | 9.27 | 12.00 | 8.64 |
| OTA1's own devices (`ota1`) | 4.63 | 10.85 | 3.21 |
| the V_X buffer, OTA1's reference and the packet path (`vx`) | 5.05 | 9.98 | 3.72 |
| DIV packets' level (`level_div`) | 5.02 | 6.84 | 4.75 |
| REF packets' level (`level_ref`) | 4.57 | 5.46 | 4.50 |
| kT/C of the packet capacitors (`kt_c`) | 3.47 | 4.46 | 3.19 |
| R_2's string and gain mux (`r2_mux`) | 1.35 | 2.75 | 1.00 |
| ring | 0.97 | 2.24 | 0.59 |
| outer filter's R (`filter_r`) | 1.15 | 1.56 | 0.88 |
| OTA2 | 0.56 | 1.51 | 0.36 |
| R_z | 0.64 | 1.26 | 0.46 |
| V_T buffer | 0.51 | 0.61 | 0.56 |
| V_X above f_ref / 2, folded (`vx_alias`) | 0.72 | 0.40 | 1.07 |
| pump | 0.28 | 0.40 | 0.21 |
| VCM | 0.15 | 0.21 | 0.15 |
| damping pump | 0.10 | 0.14 | 0.10 |
| refbuf, divider, output buffer, PFD edges | 0.06, 0.03, 0.02, 0.02 | 0.11, 0.07, 0.03, 0.03 | 0.04, 0.02, 0.01, 0.01 |
| **total** | **14.02** | **21.86** | **12.48** |

OTA1's input noise at 1 MHz, its devices and the offset DAC together, is 10.8 / 10.7 /
9.2 nV/rtHz (devices alone 3.1 / 5.1 / 2.3); the front end's in-band gain
2 pi N (C_S + C_I1) / Q_D is 7.9 / 9.0 / 7.3 krad/V with Q_D 3.62 / 3.93 / 3.14 pC from the
converter run. The levels' gate nodes carry 25 / 20 pA/rtHz into SUM at ss (DIV / REF), kT/C
16.5 pA/rtHz. The plot `doc/plots/phase_noise_by_source_ss.png` (`tools/plot_noise.py`,
from the sign-off run's ss model bench `figures.pkl`) shows the sources at ss, the worst corner.

**Cause.** The front end: everything entering at OTA1's input rides on a gain of about
8 to 9 krad/V, because C_S + C_I1, every capacitance on SUM with the integrating capacitor
(about 240 pF at tt and 300 pF at ss, read from the sum-step bench, C_I1 56 pF at ss), is
large beside the 3.1 to 3.9 pC packet. OTA1's offset DAC pushes a
standing current through R_os at the input and dominates it at every corner; OTA1's own
input pair, the V_X buffer as its reference, the two levels (each set through devices and a
string of its own, so their noise does not cancel in the ratio) and kT/C follow. The outer
loop's and the edges' sources are each under 1.6 ps; the ring, suppressed by the wide inner
loop, 0.6 to 2.2 ps.

**Fix (the front end's redesign, an issue of its own).** As the plan's fourth revision sets
out: the noise gain lowered (C_S to at most about 2 C_I1, C_I1 / Q_D under 11 per volt, Q_D
raised with C_D 40 to 60 pF), OTA1 low-noise with an offset trim that carries no standing
current through a resistor at its input, OTA1's reference on filtered VCM, and ratiometric
packets (both set by one level through devices of one kind at the same instant). This
estimate, with the sources it names, is the starting figure of that work; the `jitter` row
and the front end's rows stand in `signoff/pending` until then.
