# Staircase shift run: packets counted twice or not at all

**Symptom.** The first staircase run (one run of `clvf_core` stepping the
divider's delay through the shifts in turn, instead of one run a shift) read
cycles of +2.4 pC, -1.0 pC and -3.4 pC at tt around some changes of shift,
where the separate runs had read -5 to +0.2 fC (five shifts, V_T at 373.3 mV,
schematic). At ss, once those were gone, the read cycles after a 0.5 ns step
still carried -9.8 fC, then -1.1 fC (the spread of a point's two cycles 2.0 and
4.3 fC at +0.5 and +1 ns).

**Causes.**
1. The delay changed midway between two rising edges of DIV, which for a 50 %
   clock is its falling edge: moving the waveform later while it fell raised it
   again, a false rising edge and an extra DIV packet.
2. The cycles were read 3.6 ns after each reference edge, as in the separate
   runs; at -0.5 ns the divider's edge comes 3.5 ns after the reference edge,
   so a packet was still moving at the sample. In a run at one shift every
   cycle splits the same way and the sums are right; at a change of shift one
   cycle took part of a packet that the next did not.
3. At ss a step of shift leaves an error that falls about ninefold a cycle,
   slower than one dropped cycle allows.

**Fix.** The delay now steps in the middle of DIV's low phase (0.75 of a period
after its last rising edge, plus half the step), with steps of at most 0.5 ns;
the staircase's cycles are read 2.4 ns after each reference edge, after a +1 ns
packet has landed and before a -1 ns one starts; three cycles are dropped after
each step. Unit tests check that every read cycle holds one divider edge with
0.5 ns to spare, that the delay is steady across each falling edge, and that a
wider step is refused. With that, the five-shift staircase at tt gave the
separate runs' charges within 0.19 fC (k 2.68 against 2.79 fC/ns) and every
point's two cycles within 0.14 fC of each other (0.07 fC at ss).
