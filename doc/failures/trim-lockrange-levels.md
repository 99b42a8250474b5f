# Lock range, third attempt: V_X out of the packets, a level trim for the common gates

**Symptom.** The lock-range row (worst margin of lock V_T inside the pump's
window over sixteen seeds, at least 20 mV) missed by far with the common-gate
converter: -526 mV at tt and -902 mV at ss (`trim-lockrange-vx-offset.md`).

**Cause, in figures.** Short `trim_lock` runs at tt (schematic, the sample
without mismatch but for one device at +20 mV of delvtrand, ostrim 32, C_F
code 16, V_T at the count tap, net charge per cycle into SUM; runs `sens_base`
on the converter before this change, `sens_new` after):

| device at +20 mV | moves | net charge, before | after |
|---|---|---|---|
| none (the sample's own balance) | | +62 fC | +15 fC |
| V_X buffer, input device | V_X +19.9 mV | +687 fC | +38 fC |
| V_X buffer, mirror device | V_X -11.5 mV | -375 fC | -19 fC |
| V_X buffer, output device | V_X +0.7 mV | +35 fC | |
| V_T buffer, input device | V_TB +20.5 mV | +30 fC | +32 fC |
| DIV common gate | V_L | -366 fC | -367 fC |
| DIV common gate's replica | V_L | +317 fC | +316 fC |
| REF common gate | V_H | +344 fC | +343 fC |
| REF common gate's replica | V_H | -288 fC | -287 fC |
| a reset switch (either side) | | below 0.1 fC | |

Against C_T's slope (1.46 pF from a 40 mV step of V_T; the bench's 10 mV step
gave 2.38 pF) V_X moved lock V_T 23 times its own move (34.6 pF per volt of
V_X; the earlier note's 13.5 came from the 10 mV slope). The reason: C_F's
a-plate swung from VSS to V_X while both b-plates reset to V_X, so the REF
packet was C_F (2 V_X - V_H), the DIV packet C_D V_L, and the levels V_L and V_H
come from dividers on VDD: 2 C_F + C_T + C_bD + C_bR is about 40 pF a volt of
V_X. The common gates' levels are the other half: each level is a difference of
two thresholds (gate and replica), 15 mV each, and moves the net charge by
14 to 18 fC a mV of threshold: at one sigma (21 mV a level) 0.36 pC, 11 % of the
DIV packet and 0.24 V of lock V_T through C_T's 1.5 pF, far beyond the C_F
trim's +-6 %. The DIV packet is 3.33 pC at tt (SUM held, cycles 2 and 3); the bench
read 2.29 pC, because it averaged OTA1's output over cycles in which it had
reached its rail, so its ratios were 1.45 times too large.

**Change.**
- C_F's a-plate (and every C_F trim step that is on) now resets to V_X and
  rises to VDD in transfer (a PMOS switch; the reset switch is a transmission
  gate). Both plates of every packet capacitor start from V_X, so V_X cancels
  from C_D's and C_F's packets: the REF packet is C_F (VDD - V_H), the DIV one
  C_D V_L, all three fractions of VDD, like the taps and the pump's window. V_X
  still reaches the net charge through C_T, C_bD and C_bR: 1.85 pF a volt
  (measured above), 19 times less than before, about 1.2 times V_X's move in
  lock V_T. The REF reset driver grows to the DIV one's size for the added
  950 PMOS fins.
- The DIV level V_L now comes from a 16-tap string (VDD/64 a tap, 10.9 mV at
  0.7 V, 50 uA as before) through a tree of transmission gates: the level trim
  L3..L0, code 8 nominal. One code moves the net charge by 177 fC, 5.3 % of
  the ratio (codes 7, 8 and 9 at tt: +15, -162, -338 fC); the C_F trim
  moves 13.5 fC a code (0.41 %, codes 0, 16, 31: -378, -162, +42 fC), so its
  +-16 codes cover 1.2 level codes. The string's tap 8 sits one tap lower than
  the old divider (0.2778 VDD): with the a-plate rising through a PMOS alone
  code 8 balanced 105 mV above the count tap, code 7 at it.
- The calibration (model/calibration.py, step 4) counts at level 8 and C_F 16
  first and sets the level code from that count at 5.3 % a step, then counts
  again and sets the C_F code as before. With the seeds' draws and the
  per-device figures above the sixteen seeds need level codes from -2.4 to
  +6.0 steps from 8 (a linear estimate; seeds 1, 3 and 4 measured +982, +989
  and +492 fC at code 8 against +996, +1058 and +463 fC estimated). The range,
  -8 to +7 codes, is about +-2.9 sigma of the two levels' mismatch.
- The lock-range bench runs the level step (a second count), reads the DIV
  packet from the current of an ideal source holding SUM on V_X (cycles 2 to 4,
  which must agree within 15 %), takes C_T's slope over 40 mV, and draws each
  block's offsets from its own stream of the seed, so a device added to one
  block leaves the others' draws. The seeds' samples therefore differ from
  the earlier notes' ones. The lock deck presets the packets' latches reset:
  without it seed 4's operating point failed at every retry ("trouble with
  node ib1").

**Result.** `measure_lockrange`, sixteen seeds, schematic, one ngspice
process a corner. ss was run twice: first with the C_F step at its nominal
size (bench 1f6eef6), then with it scaled by the measured level step
(7e917f8, step 5 of the calibration):

| corner | worst margin | seed | at level 8, C_F 16 | after the level step | DIV packet | C_T's slope | bench at |
|---|---|---|---|---|---|---|---|
| tt 0.70 V 25 C | +76.4 mV | 11 | -553.6 mV | +27.6 mV | 3.21 pC | 1.53 pF | fb66916 |
| ss 0.665 V 125 C, nominal C_F step | +23.8 mV | 8 | -477.8 mV | -32.6 mV | 3.27 pC | 1.61 pF | 1f6eef6 |
| ss 0.665 V 125 C, scaled C_F step | +36.6 mV | 8 | -477.8 mV | -32.6 mV | 3.27 pC | 1.61 pF | 7e917f8 |

The tt run was made before the bench's last three changes (DIV packet through
OTA1's output over cycles 2 and 3, which agreed within 5 % at tt; net charge
over all cycles after the first; C_F step not scaled): read again from its own
waveforms over the last three cycles, its worst margin is 71.0 mV (seed 11);
its level steps measured close to nominal, so the scaling would have changed
little. One seed a corner has an OTA1 offset beyond ostrim's reach (`*`, OSC
never changes) and still locks.

