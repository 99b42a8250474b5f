* outer_cp_dc: charge pump with its commands held static
* UP and DN held at $up and $dn (1 = on), GEAR at $gear, PLLEN on, IB from an
* ideal 5 uA source scaled as the bias block scales it. OUT is swept by Vout;
* i(Vout) is the current the pump sources into OUT.
Vdd VDD 0 {vdd}
Ib  VDD ib {5u/res_scale}
Vup  up  0 {$up*vdd}
Vupb upb 0 {(1-$up)*vdd}
Vdn  dn  0 {$dn*vdd}
Vdnb dnb 0 {(1-$dn)*vdd}
Ven  pllen 0 {vdd}
Vgr  gear 0 {$gear*vdd}
Vout out 0 {vdd/2}
Xcp VDD 0 up upb dn dnb ib pllen gear out cpump
