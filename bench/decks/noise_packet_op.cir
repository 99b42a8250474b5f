* noise_packet_op: fv_conv's common-gate bias nodes at the operating point
* fv_conv alone, packets idle in the reset phase: REF and DIV low, so both
* phase generators' latches are reset and the b-plates sit on V_X; the common
* gates' sources are on V_X, the devices off. Every pin is an ideal source
* (noiseless): V_X $vx V and V_TB $vtb V from the packet runs, SUM on $vsum V.
* Codes: $code_note. .noise of $node, every fv_conv device's output density.
Vdd   VDD 0 {vdd}
Vvx   vx 0 $vx
Vvtb  vtb 0 $vtb
Vsum  sum 0 dc $vsum ac 1
Vref  ref 0 0
Vdiv  div 0 0
$codes
Xc    VDD 0 ref div vx vtb sum cf0 cf1 cf2 cf3 cf4 l0 l1 l2 l3 fv_conv
.nodeset v(xc.dq)=0 v(xc.rq)=0 v(xc.dqb)={vdd} v(xc.rqb)={vdd}