tt (lock V_T in mV; the count tap is 353.3 mV, the window 260..440 mV):

| seed | ostrim | level count | level | C_F count | C_F | lock V_T at L8, CF16 | after the level step | lock V_T | margin |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 39 | 653 | 14 | 488 | 22 | -289 | 400 | 346.7 | 86.7 |
| 2 | 55 | 495 | 8 | 495 | 19 | 373 | 373 | 347.5 | 87.5 |
| 3 | 9 | 654 | 14 | 493 | 20 | -294 | 379 | 342.5 | 82.5 |
| 4 | 31 | 576 | 11 | 494 | 19 | 32 | 376 | 348.9 | 88.9 |
| 5 | 35 | 539 | 9 | 512 | 10 | 187 | 300 | 349.6 | 89.6 |
| 6 | 60 | 523 | 9 | 496 | 18 | 254 | 368 | 348.6 | 88.6 |
| 7 | 22 | 503 | 8 | 503 | 14 | 338 | 338 | 357.9 | 82.1 |
| 8 | 40 | 608 | 12 | 500 | 16 | -102 | 350 | 349.5 | 89.5 |
| 9 | 63* | 558 | 10 | 503 | 14 | 109 | 340 | 357.4 | 82.6 |
| 10 | 42 | 552 | 10 | 498 | 17 | 133 | 362 | 352.8 | 87.2 |
| 11 | 31 | 460 | 6 | 515 | 8 | 518 | 288 | 363.6 | 76.4 |
| 12 | 15 | 557 | 10 | 503 | 14 | 111 | 340 | 357.5 | 82.5 |
| 13 | 15 | 559 | 10 | 504 | 14 | 104 | 336 | 350.9 | 89.1 |
| 14 | 23 | 446 | 6 | 492 | 20 | 579 | 384 | 356.0 | 84.0 |
| 15 | 39 | 578 | 11 | 496 | 18 | 25 | 367 | 348.9 | 88.9 |
| 16 | 42 | 569 | 11 | 489 | 22 | 62 | 398 | 341.2 | 81.2 |

