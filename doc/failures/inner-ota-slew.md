# loop_int: first integrator swamped by unaligned packets

Symptom: with the behavioural ring and only the inner loop closed, SUM swung
from 0.05 V to 0.65 V at every packet, V1 went above VDD and V_CTRL ran to
the rail and stayed there.

Cause: before the outer loop aligns DIV with REF, each packet (7 pC) arrives
alone. The class-A OTA output (0.9 mA sink) needs about 8 ns to move it,
so the summing node jumps by Q/C_D and the packets lost at the end of the
transfer differ for REF and DIV; the difference pushed V_CTRL one way.

Fix: a push-pull OTA output (NMOS gate ac-coupled to the PMOS gate) and
C_S = 120 pF from SUM to ground in loop_int, which holds a packet to about
50 mV until OTA1 moves it. The loop now stays in range and moves toward lock,
but the settling is slower and less damped than the small-signal design;
the rest of the story is in inner-loop-ringing.md and
loop-static-phase-offset.md, which the loop bench's settling run covers.
