* dp_pump: damping pump bias (dpbias) into the damping pump (cpump), one run
* Stimulus: REF at 250 MHz, 0/VDD with 30 ps edges, first rising edge at 1 ns,
* running throughout. V_X from an ideal source at VDD/2, the level vref gives.
* PLLEN, GEAR and the static UP/UPB/DN/DNB levels follow the bench's schedule
* (30 ps edges): the pump disabled by PLLEN = 0 with UP and then DN on, PLLEN
* rising with UP and DN off (the settling and the idle stretch), UP on, DN on,
* then GEAR = 1 with UP and then DN on.
* Load: the pump's OUT is SUM, held at V_X (VDD/2) by Vsum, as OTA1 holds it.
* Measures: I_d at IBD through Vib (positive into the pump's IB pin), the
* pump's current into SUM through Vsum (positive for current the pump sources
* into SUM), and the supply current of dpbias and the pump through Vdp.
Vdd  VDD 0 {vdd}
Vdp  VDP 0 {vdd}
Vref ref 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
Vvx  vx  0 {vdd/2}
Vpl  pllen 0 pwl($pllen)
Vgr  gear  0 pwl($gear)
Vup  up  0 pwl($up)
Vupb upb 0 pwl($upb)
Vdn  dn  0 pwl($dn)
Vdnb dnb 0 pwl($dnb)
Xdpb VDP 0 ref vx pllen gear dpen ibd dpbias
Vib  ibd ibp 0
Xdp  VDP 0 up upb dn dnb ibp dpen 0 sum cpump
Vsum sum 0 {vdd/2}
Cw_ibd  ibd  0 {wire_ff*1f}
Cw_dpen dpen 0 {wire_ff*1f}
