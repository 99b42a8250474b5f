* outer_refbuf: reference buffer from the pin
* 250 MHz, 50 Ohm source with 30 ps edges into IN; OUT into 10 fF (PFD,
* converter phase logic and logic). Vbuf feeds the buffer alone, for its power.
Vdd VDD 0 pwl(0 0 0.3n {vdd})
Vbuf vbuf 0 pwl(0 0 0.3n {vdd})
Vsrc src 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
Rsrc src pin 50
Xb vbuf 0 pin out refbuf
Cl out 0 10f
