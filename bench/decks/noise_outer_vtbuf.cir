* noise_outer_vtbuf: the V_T buffer as clvf_core has it, output noise at V_TB
* IN (V_T) from an ideal VDD/2 source, the noise analysis's input; IB 10 uA
* ideal (the bias block's own noise is not in this deck). OUT (V_TB) carries
* Rtz and Ctb as in clvf_core and a dc load of $i_load A, C_T's packets' mean
* current (f_ref C_T V_TB). Measures the output noise density at V_TB.
Vdd VDD 0 {vdd}
Ibb 0 ibb 10u
Vvt vt 0 {vdd/2} ac 1
Xbt VDD 0 vt vtb ibb vbuf
Rtz vtb vtbd {0.5*res_scale}
Ctb vtbd 0 {200p*cap_scale}
Il  vtb 0 $i_load
