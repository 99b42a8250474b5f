* outer_vt_ripple: detector and pump in lock, with V_T's real load
* REF_IN at 250 MHz from 50 Ohm with 30 ps edges and a pad's 50 fF through
* refbuf, first rising edge at $ref_start; DIV is a copy of the buffered REF,
* so the PFD sees aligned edges, as in lock. cpump (PLLEN = 1, normal gear)
* into lf_outer; V_T and C1 start at $vt (.ic) and float. V_T drives the V_T
* buffer, whose output V_TB carries the core's series zero and 200 pF and the
* converter's sampling: fv_conv at nominal codes (C_F 16, level 8) on the same
* REF and DIV, V_X and SUM held at VDD/2. Bias currents ideal. Measures V_T,
* V_TB and REF.
Vdd   vdd 0 {vdd}
$reference
Xrb   vdd 0 ref_in ref refbuf
Bdiv  divsrc 0 V = 'v(ref)'
Rdiv  divsrc div 10
Cdiv  div 0 5f
Xpfd  vdd 0 ref div up upb dn dnb pfd
Ibcp  vdd ibcp {5u/res_scale}
Vpll  pllen 0 {vdd}
Vgear gear 0 0
Xcp   vdd 0 up upb dn dnb ibcp pllen gear vt cpump
Vpre  pre 0 0
Vvt0  vt0 0 $vt
Xlf   vdd 0 vt pre gear vt0 lf_outer
Ibbuf 0 ibbuf 10u
Xvtb  vdd 0 vt vtb ibbuf vbuf
Rtz   vtb vtbd {0.5*res_scale}
Ctb   vtbd 0 {200p*cap_scale}
Vvx   vx 0 {vdd/2}
Vsum  sum 0 {vdd/2}
Vcf0  cf0 0 0
Vcf1  cf1 0 0
Vcf2  cf2 0 0
Vcf3  cf3 0 0
Vcf4  cf4 0 {vdd}
Vl0   l0 0 0
Vl1   l1 0 0
Vl2   l2 0 0
Vl3   l3 0 {vdd}
Xconv vdd 0 ref div vx vtb sum cf0 cf1 cf2 cf3 cf4 l0 l1 l2 l3 fv_conv
* the core's wire loads on these nets
Cw_ibcp ibcp 0 {wire_ff*1f}
Cw_ibbuf ibbuf 0 {wire_ff*1f}
Cw_up   up   0 {wire_ff*1f}
Cw_upb  upb  0 {wire_ff*1f}
Cw_dn   dn   0 {wire_ff*1f}
Cw_dnb  dnb  0 {wire_ff*1f}
Cw_vt   vt   0 {wire_ff*1f}
Cw_vtb  vtb  0 {wire_ff*1f}
Cw_vtbd vtbd 0 {wire_ff*1f}
.ic v(vt)=$vt v(xlf.c1top)=$vt
