# Converter with common-gate packets: charge slope k above 2.5 fC/ns

**Symptom.** The first converter's net charge per reference cycle moves with
the divider's timing: the shift bench (`measure_shift`, clvf_core at tt, V_T
forced, DIV shifted by -1, 0 and +1 ns) gives -119, -14 and +222 fC a cycle,
k = 170 fC/ns (local 235 fC/ns), against a limit of 2.5 fC/ns. With each
packet reaching SUM through its own common-gate device (attempt B below) the
same bench gives +1.9, +0.7 and -5.7 fC a cycle: k = 3.8 fC/ns, local
6.4 fC/ns on the late side, balance V_T 378.2 mV at tt. Still over the limit.

**Cause.** Every packet of the first converter ends with its b-plate on SUM,
so it takes C V_SUM at the end of its own transfer, and the other packet's
disturbance of SUM (7 pC on 280 pF, recovering in 4.5 ns) is still there. In
attempt B the DIV b-plate reaches SUM through an NMOS common gate and the REF
b-plate through a PMOS one, each biased by a replica so its b-plate stops
0.2 VDD from V_X (0.19 and 0.52 V at tt). A packet's charge then depends on
its own b-plate's end level, and SUM's disturbance reaches that level only
through the common gate's output conductance. With 0.14 V across it in weak
inversion the device's gm/gds is only about 25 (ASAP7 lvt, 20 nm), so a
15 mV disturbance of SUM still moves the other packet by some 0.6 mV, 12 fC.
With V_X from an ideal source the slope is about 2 fC/ns (screening deck,
fv_conv and OTA1 only): the rest comes through V_X, whose 15 mV sag under one
side's plate draw is still recovering when the other side's plates settle.
The phase information survives: the charge pulse into SUM grows by 3.74 pC
per ns of shift, the DIV packet, as it must.

**Changed next.** Attempt C: common gates of 40 nm (1400 fins, gm/gds up by
about a third at the same end current), and a local 400 pF reservoir on V_X
inside the converter, which halves the sag one side's draw leaves for the
other. See `conv-common-gate-long.md`.

Runs: `measure_shift` at tt, three points and the two balance runs, 16
cycles (24 for the first converter), 3.5 ps step; schematic (transistors). The common gates
also halve the packets (3.75 pC): loop_int's R_2 is scaled by 0.536 so the
inner loop keeps its gain, and C_T's slope against the packets is 1.9 times
the first converter's.
