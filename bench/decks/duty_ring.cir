* duty_ring.cir  Output buffer duty cycle behind the ring, one mismatch sample
* Stimulus: the ring at one band and control, started by an initial condition;
* V_CTRL and band levels from ideal sources, altered per point.
* Load: 30 fF on the buffer output; the divider's clock input as $div_ff fF on
* the ring output. Both subcircuits are this sample's copies, $suffix.
* Measured: duty cycle and frequency of the buffer output after the coupling
* capacitor's bias has settled.
Vdd    vdd   0 {vdd}
Vctrl  vctrl 0 0.35
Vb0    b0    0 0
Vb1    b1    0 0
Vb2    b2    0 0
Vb3    b3    0 0
Vb4    b4    0 0
Xring  vdd 0 vctrl b0 b1 b2 b3 b4 clk ring_vco$suffix
Cdiv   clk   0 ${div_ff}f
Xbuf   vdd 0 clk out outbuf$suffix
Cload  out   0 30f
.ic v(xring.n1)=0 v(xring.n2)=$vdd_ic
