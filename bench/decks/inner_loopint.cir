* inner_loopint: loop_int closed (FLLEN = 1), gain code IG3..IG0 = $ig3 $ig2 $ig1 $ig0
* OTA1's reference input on VCM, offset code 32, OSEN = 0, REF held low.
* 1 A ac into SUM, so v(v1) is the first integrator's impedance and
* v(vctrl)/v(v1) the second stage. A servo from VCTRL back into SUM through a
* 1 Hz low-pass and 1 GOhm sets the dc point and is negligible above 100 kHz;
* VCTRL loads 20 fF (ring control input).
Vdd  VDD 0 {vdd}
Ib   0 ib 10u
Vcm  vcm 0 {vdd/2}
Vfl  fl 0 {vdd}
Vf0  f0 0 0
Vf1  f1 0 0
Vig0 ig0 0 $ig0
Vig1 ig1 0 $ig1
Vig2 ig2 0 $ig2
Vig3 ig3 0 $ig3
Vosen osen 0 0
Vos0  os0 0 0
Vos1  os1 0 0
Vos2  os2 0 0
Vos3  os3 0 0
Vos4  os4 0 0
Vos5  os5 0 {vdd}
Xli  VDD 0 sum vcm vcm 0 ig0 ig1 ig2 ig3 fl f0 f1 osen os0 os1 os2 os3 os4 os5
+ vctrl osc ib loop_int
Cl   vctrl 0 20f
Iac  0 sum dc 0 ac 1
Eserv es 0 vol = '{vdd/2} - 10*(v(vctrl) - v(vcm))'
Rlp   es esf 1meg
Clp   esf 0 0.16u
Rserv esf sum 1G
