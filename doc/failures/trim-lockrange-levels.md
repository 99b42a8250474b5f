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
about 17 fC a mV, the whole packet's 5 % a code of 10.9 mV. Through C_T's
1.5 pF that is 0.2 V of lock V_T a level at one sigma, far beyond the C_F trim's
+-6 %. The DIV packet is 3.33 pC at tt (SUM held, cycles 2 and 3); the bench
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

**Result.** RESULTS

**What is left.** LEFT
