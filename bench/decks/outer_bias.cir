* outer_bias: current reference into 0.35 V loads
* EN rises from 100 ns to 120 ns; each output feeds a 0.35 V source, whose
* current is the output current.
Vdd VDD 0 pwl(0 0 0.3n {vdd})
Ven en 0 pwl(0 0 100n 0 120n {vdd})
Vcp  icp  0 0.35
Vota iota 0 0.35
Vbuf ibuf 0 0.35
Vref iref 0 0.35
Vmon imon 0 0.35
Xb VDD 0 en icp iota ibuf iref imon bias
