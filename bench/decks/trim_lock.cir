* trim_lock: the converter's balance on OTA1, one mismatch sample and its codes
* vref$suffix makes V_X and VCM (tap code 8); V_T is an ideal source at $vt,
* buffered by vbuf$suffix into V_TB as in clvf_core. REF and DIV at 250 MHz
* with aligned rising edges, 0/VDD through 50 Ohm with 20 ps edges, DIV high
* 0.8 ns. DIV level trim $level. SUM is held by OTA1 (INP on V_X, ostrim $os) on 40 pF with 240 pF
* from SUM to ground, as in loop_int; a servo with a 1 ms low-pass sets its dc
* point and is constant over the run. C_F trim $cf. Measures the drift of v1
* (net charge per cycle), V_X, V_T and V_TB.
Vdd   VDD 0 {vdd}
Ib1   0 ib1 10u
Ib2   0 ib2 10u
Ib3   0 ib3 10u
Vtz   tz 0 0
Vt3   t3 0 {vdd}
Xref  VDD 0 vx vcm vt0 tz tz tz t3 ib1 vref$suffix
Vvt   vt 0 $vt
Xbt   VDD 0 vt vtbo ib2 vbuf$suffix
Rtz   vtbo vtb {0.5*res_scale}
Ctb   vtb 0 {200p*cap_scale}
$ref
$div
$codes
Xc    VDD 0 ref div vx vtb sum cf0 cf1 cf2 cf3 cf4 l0 l1 l2 l3 fv_conv$suffix
Xo1   VDD 0 vx sum v1 ib3 os0 os1 os2 os3 os4 os5 ota1$suffix
Ci1   v1 sum {40p*cap_scale}
Cs    sum 0 {240p*cap_scale}
Eserv es 0 v1 0 1
Rlp   es esf 1meg
Clp   esf 0 1n
Rserv esf sum 100k
* the packets' latches start reset: without it the operating point can fail
.nodeset v(xc.dq)=0 v(xc.rq)=0 v(xc.dqb)={vdd} v(xc.rqb)={vdd}
