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
`loop_int` alone (2.3 ns, 490 MHz) gives an edge-error difference of 25 % of the
start error (the first swing to -410 ps within 16 ps) and a V_T difference of 34 %
of the run's V_T excursion; with the OTA bench's 248 MHz into 20 pF instead, 35 %
and 51 %. The transistors
still ring longer than the model from the second swing on; the shift bench's table,
which holds how the net charge bends at large dt, is the next input to try.
