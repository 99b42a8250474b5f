# Sign-off run over the 30 minutes CI aims at

**Symptom.** `.ci/run` on a clean clone took 112 minutes on 8 cores (commit
5533d00); the landing run of that version took 107, and the run of commit
e48277c 110 minutes (768 CPU minutes). CI aims at 30 minutes.

**Profile.** The three command benches at tt alone (`signoff sim` of `model`,
`loop` and `duty` side by side, commit 870d423, every ngspice process timed
by `/usr/bin/time`; CPU is user plus system time, schematic decks):

| runs at tt | ngspice runs | CPU minutes |
|---|---|---|
| model: lock range, 16 seeds x 4 runs + 4 scale runs | 65 | 62.8 |
| loop: settling run, 90 cycles in 7 segments + start runs | 9 | 31.3 |
| model: balance (2 runs) and nine-shift staircase on the core | 3 | 29.2 |
| loop: balance (2 runs) and five-shift staircase on the core | 3 | 21.8 |
| loop: transistor cycles | 4 | 15.5 |
| model: spur runs on the core (pump on, off, floor) | 3 | 13.3 |
| both: level trim, C_F trim, converter, sum step (each bench) | 25 | 32.6 |
| every other block run, both benches, and duty | 160 | 16 |
| **total at tt** | | **222** |

Wall times at tt with nothing else of the sign-off running: model bench 42
minutes, loop bench 45 minutes (presets 10 minutes, balance 5, then the
settling run 31 minutes, 1868 s). With ss and ff the sign-off is about 650
CPU minutes, 81 minutes of 8 cores if they were never idle.

**Cause.** Two things, neither a bench's waste:
- the settling run that the loop rows need (90 to 120 cycles of the core on
  transistors) is one serial ngspice process of 31 CPU minutes at tt, since no
  deck holding the core takes a step above 3.5 ps and the core costs about
  18 ms a step (`core-time-step.md`); with the presets it must follow, the
  loop bench's shortest path is about 46 minutes at one corner on an idle
  machine, whatever the number of cores;
- every run of the core or the converter costs 9 to 18 ms a step of CPU
  (400 to 680 BSIM-CMG devices at about 2.6 Newton iterations a step), and
  the lock range alone needs 64 runs a corner (16 seeds, each the
  calibration's offset run, two counts and the lock run).

**Attempts.**
1. One staircase run for the shift points instead of nine runs
   (`shift-staircase-split-packets.md`): the model bench's shift group from
   eleven core runs (two balance runs, nine shifts) to three.
2. Block runs side by side as their inputs allow (`blocks.schedule`), the
   model and duty benches at niceness 10 so the loop bench's chain runs first
   (no whole sign-off run was timed with and without it).
3. Latches held at their power-up state and leakage shunts, so the core's
   runs pass at their 3.5 ps step on the first try at tt and ss; a longer
   step was tried on the shift deck (5 and 10 ps, trap and gear, chgtol
   1e-17 and 1e-18) and either stopped at a clock edge or took more Newton
   iterations than the fixed 3.5 ps (`core-time-step.md`).

4. (Held back with the trial of commit a92eb0c, README section 1.1.) The
   packet scale once a bench, shared by the level trim and the lock range,
   and its level 8 / C_F 16 run taken as the level table's code 8; a seed's
   lock V_T predicted and only the seeds near the worst margin run at their
   codes (`lockrange-predicted-lock-vt.md`). At tt (schematic, lock-range run
   of commit 6a62c97 and `confirm_worst` of ddbbb9c on its seeds, two ngspice
   processes, the machine shared) the lock range took 3826 CPU seconds, where
   the same runs with every seed's lock run would have taken about 4937 (15
   lock runs of 89 s each at that load); at ss every seed still runs.

5. (Held back with the same trial.) The spur rows from a detector-and-pump
   bench and a converter bench instead
   of three runs of the whole core (`bench/spur.py`): 937 / 909 CPU seconds
   at tt / ff against the core runs' 1093 / 1137, the converter bench costing
   two thirds of a core run.

