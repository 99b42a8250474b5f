# Loop model settles faster than the transistor settling run

**Symptom.** Against the settling run at tt (transistor core, behavioural ring and
divider, N = 19, 0.6 ns start error, 90 cycles) the loop model undershot to -140 ps
once and settled in about 40 cycles, while the transistors swung to -410 ps, +190 ps
and -70 ps: the largest per-cycle edge-error difference was 49.5 % of the start error.

**Cause.** The model took several inputs as typed constants or left them out:

- the packets were fixed charges, so the converter's charge slope k was zero; the two
  V_T trim runs of the same bench give k = 288 fC/ns at tt (2.85 pF x 3 mV over a
  29.7 ps change of static error), a phase path as strong as the frequency path near
  the inner bandwidth;
- OTA1's feedback factor was C_I1 / (C_I1 + C_D) = 0.67, leaving out the 240 pF on SUM
  (0.13 with it), so its closed-loop pole sat five times too high;
- the ring gain was the ring bench's local slope, 4.35 GHz/V, where the settling run's
  behavioural oscillator has 3.55 GHz/V above the lock point and 4.52 GHz/V below it;
- the PFD reset was 80 ps typed (126 ps measured), and R, C1, C2 and the bias
  currents were design values.

**Fix.** Every input now comes from a block bench at the corner (`model/params.py`):
k or the shift bench's table of net charge against dt, SUM's capacitance, both OTAs'
bandwidth and slew, the packet delay, the PFD reset, the pump currents scaled by the
bias block's own currents, and R, C1 and C2 fitted to an ac run of `lf_outer`
(`measure_lf_outer`). The edge model carries k as charge added at the second edge
of each pair, each packet as a first-order flow into SUM, OTA slew as a mode with
sub-steps, and a two-slope ring gain. The settling run regenerated at tt (15.2 ps
over the last 20 cycles, as before) against the model with the stand-in's two gains,
k = 288 fC/ns and OTA1's bandwidth set by SUM's recovery after a 7 pC packet into
`loop_int` alone (2.27 ns, 473 MHz) gives an edge-error difference of 25 % of the
start error (the first swing to -410 ps within 16 ps) and a V_T difference of 34 %
of the run's V_T excursion; with the OTA bench's 248 MHz into 20 pF instead, 35 %
and 51 %. The transistors
still ring longer than the model from the second swing on; the shift bench's table,
which holds how the net charge bends at large dt, is the next input to try. Two
further differences are known: the settling run's V_CTRL is 7.9 mV below its preset
at the first REF edge (its integrators start off their own equilibrium; started
there, the model's edge-error difference is 17 %), and the transistors ring as if
the zero were 10 to 20 % weaker (tau_z x 0.8 in the model gives 7 %), though
neither OTA comes near its slew rate in that run (0.15 V/ns at most).

With the same inputs the model's rows, now measured on the edge model by injection,
put the outer bandwidth at 6 kHz (the s-domain model agrees) and the inner bandwidth
at 24.6 MHz: k = 288 fC/ns turns the outer loop into the slow trim that the settling
run showed, where the typed model had given 0.73 MHz.

**Shift table taken point to point.** On the current converter at tt the shift
bench's nine points (-1 to +1 ns) fall by 6.4 fC overall (k = -3.4 fC/ns, charge
falling as DIV lags) but scatter by about 0.5 fC around that line, so neighbouring
points give slopes of +2.7 and -11 fC/ns either side of dt = 0. Interpolated point
to point, these kinks set the model's small-signal behaviour: inner bandwidth
7.4 MHz and outer peaking 17 dB by injection. The model now takes a least-squares
cubic through the points and k from their least-squares slope, with its sign (the
bench prints k's size): 23.3 MHz inner, 0.90 MHz outer and 4.2 dB of outer peaking
by injection, against 23.5 MHz, 0.88 MHz and 3.4 dB in the s-domain.
