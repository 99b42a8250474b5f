* spur_conv: converter and inner filter in lock, on the core's wiring
* REF_IN at 250 MHz from 50 Ohm with 30 ps edges and a pad's 50 fF through
* refbuf, first rising edge at $ref_start; DIV is a copy of the buffered REF,
* so REF's and DIV's edges are aligned and their packets coincide. vref, fv_conv,
* loop_int and the V_T buffer wired as in clvf_core: V_X with vref's own
* decoupling, V_TB with the series zero and 200 pF; static controls through
* 1 kOhm. V_T, the buffer's input, is forced: $vt_note. Bias currents ideal.
* VCTRL loads 20 fF (the ring's control input). FLLEN = 1 throughout; the
* integrators and V_CTRL start from presets (.ic). Measures VCTRL, VT, V_TB.
Vdd   vdd 0 {vdd}
$reference
Xrefbuf vdd 0 ref_in ref refbuf
Bdiv  divsrc 0 V = 'v(ref)'
Rdiv  divsrc div 10
Cdiv  div 0 5f
$controls
Ibota 0 ibota 10u
Ibbuf 0 ibbuf 10u
Ibref 0 ibref 10u
Xvref vdd 0 vx vcm vt0 T0 T1 T2 T3 ibref vref
Xconv vdd 0 ref div vx vtb sum CF0 CF1 CF2 CF3 CF4 L0 L1 L2 L3 fv_conv
Xint  vdd 0 sum vx vcm ref IG0 IG1 IG2 IG3 FLLEN F0 F1 OSEN OS0 OS1 OS2 OS3 OS4 OS5
+ vctrl osc ibota loop_int
$vt_source
Xvtbuf vdd 0 vt vtb ibbuf vbuf
Rtz   vtb vtbd {0.5*res_scale}
Ctb   vtbd 0 {200p*cap_scale}
Cring vctrl 0 20f
* the core's wire loads on these nets
Cw_ibota ibota 0 {wire_ff*1f}
Cw_ibbuf ibbuf 0 {wire_ff*1f}
Cw_ibref ibref 0 {wire_ff*1f}
Cw_vx    vx    0 {wire_ff*1f}
Cw_vcm   vcm   0 {wire_ff*1f}
Cw_vt0   vt0   0 {wire_ff*1f}
Cw_vtb   vtb   0 {wire_ff*1f}
Cw_sum   sum   0 {wire_ff*1f}
Cw_vtbd  vtbd  0 {wire_ff*1f}
$presets