6. The shift staircase on `clvf_inner`, the core less the PFD, pump, outer
   filter and control monitor (generated from `clvf_core`): 850 against 1077
   CPU seconds for the loop bench's five shifts at tt, k within 0.002 fC/ns.
   In this version. The staircase going up and back down (DR-32, held back)
   costs more than that saves: 69 cycles against 51 for the nine shifts.

7. Every bench prints its ngspice processes' CPU seconds by run group
   (`cpu_s_*`), and `tools/cpu_table.py` turns a sign-off run's logs into a
   table. The trial's run of commit a92eb0c took 265 / 260 CPU minutes at
   tt / ss (README section 1.1): the lock range 82 / 78, the two staircases
   and balances 60 / 60, the settling run 38 / 38, with about 24 processes on
   the 8 cores, which inflates every count against the profile above.

8. The lock range's economy of attempt 4 taken into this version, with the
   bench's one packet scale a block run of its own that the level trim and
   the lock range share (`blocks.scale_option`, `lockrange_option`), and the
   lock-range and level-trim decks (converter, OTA1, vref and buffers, no
   ring) at a 5 ps step instead of 3.5 ps (`lockrange.LOCK_STEP_S`): on
   seed 3 at the count tap the net charge per cycle read 647.51 against
   647.65 fC at tt and 571.95 against 572.12 fC at ss (0.1 mV of lock V_T),
   for about a third less CPU; at ff both steps stop at the first clock edge
   and the retry at 0.7 of the step runs. A 5 ps step on the core's balance
   deck stopped at the first reference edge at tt and ff, so the core's decks
   stay at 3.5 ps. The lock range alone at ss (its C_F trim runs, the scale
   and 16 seeds, every seed run since the prediction missed by 64 mV; three
   ngspice processes; commit 4e404b3's benches) took 3410 CPU seconds and
   24 minutes; in the model bench at tt (`signoff sim ... model --corner
   tt_0p70v_25c`, same commit) 2580 CPU seconds with three seeds confirmed,
   against 4900 in the trial's run (attempt 7) and 3780 in the profile.
9. A transient of one command keeps only the vectors it writes (`.save`,
   `spice.saved_only`): the written data are the same to the last digit;
   68.1 against 62.0 CPU seconds on a lock-range deck and 372.6 against
   365.0 on an 11-cycle balance deck of the core (memory 234 against 21 MB).
   A settling segment prints every node at its end and keeps them all. The
   first version also saved only the first vector of the ring runs, whose
   control writes two vectors after each transient, so the ring-noise run
   stalled on every retry in the model bench at tt ('no such vector n3');
   now only a control of one transient command keeps just its vectors, and
   the ring-noise run gave the earlier figures to the last digit.
10. The model bench's balance a block run of its own: the staircase and the
   spur runs, which both start from its V_T, then run side by side instead of
   one after the other (the trial's chain of balance, staircase and spur took
   73 minutes of the model bench's 87 at nice 10), and the bench submits no
   more block runs than its workers, so a run whose inputs end late (the lock
   range) starts before the short ones queued after it.
11. The loop bench's level trim in a chain of its own beside the converter's,
   and its code-8 point taken from the packet scale's own run.

12. `.ci/run` of commit 0cd17e5 (attempts 8 to 11) on a clean clone, 8 cores:
   122 minutes, SIGNOFF FAIL, because the model bench at ff passed its own
   120-minute time-out; no faster than the run of e48277c. Sign-off started
   at 0 min; the loop benches ended at 59 / 60 / 94 min (tt / ss / ff), the
   model benches at 98 / 101 min and ff not at all. CPU seconds: loop 6560 /
   5858 / 9379, model 7982 / 8284 / (stopped), duty 95 / 96 / 108; at tt the
   lock range 3244, the settling run 2458, the cycles run 1723 (its first
   attempt stopped at 46.0 of 48.7 ns and the whole run went again at
   2.45 ps), the model's staircase 1141, spur 1080, the loop's balance and
   staircase 1020, the model's balance 627. What made it slow:
   - signoff starts eight commands at once, shortest time-out first: the
     three duty benches, the three model benches and two loop benches. The
     loop bench at ff waited 8 minutes for a duty bench, which at niceness 10
     under the model benches' load took that long for one CPU minute;
   - at niceness 10 the model bench's chains crawled while the loop benches
     ran: the C_F trim (three runs one after another) took 23 to 36 minutes,
     and the lock range, which waited for it, began its seeds only then; the
     ff balance pair took 63 minutes and the staircase after it 41;
   - at ff every core deck stops at 3.5 ps at the first reference edge (3.27
     ns; with 1 TOhm shunts or 50 Newton iterations as well) and runs at
     2.45 ps, and every lock-range deck stops at 5 ps (1 to 2.3 ns) and at
     3.5 ps (6.3 ns) and runs at 2.5 ps, so ff costs about 1.4 times tt; and
     the prediction missed there too, so every seed ran at its picked codes.
   Changes after it (commit 7aad440, not run whole inside this work): the duty
   bench no longer yields; the C_F trim's three runs side by side; the lock
   range's seeds start after the packet scale alone and take the C_F table
   when they need it; the model bench's chains (balance, staircase, spur,
   packet scale, C_F trim, lock range) run at niceness 5 and its short runs
   at 10, each ngspice process set by its run group (`spice.NICE_BY_GROUP`).
   These move work, not remove it: the whole sign-off is about 820 CPU
   minutes under load, over 100 minutes on 8 cores at any order.

13. `.ci/run` of commit 7aad440 (those changes) on a clean clone, stopped by hand
   at 60 minutes of the sign-off: the loop bench at ff started 4 minutes in
   (8 before), the model benches' C_F trims took 541 to 667 s (1379 to 2158
   before), their lock ranges began 11 to 18 minutes in (25 to 36 before) and
   the ff balance ended at 46 minutes (63 before); but with the model bench's
   six chains at niceness 5 the loop benches' settling runs took about 12
   minutes a segment of about 13 cycles (about 6.5 before), the tt run at its fourth of
   seven segments and the ff run at its second at 60 minutes, so the loop
   bench at ff would have ended past 120. Only the balance and the staircase,
   the model bench's one long serial chain, keep niceness 5 (commit after
   c2db236; not run whole inside this work).

