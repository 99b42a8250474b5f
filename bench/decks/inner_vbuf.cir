* inner_vbuf: V_X buffer at its load
* IN from an ideal VDD/2 source, OUT into 400 pF with 0.5 Ohm (as in vref) and a
* $iload dc load standing for the packets' mean current. Measures offset,
* output noise and supply current.
Vdd VDD 0 {vdd}
Ib  0 ib 10u
Vin in 0 {vdd/2} ac 1
Xb  VDD 0 in out ib vbuf
Rz  out dec {0.5*res_scale}
Cd  dec 0 {400p*cap_scale}
Il  out 0 $iload
