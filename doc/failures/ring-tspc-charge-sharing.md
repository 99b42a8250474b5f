# Divider cells 3 and 4 stuck by charge sharing

**Symptom.** The first divider netlist divided by 4 and 8 instead of N. Cells 1
and 2 toggled, cell 3 never did, and its output node sat at mid-supply.

**Cause.** In each true single-phase flop the clock PMOS of the first stage sat
at the supply end of the pull-up stack. While the clock was low the internal
stack node charged to VDD. After the rising edge the flop's own output turned
the data PMOS on, and that stored charge reached the first-stage output through
it. The evaluate stage then partly discharged the precharged node and the
output stage fought itself. Slow clock edges from the small inverter that
drives the next cell made it worse.

**Fix.** The clock PMOS now sits next to the first-stage output in every flop,
so no stack charge can reach the output while the clock is high, and the
inverter that clocks the next cell is sized up (8, 6, 4 and 2 fins) for sharp
edges. The chain then divides by every N from 13 to 19 at 1.1 times the ring's
top frequency.
