# Shift staircase: a drift in time read as slope

**Symptom.** The nine-shift staircase stepped the divider's delay from -1 to +1 ns in one
direction, reading each shift 3 to 5 cycles after its step. Run up and back down at tt
(schematic, V_T 354.4 mV, three cycles dropped and one read after each step), the two readings
of a shift differed by 0.11 fC at +1 ns and by 0.95 fC at -1 ns, in proportion to the 8 to 72
cycles between them. The slope of the readings going up was 2.78 fC/ns, going down 3.22 fC/ns,
and of their means 3.00 fC/ns; the sign-off run's one-direction figure was 2.61 fC/ns. At ss the
first shift was read 7 and 8 cycles after the integrators' release, 0.12 to 0.16 fC above the
level the release's tail reaches some 11 cycles on.

**Cause.** The net charge per cycle drifts by about 0.014 fC a cycle at tt over the run, which
adds the drift times the cycles between shifts over the shift step (0.28 fC/ns) to a slope read
in one direction. Dropping fewer cycles is no cure: at ss the second cycle after a 0.25 ns step
still carries 2 to 12 fC, growing toward +1 ns, with the step's sign.

**Fix.** The staircase runs up and back down between guard shifts one step beyond either end,
so every shift is entered once by a step up and once by a step down of the same size, at times
symmetric about the turn; its charge is the mean of the two readings, which cancels a drift
linear in time and, to about 0.05 fC, a step's residue. Each step drops two cycles and reads
the third: from the same runs, the third cycle's means give 3.006 / 2.126 fC/ns at tt / ss
against 3.000 / 2.116 from the fourth; the second cycle's give 0.87 fC/ns at ss. The first
shift is read 11 cycles after the release. The largest difference of a shift's two readings is
printed (`conv_stair_updown_max_fc`). With that the run gives 2.99 / 2.16 fC/ns at tt / ss
(readings at most 0.93 / 0.69 fC apart), where the one-direction run gives 2.61 fC/ns at tt. It is
69 cycles long where it was 51, 2151 CPU seconds against 1569 at tt: one read cycle after two
dropped is the least that the residue at ss allows, and every shift is now read twice.

**Re-applied on `clvf_inner` (commit 2406381).** At ss_0p665v_125c (schematic, the staircase run
alone at the balance V_T of 379.95 mV from a balance run of commit fa22de4), the nine-shift
staircase up and back down gives 2.37 fC/ns, where the one-direction staircase of commit fa22de4
at the same V_T gives 2.58 fC/ns (the sign-off run of commit 1b39406: 2.58). Every shift's
reading going up lies below its reading going down, by 0.13 fC at -1 ns, whose two readings lie
furthest apart in time, up to 0.80 fC at +0.75 ns: at ss the difference follows the step's
direction rather than growing with time as a drift's would, and the mean cancels it as far as a
step up's residue and a step down's are equal and opposite. The one-direction run's first shift,
read inside the release's tail, stood 0.45 fC above the mean of the two readings. The run took
545 CPU seconds against 410 for the one-direction one. The loop bench's five shifts (0.5 ns
steps, guards at -1.5 and +1.5 ns; the same V_T and the nominal codes) give 2.24 fC/ns up and
back down against 2.61 in one direction, the readings up to 1.14 fC apart at +1 ns (0.80 fC at
most with the nine shifts' 0.25 ns steps), for 430 against 305 CPU seconds. The five-shift
figure, which no row reads (the model's cubic takes it), rests on a wider step's residue
cancelling between its two readings.
