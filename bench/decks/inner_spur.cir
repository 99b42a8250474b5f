* inner_spur: fv_conv and loop_int in lock, REF and DIV edges aligned
* V_TB is a vbuf copy of $vtlock V (the lock value from the packet run), so the
* net charge per cycle is near zero; loop_int closes at 3 ns (code 8); clocks
* run from 1 ns, both through 50 Ohm with 20 ps edges.
* VCTRL carries its load in the core: 20 fF for the ring's control gates, the
* window monitor clocked by REF (its comparators' kickback is a 250 MHz load)
* and the wire. Measures VCTRL.
Vvref VDDR 0 {vdd}
Vdd   VDD 0 {vdd}
Ib1   0 ib1 10u
Ib2   0 ib2 10u
Ib3   0 ib3 10u
Vt0   t0 0 0
Vt1   t1 0 0
Vt2   t2 0 0
Vt3   t3 0 {vdd}
Xref  VDDR 0 vx vcm vt0 t0 t1 t2 t3 ib1 vref
Vlk   vtl 0 $vtlock
Xbt   VDD 0 vtl vtbo ib2 vbuf
Rtz   vtbo vtb {0.5*res_scale}
Ctb   vtb 0 {200p*cap_scale}
$ref
$div
Vcf0  cf0 0 0
Vcf1  cf1 0 0
Vcf2  cf2 0 0
Vcf3  cf3 0 0
Vcf4  cf4 0 {vdd}
Vl0   l0 0 0
Vl1   l1 0 0
Vl2   l2 0 0
Vl3   l3 0 {vdd}
Xc    VDD 0 ref div vx vtb sum cf0 cf1 cf2 cf3 cf4 l0 l1 l2 l3 fv_conv
Vfl   fl 0 pwl(0 0 3n 0 3.02n {vdd})
Vf0   f0 0 0
Vf1   f1 0 0
Vig   ig3 0 {vdd}
Vosen osen 0 0
Vos0  os0 0 0
Vos1  os1 0 0
Vos2  os2 0 0
Vos3  os3 0 0
Vos4  os4 0 0
Vos5  os5 0 {vdd}
Xli   VDD 0 sum vx vcm ref 0 0 0 ig3 fl f0 f1 osen os0 os1 os2 os3 os4 os5
+ vctrl osc ib3 loop_int
Cl    vctrl 0 20f
Xmon  VDD 0 ref vctrl lo hi ctrl_mon
Cw    vctrl 0 {wire_ff*1f}
.nodeset v(xc.dq)=0 v(xc.rq)=0 v(xc.dqb)={vdd} v(xc.rqb)={vdd}
