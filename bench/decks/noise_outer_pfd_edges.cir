* noise_outer_pfd_edges: PFD edges in lock, for their slopes
* REF and DIV aligned, 250 MHz, 50 Ohm sources with 30 ps edges through
* refbuf, as outer_pfd_pump; UP and DN into the pump, whose OUT is held at
* VDD/2. The supply ramps from zero in 0.3 ns (the run starts from these
* initial conditions). Measures UP's and DN's edges and their stages' inputs.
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
Vout out 0 {vdd/2}
Xcp VDD 0 up upb dn dnb ib pllen gear out cpump
