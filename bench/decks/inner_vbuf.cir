* inner_vbuf: V_X buffer (vref's instance sizes) at its load
* IN from an ideal VDD/2 source, OUT into 400 pF with 1.5 Ohm (as in vref) and a
* $iload dc load. Measures offset, output noise and supply current.
Vdd VDD 0 {vdd}
Ib  0 ib 10u
Vin in 0 {vdd/2} ac 1
Xb  VDD 0 in out ib vbuf nout=1800 nsink=450
Rz  out dec {1.5*res_scale}
Cd  dec 0 {400p*cap_scale}
Il  out 0 $iload
