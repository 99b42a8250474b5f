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

**Fix.** Not found. A sign-off inside 30 minutes needs the settling run
below about 20 minutes, so a core step near 6 ps or a device evaluation at
half its cost: Newton limiting in the device model or a predictor in the
simulator, neither of which the project can change. The item stands in
`signoff/pending` as `ci_time`.
