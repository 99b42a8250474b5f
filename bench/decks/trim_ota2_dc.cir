* trim_ota2_dc: OTA2's open-loop gain over its output range
* INP at VDD/2; a servo sets INN = OUT - Vo + VDD/2, so a dc sweep of Vo walks
* OUT over the range while INN moves by OUT's error; the gain is the slope of
* OUT against INN. OUT carries $load.
Vdd VDD 0 {vdd}
Ib  0 ib 10u
Vcm cm 0 {vdd/2}
Vo  vo 0 {vdd/2}
Bfb inn 0 V = v(out) - v(vo) + v(cm)
Xo  VDD 0 cm inn out ib ota
Cl  out 0 {$load*cap_scale}