14. The submissions of commits f358133 and e39368e (attempts 8 to 13) did not
   land: CI passed its 120 minutes. What the ff corner costs, read off the
   decks of those runs (schematic, one ngspice process each, machine idle):
   - every core deck at ff stops at 3.5 ps at 3.27 ns, where the converter's
     packets end (its D and R packet-end nodes rise at about 100 V/ns); the
     same deck runs past it at 2.8, 3.0, 3.2, 3.4, 3.6 and 4.0 ps, and whole
     (50 ns) at 3.29 ps in 377 CPU seconds. The stall belongs to where the
     time points fall at that edge, not to the step's size;
   - every 5 ps deck at ff (lock range, level and C_F trims, converter) stops
     at 1 to 2.3 ns, at 4.5 and 4.7 ps too, and the 3.5 ps retry stops at
     2.26 or 6.3 ns; at 3.3 ps three seeds' count decks of four and the C_F
     code 0 deck run whole (87 to 96 CPU seconds), the fourth stops at 2.25 ns;
   - at tt the transistor cycles run stops at 46.0 of 48.7 ns at 3.5 ps and
     runs whole at 3.29 ps (659 CPU seconds).
   So a stalled run is retried first at 0.94 of its step with the same
   options, then at 0.66 (it was 0.7) with the 1 TOhm shunt
   (`spice.SEGMENT_RETRIES`); an attempt whose operating point failed goes
   on to the next attempt with other options. At ff a core deck now costs
   about 1.06 of a 3.5 ps run where it cost 1.43 and more, and a 5 ps deck
   about 0.8 of its former cost.
   Beside it:
   - signoff starts eight commands at once and the ninth when one ends, and
     the ninth is the loop bench at ff. The order does not follow the benches'
     time-outs or their order in the configuration: a copy of the configuration
     with every command replaced by a 4-second sleep started the three duty
     benches first and the loop bench at ff ninth with the time-outs as they
     are, with loop 105 / model 110 / duty 115 minutes, with loop 30 / duty
     150, and with the benches listed in reverse. So the loop bench at ff waits
     for the first duty bench to end (about 4 minutes under the sign-off's
     load), and the time-outs stay as they were;
   - the loop bench's converter run leaves out its spur run (the loop bench
     never printed that figure; the lock V_T the calibration may take comes
     from the run in lock), and its level trim's packet scale leaves out the
     V_T-step run that only the lock range needs: one 40 ns and one 26 ns
     deck a corner, the first on the preset chain;
   - the lock range runs five seeds at once instead of three (at a niceness of
     10 they fill the cores the loop benches leave, and at the run's end the
     model bench at ff is alone), and once a prediction misses, every seed
     left goes to the pool at once instead of in batches.
   `.ci/run` of commit 4fb2c2e (those changes) on a clean clone, stopped by
   hand 43 minutes into the sign-off: the loop benches' settling runs began
   15.5 minutes in at tt and ss and took 7.5 to 8 minutes a segment; the loop
   bench at ff started 3.2 minutes in (its presets took 12 minutes, its
   balance 9, so its settling run began 25 minutes in), and its first
   settling segment stalled at 3.5 ps at 1.03 ns and
   at 3.29 ps at 9.4 ns and ran at 2.31 ps: 16 minutes for one of seven. At ff
   every 5 ps converter deck of both benches stalled at 5 and 4.7 ps (1.03 or
   2.1 ns in), and most ran at 3.3 ps. The model benches at niceness 10 had
   only their ring, balance, packet scale and C_F trim done at 43 minutes.
   So at ff a 5 ps deck now starts at 3.3 ps and a 3.5 ps deck at 3.29 ps
   (`spice.STALL_START`, `first_attempt`): each stall skipped saves an
   operating point (36 CPU seconds for the core at ff) and the run up to the
   stall; and a settling segment starts one attempt below the one the segment
   before it passed at (`first_rung`), never above the corner's first
   attempt. Both are fixed by corner and step, and the segments run one after
   another, so a deck's attempts are the same in every run.
   `.options klu` was measured again: the operating point of a core deck fell
   from 17.4 to 3.1 CPU seconds at tt and from 36 to 6 at ff, but a whole
   lock-range deck took 64.1 against 63.0 seconds and a 50 ns core deck 317
   against 329, with the same end voltages to 1e-8 V; not taken.

   `.ci/run` of commit d96eb9a (all of attempt 14) on a clean clone, 8 cores:
   104 minutes, the sign-off 102 of them, SIGNOFF OPEN with every failed row
   in `signoff/pending`; 772 CPU minutes (loop 100.9 / 90.8 / 145.2, model
   124.5 / 129.5 / 175.2, duty 1.8 / 1.9 / 2.1 at tt / ss / ff), the cores
   95 % busy on average. The loop bench at ff started 1.4 minutes in and
   ended 86 minutes in; the loop benches at tt and ss ended at 61, the model
   benches at 94 / 94 / 101. At ff every settling segment stalled at 3.29 ps
   (6 to 18 ns in) and ran at 2.31 ps, and the cycles run stalled at 3.29 and
   2.31 ps and ran at 1.75 ps; the settling run there read 72.9 ps where the
   run of e48277c, at 2.45 ps, read 49.6.

