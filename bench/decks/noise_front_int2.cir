* noise_front_int2: the second integrator's device noise referred to v1
* loop_int's second half ($cell: loop_int less OTA1, C_S, C_I1, their reset and
* the offset comparator, with OTA1's IB diode kept for OTA2's bias mirror),
* integrating (FLLEN = 1, F1 F0 = 00), gain code IG3..IG0 = $ig3 $ig2 $ig1 $ig0.
* v1 is an ideal source at VDD/2, the noise analysis's input ($ac_v1), VCM ideal at
* VDD/2 (the input of the VCM referral run, $ac_cm); VCTRL loads 20 fF (ring control input). A 1 GH inductor from VCTRL to
* OTA2's inverting input closes the dc loop (OTA2 a follower at dc, VCTRL at
* VCM plus its offset) and is open above 1 kHz (1.6 Hz resonance with C_I2).
* Measures each device's noise at VCTRL and the gain from v1 to VCTRL.
Vdd  VDD 0 {vdd}
Ib   0 ib 10u
Vcm  vcm 0 dc {vdd/2} $ac_cm
Vfl  fl 0 {vdd}
Vf0  f0 0 0
Vf1  f1 0 0
Vig0 ig0 0 $ig0
Vig1 ig1 0 $ig1
Vig2 ig2 0 $ig2
Vig3 ig3 0 $ig3
Vv1  v1 0 dc {vdd/2} $ac_v1
Xli  VDD 0 v1 inn2 vcm ig0 ig1 ig2 ig3 fl f0 f1 vctrl ib $cell
Cl   vctrl 0 20f
Ldc  vctrl inn2 1G
