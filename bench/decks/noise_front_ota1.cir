* noise_front_ota1: OTA1's device noise referred to its input, in its real load
* As inner_ota1: INP from an ideal V_X source at VDD/2, OUT to INN through 1 GH
* (dc closed, ac open), the noise analysis's input source at INN through 1 F.
* Load: C_I1 ($c_i1) in series with SUM's $c_s to ground, read from loop_int.
* Offset code $code. SUM's dc path is a 1 GOhm conductance made of a VCCS, which
* is noiseless, so every noisy device in the deck is one of OTA1's.
* Measures each device's noise at OUT and the gain from INN to OUT.
Vdd VDD 0 {vdd}
Ib  0 ib 10u
Vx  vx 0 {vdd/2}
$os
X1  VDD 0 vx inn out ib os0 os1 os2 os3 os4 os5 ota1
Lf  out inn 1G
Cf  inn ac 1
Vac ac 0 dc 0 ac 1
Ci1 out sumn $c_i1
Cs  sumn 0 $c_s
Gs  sumn 0 sumn 0 1n
