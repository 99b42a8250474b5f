* outer_pfd_pump: PFD and pump, phase steps with OUT held at VDD/2
* REF and DIV from 50 Ohm sources with 30 ps edges through refbuf; DIV is
* offset by one phase error a cycle (listed by the bench). The pump's OUT
* is held at VDD/2 by Vout, whose current is the pump's charge; Vdp feeds PFD
* and pump only, for their power.
Vdd VDD 0 pwl(0 0 0.3n {vdd})
Vdp VDP 0 pwl(0 0 0.3n {vdd})
Bref ref_src 0 V = $ref_clock
Bdiv div_src 0 V = $div_clock
Rref ref_src ref_pin 50
Rdiv div_src div_pin 50
Xbr VDD 0 ref_pin ref refbuf
Xbd VDD 0 div_pin div refbuf
Xpfd VDP 0 ref div up upb dn dnb pfd
Ib  VDP ib {5u/res_scale}
Ven pllen 0 {vdd}
Vgr gear 0 0
Vout out 0 {vdd/2}
Xcp VDP 0 up upb dn dnb ib pllen gear out cpump
