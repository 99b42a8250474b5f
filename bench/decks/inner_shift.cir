* inner_shift: the core's converter and first integrator against a shifted divider
* REF_IN: 250 MHz, 0/VDD from 50 Ohm with 30 ps edges and a pad's 50 fF, first
* rising edge at $ref_start. DIV: 250 MHz, 0/VDD through 100 Ohm with 20 ps edges,
* rising $shift after REF_IN at the pins. PLLEN = 0, PRE = 0, FLLEN = 1 (low
* for the first two cycles: the integrators start from reset), trims at
* their nominal codes (T 8, CF 16, OS 32, L 8), V_T forced at the VT pin to $vt.
* The inner loop is open: VCTRL loads 20 fF. Measures C_I1's output and SUM
* (the net charge into SUM, on C_I1 and C_S), V_X, V_TB and VCM. No node is
* preset but the latches (spice.py): the reset integrators hold a dc point.
Vdd   vdd 0 {vdd}
* tanh of a sine: no breakpoints to stall the step control; both held low
* until a quarter period before their first rising edge
$ref_source
Rrefs refsrc ref_in 50
Cpad  ref_in 0 50f
$div_source
Rdivs divsrc div 100
Cdiv  div 0 5f
Vvt   vt 0 $vt
$controls
* $core_note
$core
Cl    vctrl 0 20f
