* noise_outer_dpump: the damping pump fed by dpbias, output current noise
* A copy of dpbias in its average state (its switched capacitors replaced by
* their mean resistance 1 / (f_ref C_rep) from vr to VSS, REF static low),
* V_X from an ideal VDD/2 source, PLLEN high, GEAR low; its IBD through Vmi
* into a cpump's IB, DPEN to the cpump's PLLEN, the cpump's GEAR at VSS. UP
* and DN held at $up and $dn (1 = on). SUM is held at $v_sum V by Vsum; Hm
* turns Vsum's current into v(m) at 1 V/A.
$cell
Vdd VDD 0 {vdd}
Vref ref 0 0
Vvx vx 0 {vdd/2}
Vpl pllen 0 {vdd}
Vgr gear 0 0
Xdpb VDD 0 ref vx pllen gear dpen ibd noise_dpbias_avg
Vmi ibd ibd_p 0
Vup  up  0 {$up*vdd}
Vupb upb 0 {(1-$up)*vdd}
Vdn  dn  0 {$dn*vdd}
Vdnb dnb 0 {(1-$dn)*vdd}
Vsum sum 0 $v_sum ac 1
Hm   m 0 Vsum 1
Xdp VDD 0 up upb dn dnb ibd_p dpen 0 sum cpump