15. Spur rows from the detector-and-pump bench and the converter bench, the
   core's spur runs a make target; the lock range's prediction with the C_F
   step scaled to the seed and source-stepped starts refused
   (`trim-source-stepping.md`); settling segments that go on from a stall
   past 1 ns; the settling run from the integrators' release (110 cycles);
   the loop bench's balance and staircase on the fast biases. `.ci/run` of
   commit 06b08ed failed after 84 minutes (the loop bench at ff lost its
   first operating point, `ff-operating-point.md`; `inner_bandwidth` at ss,
   `inner-bw-ss-fast-bias.md`). `.ci/run` of commit 1b39406 on a clean
   clone, 8 cores: 45.9 minutes, the sign-off 44.7 of them, SIGNOFF OPEN with
   every failed row in `signoff/pending`; 340.8 CPU minutes (loop 46.4 /
   46.2 / 65.0, model 55.6 / 57.0 / 68.1, duty 0.8 / 0.8 / 0.9 at tt / ss /
   ff). The lock range took 81.5 (193.1 before), the settling run 72.9
   (135.6), the loop bench's balance and staircase 32.1 (66.0); the loop
   bench at ff ended 39.8 minutes after its start, the model benches 43 /
   43 / 45 minutes into the run. One run only: how much of the fall is the
   lock range's fewer third transients and how much fewer stalls on the
   fast biases is not separated.