ss, nominal C_F step (count tap 335.7 mV, window 260..405 mV):

| seed | ostrim | level count | level | C_F count | C_F | lock V_T at L8, CF16 | after the level step | lock V_T | margin |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 41 | 636 | 13 | 519 | 6 | -218 | 257 | 325.8 | 65.8 |
| 2 | 51 | 495 | 8 | 495 | 19 | 353 | 353 | 334.9 | 70.1 |
| 3 | 16 | 633 | 13 | 519 | 6 | -207 | 255 | 324.8 | 64.8 |
| 4 | 34 | 571 | 11 | 499 | 17 | 47 | 340 | 332.3 | 72.3 |
| 5 | 47 | 524 | 9 | 507 | 12 | 235 | 306 | 326.0 | 66.0 |
| 6 | 60 | 522 | 9 | 498 | 17 | 245 | 340 | 332.2 | 72.2 |
| 7 | 28 | 509 | 8 | 509 | 11 | 296 | 296 | 337.3 | 67.7 |
| 8 | 49 | 557 | 10 | 526 | 3 | 103 | 227 | 283.8 | 23.8 |
| 9 | 56 | 557 | 10 | 506 | 13 | 101 | 309 | 332.3 | 72.3 |
| 10 | 44 | 538 | 9 | 517 | 7 | 180 | 264 | 317.7 | 57.7 |
| 11 | 40 | 471 | 7 | 490 | 21 | 450 | 373 | 340.8 | 64.2 |
| 12 | 22 | 548 | 10 | 507 | 12 | 137 | 306 | 331.4 | 71.4 |
| 13 | 20 | 554 | 10 | 510 | 11 | 115 | 292 | 319.8 | 59.8 |
| 14 | 63* | 476 | 7 | 486 | 23 | 433 | 390 | 370.7 | 34.4 |
| 15 | 43 | 581 | 11 | 508 | 12 | 4 | 303 | 335.2 | 69.8 |
| 16 | 51 | 548 | 10 | 511 | 10 | 139 | 290 | 327.0 | 67.0 |

At ss the two trims move the ratio less than at tt, and by different amounts a
seed, but by the same fraction for both trims in a seed: from the seeds' own
runs a C_F code moved 4.3, 7.0, 9.7 and 11 fC (seeds 14, 8, 10, 1; 13.5 fC at
tt) and a level code 70, 100, 135 and 153 fC (177 fC at tt), 0.32/0.40,
0.52/0.56, 0.72/0.76 and 0.81/0.86 of their tt sizes. With the nominal step the
C_F count left part of the error: seed 8 counted +5.2 % after its level step,
the C_F trim took 13 codes and moved 91 fC of the 170 fC, and lock sat 52 mV
below the count tap. A likely cause is that at 125 C the common gates'
subthreshold settling does not reach its level within the transfer, so a
packet's end level depends on its charge; it was not isolated. The
calibration now divides the C_F step by the level step's measured fraction
(the two counts it already makes give it; held within 0.25..2).

ss, C_F step scaled by the measured level step (trim gain):

