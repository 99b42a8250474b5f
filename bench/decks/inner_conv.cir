* inner_conv: fv_conv packet charges, one packet at a time
* vref (code 8) makes V_X and VCM; V_TB is V_T0 through a second vbuf into
* 200 pF; SUM is held at VDD/2 by an ideal source. REF and DIV at 125 MHz,
* DIV 4 ns after REF, so no packet overlaps another; both 0/VDD through 50 Ohm
* with 20 ps edges, DIV high 0.8 ns. C_F trim code $code. Measures the SUM and
* V_TB currents.
Vvref VDDR 0 {vdd}
Vconv VDDC 0 {vdd}
Vdd   VDD 0 {vdd}
Ib1   0 ib1 10u
Ib2   0 ib2 10u
Vt0   t0 0 0
Vt1   t1 0 0
Vt2   t2 0 0
Vt3   t3 0 {vdd}
Xref  VDDR 0 vx vcm vt0 t0 t1 t2 t3 ib1 vref
Xbt   VDD 0 vt0 vtbo ib2 vbuf
Rtz   vtbo vtbd {0.5*res_scale}
Ctb   vtbd 0 {200p*cap_scale}
Vvtb  vtbo vtb 0
$ref
$div
$cf
Vl0   l0 0 0
Vl1   l1 0 0
Vl2   l2 0 0
Vl3   l3 0 {vdd}
Xc    VDDC 0 ref div vx vtb sum cf0 cf1 cf2 cf3 cf4 l0 l1 l2 l3 fv_conv
Vsum  sum 0 {vdd/2}
.nodeset v(xc.dq)=0 v(xc.rq)=0 v(xc.dqb)={vdd} v(xc.rqb)={vdd}
