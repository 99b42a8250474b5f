* outer_ctrl_mon: window monitor thresholds by a slow ramp
* CLK is the 250 MHz reference through refbuf from a 50 Ohm source with 24 ps
* (10-90 %) edges, a tanh of a sine so that the source sets no breakpoints.
* V_CTRL ramps from 20 mV below to 20 mV above the low threshold in 60 ns,
* then the same about the high one; LO and HI carry 2 fF each.
Vdd VDD 0 pwl(0 0 0.3n {vdd})
Vmon vmon 0 pwl(0 0 0.3n {vdd})
Bck ck_src 0 V = {vdd/2}*(1+tanh(58.3*sin(2*pi*250e6*(time-1e-9))))
Rck ck_src ck_pin 50
Xbc VDD 0 ck_pin clk refbuf
Vctl vctrl 0 pwl(0 {19/70*vdd-0.02} 2n {19/70*vdd-0.02} 62n {19/70*vdd+0.02}
+ 64n {51/70*vdd-0.02} 124n {51/70*vdd+0.02})
Xm vmon 0 clk vctrl lo hi ctrl_mon
Clo lo 0 2f
Chi hi 0 2f
* the ladder taps start settled: their 300 fF filters would take 50 ns
.ic v(xm.vth_lo)={19/70*vdd} v(xm.vth_hi)={51/70*vdd}
