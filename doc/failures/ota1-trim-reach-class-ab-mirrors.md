# OTA1's offset trim out of reach at a mismatch seed with a mirrored gate bias

**Symptom.** With OTA1's class-AB gate biased from a diode fed through two
mirrors (IB to a PMOS reference, 10x to the diode, 13.5x to the output
device), the lock-range bench at ss_0p665v_125c (schematic, seeds 8 and 11)
found OTA1's comparator never changing over the 64 trim codes at both seeds
(ostrim 63). Its offset sweep (`lockrange._offset_sweep`) gave OTA1's
open-loop output 0.265 V at code 63 at seed 8, under VCM (0.332 V), where
the old circuit reached 0.388 V and crossed at code 49.

**Cause.** Two things. The new devices stood in the middle of the cell, and a
sample draws its threshold offsets in file order, so every later device's
draw had moved: seed 8 was another OTA1. With the new devices placed last
(draws of the old devices as before) seed 11 crosses at 34 (40 before) and
seed 3 at 17 (16), but seed 8 still does not: the bench gives every device
the same threshold sigma whatever its size, so each of the three mirror pairs
spreads the output stage's standing current, and at seed 8 it grows until
the PMOS cannot lift the open-loop output to VCM.

**Tried.** The diode fed by a resistor from VDD (one pair, as the old circuit
with IB): seeds 8, 11 and 3 cross at 40, 42 and 14 and the output reaches
0.53 V, but the trim's step grew 10 % at ss (2.18 against 1.99 mV) and OTA1's
operating point at code 63 failed at ff_0p735v_m40c (gmin and source
stepping). Not kept.

**Left.** The mirrored bias is kept (all block rows met at every corner);
seed 8 at ss sits outside the trim's reach, as one seed a corner did before.
The lock range at ss still holds at those two seeds (see the README). A bias
taken from IB's own diode through a buffer would keep one pair.
