* inner_lock: the inner loop closed around the behavioural ring and divider
* REF 250 MHz through 50 Ohm; vref code 4 gives V_X, VCM and V_T0, V_TB is V_T0
* through a vbuf; loop_int at code 8 is held open (V_CTRL mid) until $tclose,
* where the ring starts off by the bench's offset. Measures DIV and VCTRL.
.include "$behav"
Vvref VDDR 0 {vdd}
Vdd   VDD 0 {vdd}
Ib1   0 ib1 10u
Ib2   0 ib2 10u
Ib3   0 ib3 10u
Vt0   t0 0 0
Vt1   t1 0 0
Vt2   t2 0 {vdd}
Xref  VDDR 0 vx vcm vt0 t0 t1 t2 ib1 vref
Xbt   VDD 0 vt0 vtbo ib2 vbuf
Rtz   vtbo vtb {0.5*res_scale}
Ctb   vtb 0 {200p*cap_scale}
$ref
Xvco  VDD 0 vctrl div behav_vcodiv ndiv=$ndiv ph0=0.25 $params
Cdv   div 0 2f
Xc    VDD 0 ref div vx vtb vcm sum fv_conv
Vfl   fl 0 pwl(0 0 $tclose 0 {$tclose+20e-12} {vdd})
Vf0   f0 0 0
Vf1   f1 0 0
Vig   ig3 0 {vdd}
Xli   VDD 0 sum vcm 0 0 0 ig3 fl f0 f1 vctrl ib3 loop_int
Cl    vctrl 0 20f
.nodeset v(xc.dq)=0 v(xc.rq)=0 v(xc.dqb)={vdd} v(xc.rqb)={vdd}
