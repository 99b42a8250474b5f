* outer_lf_ac: lf_outer alone, transimpedance by an ac current into IN
* 1 A ac into IN, so v(vt) is the filter's impedance. PRE and GEAR low (the
* normal gear); VT0 at VDD/2. 1 GOhm from IN to VT0 sets the dc point; the
* bench takes its admittance back out.
Vdd  VDD 0 {vdd}
Vpre pre 0 0
Vgr  gear 0 0
Vt0  vt0 0 {vdd/2}
Xlf  VDD 0 vt pre gear vt0 lf_outer
Rdc  vt vt0 1G
Iac  0 vt dc 0 ac 1
