# Level trim's step smaller with a fast common-gate bias

**Symptom.** With the common gates' biases made fast (40 uA replicas at 1/10
of the common gates behind 1.4 kOhm level dividers, 1.5 pF on each gate, about
2.5 ns), `lockrange.measure_level_ratio` at ss_0p665v_125c (schematic, codes
0, 8 and 15) gave a level step of -3.72 % of the ratio a code against -4.52 %
before, and the ratio at code 8 0.33 % against 1.05 % above one. The C_F trim
held (0.3454 against 0.3457 % a code, +-5.21 % either way) and the packets
moved by under 1 % (`inner.measure_converter`, ss: Q_D 3.933 against
3.912 pC, Q_F 3.472 against 3.476 pC).

**Cause.** Not the levels' dc: an operating point of the converter without
packets at ss puts the DIV gate 8.80 mV a code apart (8.99 before), 2.0 mV
higher at code 8. The gate now moves under each transfer: the b-plate's fall
of about V_X through the common gate's gate capacitance pulls a 1.5 pF gate
down by 7 mV (1.2 mV on the old 10 pF, tt, converter on OTA1), and it is
still some 1 mV low when the transfer ends, by an amount that depends on the
plate's swing and so on the code. The old figure was also read 5 cycles into
runs whose gate bias crept for 1.2 us (the DIV packet rose by about 6 % a
cycle at ss), so part of the difference may be the old bench's.

**Fix.** Not made within this change: the step stays inside the calibration's
measured-gain limits (0.70 of the nominal 5.3 %, limits 0.25 to 2), which
measures the step it uses. Restoring it needs a gate that holds under the
transfer and still settles in 20 ns: about 5 pF on some 0.5 kOhm, which takes
a replica of some 160 uA and a level source of about 0.3 kOhm, and a replica
current that does not move with the code (a resistor-fed replica then moves
the level by 1.6 mV a code).
