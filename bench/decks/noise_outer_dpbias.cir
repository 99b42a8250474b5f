* noise_outer_dpbias: dpbias's own output noise at IBD
* The average-state copy of dpbias as in noise_outer_dpump, its IBD held at
* $v_ibd V (the damping pump's IB pin level) by Vibd; Hm turns Vibd's current
* into v(m) at 1 V/A, so v(m)'s output noise is IBD's noise current.
$cell
Vdd VDD 0 {vdd}
Vref ref 0 0
Vvx vx 0 {vdd/2}
Vpl pllen 0 {vdd}
Vgr gear 0 0
Xdpb VDD 0 ref vx pllen gear dpen ibd noise_dpbias_avg
Vibd ibd 0 $v_ibd ac 1
Hm   m 0 Vibd 1
