* inner_convlock: fv_conv in lock on an OTA1 integrator
* vref (code 8) makes V_X and VCM; V_TB is V_T0 through a second vbuf into
* 200 pF. REF and DIV at 250 MHz with aligned rising edges, both 0/VDD through
* 50 Ohm with 20 ps edges, DIV high 0.8 ns. SUM is held by OTA1 (reference input
* on V_X, offset code 32) on 40 pF with 240 pF from SUM to ground, as in loop_int; a
* servo with a 1 ms low-pass sets its dc point (it cancels the switches'
* leakage) and is constant over the run. Measures the drift of v1 (net charge
* per cycle), V_X and the supply currents.
Vvref VDDR 0 {vdd}
Vconv VDDC 0 {vdd}
Vdd   VDD 0 {vdd}
Ib1   0 ib1 10u
Ib2   0 ib2 10u
Ib3   0 ib3 10u
Vt0   t0 0 0
Vt1   t1 0 0
Vt2   t2 0 0
Vt3   t3 0 {vdd}
Xref  VDDR 0 vx vcm vt0 t0 t1 t2 t3 ib1 vref
Xbt   VDD 0 vt0 vtbo ib2 vbuf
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
Xc    VDDC 0 ref div vx vtb sum cf0 cf1 cf2 cf3 cf4 l0 l1 l2 l3 fv_conv
Vos0  os0 0 0
Vos1  os1 0 0
Vos2  os2 0 0
Vos3  os3 0 0
Vos4  os4 0 0
Vos5  os5 0 {vdd}
Xo1   VDD 0 vx sum v1 ib3 os0 os1 os2 os3 os4 os5 ota1
Ci1   v1 sum {40p*cap_scale}
Cs    sum 0 {240p*cap_scale}
Eserv es 0 v1 0 1
Rlp   es esf 1meg
Clp   esf 0 1n
Rserv esf sum 100k
.nodeset v(xc.dq)=0 v(xc.rq)=0 v(xc.dqb)={vdd} v(xc.rqb)={vdd}
