* trim_vref: the sixteen V_T0 taps and V_X by a dc sweep of the tap code
* The code's bits follow the swept source Vcode (0..15) through B-sources; V_X
* carries a 2 mA dc load, about the packets' mean, and VT0 a 1 GOhm probe.
Vdd   VDD 0 {vdd}
Ib    0 ib 10u
Vcode code 0 0
Bt0   t0 0 V = {vdd}*(floor(v(code)+0.25) - 2*floor((v(code)+0.25)/2))
Bt1   t1 0 V = {vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
Bt2   t2 0 V = {vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
Bt3   t3 0 V = {vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
Xref  VDD 0 vx vcm vt0 t0 t1 t2 t3 ib vref
Ivx   vx 0 2m
Rprobe vt0 0 1G
