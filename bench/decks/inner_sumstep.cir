* inner_sumstep: SUM's capacitance, OTA1's slew rate and SUM's recovery
* fv_conv with its clocks held low (packets off SUM, trim codes nominal) on
* loop_int, closed from 2 ns (FLLEN rises), OTA1's reference on an ideal V_X.
* A charge of $charge is pushed into SUM by a 60 ps current pulse at 6 ns: SUM's
* jump gives its capacitance, its decay the recovery time constant, and with a
* whole packet's charge the integrator's output gives OTA1's slew rate.
Vdd   VDD 0 {vdd}
Ib    0 ib 10u
Vx    vx 0 {vdd/2}
Vcm   vcm 0 {vdd/2}
Vtb   vtb 0 {vdd/2}
Vref  ref 0 0
Vdiv  div 0 0
$codes
Vfl   fl 0 pwl(0 0 2n 0 2.02n {vdd})
Vf0   f0 0 0
Vf1   f1 0 0
Vosen osen 0 0
Vig3  ig3 0 {vdd}
Vl0   l0 0 0
Vl1   l1 0 0
Vl2   l2 0 0
Vl3   l3 0 {vdd}
Xc    VDD 0 ref div vx vtb sum cf0 cf1 cf2 cf3 cf4 l0 l1 l2 l3 fv_conv
Xli   VDD 0 sum vx vcm ref 0 0 0 ig3 fl f0 f1 osen os0 os1 os2 os3 os4 os5
+ vctrl osc ib loop_int
Cl    vctrl 0 20f
Iq    0 sum pulse(0 $current 6n 10p 10p 50p 1)
.ic v(sum)={vdd/2} v(xli.v1)={vdd/2}