**Now.** In the run of commit 1b39406 the sign-off is inside the
architecture's 400 CPU minutes and 60 minutes, and the loop bench's chain at
ff inside its 40 minutes, by 12 seconds; not inside the 30 minutes CI aims
at (`ci_time` in `signoff/pending`). What follows is the note as it stood
after attempt 14.

**Fix.** Partly: the sign-off now ends inside CI's 120 minutes (104 in the
run of d96eb9a), but not inside the 60 minutes and 400 CPU minutes of the
architecture, nor the 30 minutes CI aims at; the item stands in
`signoff/pending` as `ci_time`. With the cores 95 % busy the time is the CPU
time over eight, so only fewer CPU minutes shorten it. Where they are, from
that run: the lock range (193 CPU minutes, 88 at ff, every seed's three
transients at ss and ff, since the prediction misses there by up to 64 mV);
the settling run (136, 61 at ff, where no segment passes a step above
2.31 ps); the cycles run (70: at tt it stalls at 46 of 48.7 ns at 3.5 ps);
the loop bench's repeats of the model bench's balance and staircase at the
calibration's codes (66), which the model at the calibration's codes (DR-31)
would make the same runs as the model bench's. A core step near 6 ps, or a
device evaluation at half its cost, would halve most of it: Newton limiting
in the device model or a predictor in the simulator, neither of which the
project can change. What stalls the ff runs is not found: the node ngspice
names (REF_IN's pad, the V_X buffer's bias input) is the first node of its
deck after the supply and source nodes, whatever is switching, and 100 fF or
1 pF on the bias input (a lock-range deck at ff) leaves the stall where it
was, at 2.11 ns. Tolerances move a stall but do not remove it (decks of the
run of d96eb9a at ff and of the earlier runs above, one ngspice process
each): with `chgtol=1e-16` the core's balance deck, the packet scale's deck
and one seed's count deck ran
past their stalls at 3.5 and 5 ps (the count deck made at tt and run with
the ff models), but six seeds' lock-range decks of that run, two
settling segments, the cycles run and the converter's packet deck stalled
within 15 ns; with `abstol=1e-10 vntol=1e-5` only the balance deck ran past.

**Attempt 16** (sign-off run of commit 797564c, `.ci/run` on a clean clone, 8 cores): 49.0
minutes, the sign-off 47.4 and 346.8 CPU minutes. The model bench's balance and staircase now
wait for the calibration's inputs (DR-31) and the staircase runs up and back down (DR-32): the
model bench at ff ended last, its staircase retried at a shorter step after the balance at
about 28 minutes. The run of commit 6ec5612 before it (the faster V_X buffer, held back) took
48.4 minutes of sign-off and failed at ff (`vx-buffer-lockrange-ff.md`).
