# Lock range: lock V_T predicted from the C_F table misses at ss

**Symptom.** To save a run a seed, the lock-range run took each seed's lock
V_T from its second count's run (level picked, C_F 16) moved by the C_F
table's ratio change at the picked code, through C_T, instead of a run at the
picked codes. Against that run (schematic, lock-range runs of commit 6a62c97,
16 seeds, predicted less run):

| corner | seed | level | C_F | trim gain | predicted | run | miss |
|---|---|---|---|---|---|---|---|
| tt | 3 | 13 | 6 | 0.906 | 359.99 mV | 363.23 mV | -3.24 mV |
| tt | 4 | 10 | 7 | 0.925 | 347.97 mV | 349.36 mV | -1.38 mV |
| tt | 1 | 13 | 9 | 0.921 | 354.90 mV | 354.34 mV | +0.56 mV |
| ss | 14 | 7 | 31 | 0.415 | 282.73 mV | 346.93 mV | -64.20 mV |
| ss | 10 | 9 | 4 | 0.792 | 343.98 mV | 332.57 mV | +11.41 mV |
| ss | 16 | 10 | 8 | 0.717 | 343.45 mV | 336.68 mV | +6.77 mV |

At ss the prediction alone read the worst margin as 22.7 mV (seed 14), where
that seed's run gives 58.1 mV; at tt 80.0 mV (seed 3) against 76.8 mV.

**Cause.** A seed's C_F step is not the table's, which is made without
mismatch: at ss the V_T the run moved from the second count was 0.39, 0.86 and
0.88 times the table's, at tt 1.04, 1.02 and 0.99 times. At ss a packet's end
level depends on its charge, and the common gates' mismatch moves it; the
calibration knows this (it scales the C_F step by the level step the two
counts measured, the trim gain), but the trim gain does not give the seed's
C_F step either (scaled by it, the misses are -11.8, -7.6 and -4.4 mV at tt,
-2.8, -5.9 and -8.9 mV at ss).

**Fix.** The prediction only orders the seeds: those whose predicted margin
lies within 6 mV of the worst are run at their picked codes, until the worst
margin is a run's, and once a run misses its prediction by more than 6 mV
every seed is run (`lockrange.to_confirm`, `confirm_worst`). At ss the first
run (seed 14) misses by 64 mV, so every seed runs there, as before; at tt the
runs of seeds 3 and 12 (misses -3.24 and -0.12 mV, `confirm_worst` on that
run's seeds, two at a time) give the worst margin, 76.8 mV, seed 3's. The row's figure is always a run's; the
seeds left predicted at tt could read high by their miss, 3.2 mV at most on the
three checked. `lockrange_confirmed_seeds` and
`lockrange_prediction_error_max_mv` print how many seeds ran and the largest
miss.
