* inner_spur: fv_conv and loop_int in lock, REF and DIV edges aligned
* V_TB is a vbuf copy of $vtlock V (the lock value from the packet run), so the
* net charge per cycle is near zero; loop_int closes at 3 ns (code 8); clocks
* run from 1 ns, both through 50 Ohm with 20 ps edges.
* VCTRL loads 20 fF (ring control input). Measures VCTRL.
Vvref VDDR 0 {vdd}
Vdd   VDD 0 {vdd}
Ib1   0 ib1 10u
Ib2   0 ib2 10u
Ib3   0 ib3 10u
Vt0   t0 0 0
Vt1   t1 0 0
Vt2   t2 0 {vdd}
Xref  VDDR 0 vx vcm vt0 t0 t1 t2 ib1 vref
Vlk   vtl 0 $vtlock
Xbt   VDD 0 vtl vtbo ib2 vbuf
Rtz   vtbo vtb {0.5*res_scale}
Ctb   vtb 0 {200p*cap_scale}
$ref
$div
Xc    VDD 0 ref div vx vtb vcm sum fv_conv
Vfl   fl 0 pwl(0 0 3n 0 3.02n {vdd})
Vf0   f0 0 0
Vf1   f1 0 0
Vig   ig3 0 {vdd}
Xli   VDD 0 sum vcm 0 0 0 ig3 fl f0 f1 vctrl ib3 loop_int
Cl    vctrl 0 20f
.nodeset v(xc.dq)=0 v(xc.rq)=0 v(xc.dqb)={vdd} v(xc.rqb)={vdd}
