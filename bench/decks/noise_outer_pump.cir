* noise_outer_pump: a charge pump with its commands static, output current noise
* UP and DN held at $up and $dn (1 = on), GEAR low, PLLEN high; IB from an
* ideal source of $i_bias A (noiseless: the bias block's noise is not in this
* deck). OUT is held at $v_out V by Vout; Hm turns Vout's current into v(m) at
* 1 V/A, so the output noise of v(m) is the pump's short-circuit noise current.
Vdd VDD 0 {vdd}
Ib  VDD ib $i_bias
Vup  up  0 {$up*vdd}
Vupb upb 0 {(1-$up)*vdd}
Vdn  dn  0 {$dn*vdd}
Vdnb dnb 0 {(1-$dn)*vdd}
Ven  pllen 0 {vdd}
Vgr  gear 0 0
Vout out 0 $v_out ac 1
Hm   m 0 Vout 1
Xcp VDD 0 up upb dn dnb ib pllen gear out cpump
