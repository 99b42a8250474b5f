* trim_ota2_ac: OTA2 open loop at mid output, loop broken at the inverting input
* INP at VDD/2, OUT to INN through 1 GH (dc closed, ac open), ac drive at INN
* through 1 F; OUT carries $load. Measures gain and phase, input noise and
* supply current.
Vdd VDD 0 {vdd}
Ib  0 ib 10u
Vcm cm 0 {vdd/2}
Xo  VDD 0 cm inn out ib ota
Lf  out inn 1G
Cf  inn ac 1
Vac ac 0 dc 0 ac 1
Cl  out 0 {$load*cap_scale}
