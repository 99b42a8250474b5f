* trim_ota2_slew: OTA2 as a unity-gain follower, a 0.2 V input step each way
* INP steps from VDD/2 - 0.1 V to VDD/2 + 0.1 V at 2 ns with 20 ps edges and
* back at 12 ns; OUT carries $load. Measures OUT's steepest rise and fall.
Vdd VDD 0 {vdd}
Ib  0 ib 10u
Vin in 0 pwl(0 {vdd/2-0.1} 2n {vdd/2-0.1} 2.02n {vdd/2+0.1} 12n {vdd/2+0.1} 12.02n {vdd/2-0.1})
Xo  VDD 0 in out out ib ota
Cl  out 0 {$load*cap_scale}
