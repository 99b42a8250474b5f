* noise_outer_outbuf_edges: output buffer edges at 4.75 GHz, for their slopes
* IN from an ideal rail-to-rail clock of $period_ps ps with 30 ps edges (the
* ring clock's rate), OUT into 30 fF as the duty bench loads it. The supply
* ramps from zero in 0.3 ns; the buffer's self-bias settles in about 2 ns.
* Measures OUT's edges and the output stage's input.
Vdd VDD 0 pwl(0 0 0.3n {vdd})
Vin in 0 pulse(0 {vdd} 0.5n 30p 30p ${high_ps}p ${period_ps}p)
Xb VDD 0 in out outbuf
Cl out 0 30f
