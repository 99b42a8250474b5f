* inner_ota1: OTA1 alone in its real load, loop broken at the inverting input
* INP from an ideal VDD/2 source (standing for V_X); OUT to INN through 1 GH
* (dc closed, ac open), ac drive at INN through 1 F. Load: C_I1 (40 pF) in
* series with SUM's 240 pF to ground, as in loop_int. Offset code $code.
* Measures open-loop gain and phase, input noise, supply current and the
* offset (OUT less INP at the operating point).
Vdd VDD 0 {vdd}
Ib  0 ib 10u
Vx  vx 0 {vdd/2}
$os
Xo  VDD 0 vx inn out ib os0 os1 os2 os3 os4 os5 ota1
Lf  out inn 1G
Cf  inn ac 1
Vac ac 0 dc 0 ac 1
Ci1 out sumn {40p*cap_scale}
Cs  sumn 0 {240p*cap_scale}
Rs  sumn 0 1G
