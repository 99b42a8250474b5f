* noise_front_vx: the V_X buffer's output noise as the core loads it
* vref (its string, the VCM filter, the V_X buffer and its decoupling) at tap
* code 8, with fv_conv's local V_X reservoir Cvx ($c_vx) and the wire on VX, and
* a $iload dc load standing for the packets' mean current. Measures each
* device's noise at VX; the load's current source is the noise analysis's
* input (its input-referred spectrum is not used).
Vdd VDD 0 {vdd}
Ib  0 ib 10u
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 {vdd}
Xref VDD 0 vx vcm vt0 t0 t1 t2 t3 ib vref
Cvx  vx 0 $c_vx
Cwvx vx 0 {wire_ff*1f}
Il   vx 0 dc $iload ac 1
