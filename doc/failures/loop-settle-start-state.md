# Settling run: the undershoot came from its start state

**Symptom.** In the validation run's settling run at tt (transistor core,
behavioural ring and divider, nominal codes, 0.6 ns start) the divider's error
grew from 575 to 825 ps over two cycles, swung to -936 ps by cycle 12 and
decayed over some 50 cycles (197.6 ps over the last 20 of 90); the loop model,
fitted to the same corner's block runs, swung to -150 ps (`model_error_pct`
144.8 %). The ten transistor cycles of `clvf_top`, started only 22 ps off,
showed a mean error of -407 ps.

**Cause.** Three presets put the core off its own state at the first step, and
each left charge on SUM's 280 pF that the type-2 inner loop reads as phase
(one packet, 3.78 pC, is a whole reference period):

- the converter's DIV phase generator: with both clocks low the operating point
  held its latch at its metastable point (`dq` 0.32 V, `dqb` 0.31 V); it
  resolved after the start into a transfer, a packet nobody sent;
- OTA1 and OTA2 were solved with their outputs held by the presets of v1 and
  V_CTRL, so their output stages started off balance. OTA1's class-AB gate
  (`g6`, 200 kOhm and 1 pF) came out 28 mV high and took hundreds of ns to
  return; meanwhile OTA1's offset stood 2 to 2.4 mV lower (SUM 3.5 to 4.1 mV
  below V_X, against 1.7 mV in lock), and the charge that left C_S moved v1 by
  (1 + C_S / C_I1) = 6.75 times that: some 0.6 ns of phase, relaxing with
  the gate's time constant;
- V_X started at its unloaded level, 3.9 mV above its level under the packets,
  and SUM followed it down once the packets ran.

Short scratch runs at tt (12 to 30 cycles, the same start) took
the causes apart: with the latch reset alone the first cycle's growth fell from
228 to 34 ps and the swing stayed at -889 ps; with the OTAs at their reset state
as well, -296 ps; with SUM, V_X and V_TB at the balance runs' lock levels and v1
at OTA2's own balance as well, the error fell from 585 ps to -8 ps at cycle 11
with no undershoot. The same run from a 0 ps start, before the fix, swung to
+285 and -776 ps: the start, not the phase error, drove the swing. A bench
with OTA1 in loop_int taking ideal packet-sized charge pulses 0.6 ns apart
(no converter, reset start) showed no such offset, nor did the shift runs,
whose integrators start from reset.

**Fix.** The settling run starts from a consistent state, all from block runs
at the corner (`bench/loop.py`): both phase generators' latches reset; the OTAs'
own nodes from an operating point of the same deck with the integrators in
reset (each OTA closed on itself, as the logic starts it), with v1 at OTA2's
balance from it; SUM, V_X (and its decoupling) and V_TB at the means of the
balance runs on the core, V_TB along their line to the balance V_T. The model
needed none of this: with the start fixed, the run at nominal codes (30 cycles)
against the model gives an edge-error difference of 24.0 % of the start error
(was 127.8 % on the same 30 cycles) and 58.3 % of V_T's 1.5 mV excursion; the
V_CTRL excursions agree within 3 mV over the first four cycles.

**Left.** The transistors settle to about +60 ps at cycle 29 and drift on,
where the model undershoots to -148 ps and returns: the inner loop's phase
equilibrium holds any charge the start leaves on SUM (30 fC is 32 ps). One such
charge was found after this run: OTA1 and OTA2 started at their reset state
move SUM on their own once released. In the SUM step bench's deck run to
300 ns with no charge step at all, SUM rises by 0.50 mV within 14 ns of the
integrators' release at tt and falls back over some 300 ns (0.13 mV left at
300 ns); at ss it rises by 0.64 mV, crosses zero at about 200 ns and stands at
-0.40 mV at 300 ns. On 240 to 290 pF that is 120 to 185 fC, 125 to 195 ps of
divider phase, over the settling run's first 50 to 75 cycles: the same
time scale as the tail the model misses. The SUM step bench's `sum_tail_uv`
(512 uV at tt) is this release transient, not OTA1's response: with it taken
out, OTA1 leaves 1.6 % (tt) and 5.6 % (ss) of a 0.5 pC step on SUM 20 ns on.