| seed | ostrim | level count | level | C_F count | trim gain | C_F | lock V_T at L8, CF16 | after the level step | lock V_T | margin |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 41 | 636 | 13 | 519 | 0.88 | 5 | -218 | 257 | 332.6 | 72.5 |
| 2 | 51 | 495 | 8 | 495 | 1.00 | 19 | 353 | 353 | 334.9 | 70.1 |
| 3 | 16 | 633 | 13 | 519 | 0.86 | 5 | -207 | 255 | 331.6 | 71.6 |
| 4 | 34 | 571 | 11 | 499 | 0.91 | 17 | 47 | 340 | 332.3 | 72.3 |
| 5 | 47 | 524 | 9 | 507 | 0.64 | 10 | 235 | 306 | 335.9 | 69.1 |
| 6 | 60 | 522 | 9 | 498 | 0.91 | 17 | 245 | 340 | 332.2 | 72.2 |
| 7 | 28 | 509 | 8 | 509 | 1.00 | 11 | 296 | 296 | 337.3 | 67.7 |
| 8 | 49 | 557 | 10 | 526 | 0.58 | 0 | 103 | 227 | 296.6 | 36.6 |
| 9 | 56 | 557 | 10 | 506 | 0.96 | 13 | 101 | 309 | 332.3 | 72.3 |
| 10 | 44 | 538 | 9 | 517 | 0.79 | 5 | 180 | 264 | 329.5 | 69.5 |
| 11 | 40 | 471 | 7 | 490 | 0.72 | 23 | 450 | 373 | 327.9 | 67.9 |
| 12 | 22 | 548 | 10 | 507 | 0.77 | 11 | 137 | 306 | 337.9 | 67.2 |
| 13 | 20 | 554 | 10 | 510 | 0.83 | 10 | 115 | 292 | 325.2 | 65.2 |
| 14 | 63* | 476 | 7 | 486 | 0.38 | 31 | 433 | 390 | 348.8 | 56.2 |
| 15 | 43 | 581 | 11 | 508 | 0.92 | 12 | 4 | 303 | 335.2 | 69.8 |
| 16 | 51 | 548 | 10 | 511 | 0.70 | 8 | 139 | 290 | 339.1 | 66.0 |

ff 0.735 V -40 C (bench 7e917f8, scaled C_F step; count tap 371.0 mV, window
260..475 mV): the decks solve there. The run did not finish before this note:
seeds 1 to 12, read from the run's own waveforms with the bench's readings
(DIV packet 3.17 pC, C_T's slope 1.25 pF), lock at 362 to 377 mV, margins 98.0
(seed 7) to 107.2 mV; the ratio at level 8 and C_F 16 spread from 0.939 to
1.286. Seeds 13 to 16, from a second run of the
bench on those seeds alone (same DIV packet and slope): margins 101.5, 106.4,
104.0 and 92.3 mV (seed 16), levels 10, 6, 11, 10. Over the sixteen seeds the
worst ff margin is 92.3 mV (seed 16), from two runs, not one.

**The converter's other figures** (tt, schematic, before = the converter
without this change, after = this one). Shift runs of clvf_core (the shift
bench's deck and reading, balance pair 4 mV apart, then -1, 0 and +1 ns):
balance V_T 373.3 -> 354.3 mV, charges -0.45, +0.02, -5.12 -> +1.54, 0.00,
-3.46 fC, k from the three points 2.34 -> 2.50 fC/ns (the limit is 2.5; the
late side's slope 5.1 -> 3.5 fC/ns, the early side's 0.5 -> 1.5), C_T's
charge 1.525 -> 1.528 fC a mV. The nine-point run was not made. Converter run
(`measure_converter`): DIV packet on an ideal SUM 3.78 -> 3.64 pC, V_X's sag
under the packets 6.5 -> 0.7 mV, untrimmed ratio error -0.99 -> -0.14 %,
converter spur -39.7 -> -43.3 dBc, power of converter plus vref 0.17 + 1.79 ->
0.81 + 0.56 mW (the REF packet's charge now comes from VDD, not through the
V_X buffer).

**What is left.**
- With the scaled step, ss holds 16.6 mV over the row (seed 8, whose C_F code
  reached 0: at its trim gain of 0.58 the C_F trim's reach is short). The tt
  run predates the scaled step. A third count after the C_F trim (2 us more of
  start-up), or common gates with more current at the end of their transfer
  so that the trims keep their tt steps at ss, would widen it; neither is tried.
- ff: sixteen seeds came from two runs (above); one whole run is still to make.
- k from three points sits at its limit (2.50 fC/ns); the nine-point shift
  run of this converter is still to make.
- The common gates' bias nodes settle with 1.2 us (10 pF, 120 kOhm), longer
  than the bench's 26 ns runs: the net charge per cycle still drifts by a few
  fC a cycle at the end of a run (the last three cycles are read).
- Since this note, the model and loop benches run `measure_level_ratio` as
  their `level_trim` block run, so their calibration takes the level table,
  and the loop's presets set the L pins.
