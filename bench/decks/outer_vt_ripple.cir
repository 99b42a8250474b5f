* outer_vt_ripple: PFD, pump and outer filter in lock
* REF and DIV aligned, 250 MHz, 50 Ohm sources with 30 ps edges through refbuf.
* V_T and C1 start at VDD/2 and lf_outer's preset switch holds them there
* until 1 ns; V_T then floats, loaded as in the core: the V_T buffer with its
* output network (0.5 Ohm and 200 pF, preset to VDD/2) and the wire. The supply
* ramps in 0.3 ns from zero (the run starts from these initial conditions, not
* from an operating point).
Vdd VDD 0 pwl(0 0 0.3n {vdd})
Vref ref_src 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
Vdiv div_src 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
Rref ref_src ref_pin 50
Rdiv div_src div_pin 50
Xbr VDD 0 ref_pin ref refbuf
Xbd VDD 0 div_pin div refbuf
Xpfd VDD 0 ref div up upb dn dnb pfd
Ib  VDD ib {5u/res_scale}
Ven pllen 0 {vdd}
Vgr gear 0 0
Xcp VDD 0 up upb dn dnb ib pllen gear vt cpump
Vpre pre 0 pwl(0 {vdd} 1n {vdd} 1.03n 0)
Vt0 vt0 0 {vdd/2}
Xlf VDD 0 vt pre gear vt0 lf_outer
Ibb 0 ibb 10u
Xbt VDD 0 vt vtb ibb vbuf
Rtz vtb vtbd {0.5*res_scale}
Ctb vtbd 0 {200p*cap_scale}
Cw vt 0 {wire_ff*1f}
.ic v(vt)={vdd/2} v(xlf.c1top)={vdd/2} v(vtb)={vdd/2} v(vtbd)={vdd/2}
