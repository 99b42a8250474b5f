* ring_tune.cir  Ring frequency and supply power at one band and control
* Stimulus: ideal V_CTRL and band levels, altered per point by the control block.
* Load: divider clock input and output-buffer coupling as $load_ff fF on OUT.
* Measured: frequency of OUT over whole periods and the mean supply current.
Vdd    vdd   0 {vdd}
Vctrl  vctrl 0 0.35
Vb0    b0    0 0
Vb1    b1    0 0
Vb2    b2    0 0
Vb3    b3    0 0
Vb4    b4    0 0
Xring  vdd 0 vctrl b0 b1 b2 b3 b4 out ring_vco
Cload  out 0 ${load_ff}f
.ic v(xring.n1)=0 v(xring.n2)=$vdd_ic
