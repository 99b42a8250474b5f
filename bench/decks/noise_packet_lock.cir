* noise_packet_lock: fv_conv's packets in lock on an OTA1 integrator, probed
* The converter is fv_conv_probe, a copy of fv_conv written into the run folder
* with a source in series with each common gate's gate: $dvgn on the DIV (NMOS)
* gate, $dvgp on the REF (PMOS) gate. $dvx is in series with V_X into the
* converter alone; OTA1's reference stays on vref's V_X. vref makes V_X and VCM;
* V_TB is V_T0 through a second vbuf into 200 pF. REF and DIV at 250 MHz with
* aligned rising edges, both 0/VDD through 50 Ohm with 20 ps edges, DIV high
* 0.8 ns. SUM is held by OTA1 on 40 pF with 240 pF from SUM to ground, as in
* loop_int; a servo with a 1 ms low-pass sets its dc point and is constant over
* the run (as inner_convlock). Codes: $code_note.
* Measures v1 and SUM (the net charge per cycle), V_X and V_TB.
.include "$probe"
.param dvgn=$dvgn dvgp=$dvgp
Vvref VDDR 0 {vdd}
Vconv VDDC 0 {vdd}
Vdd   VDD 0 {vdd}
Ib1   0 ib1 10u
Ib2   0 ib2 10u
Ib3   0 ib3 10u
$codes
Xref  VDDR 0 vx vcm vt0 t0 t1 t2 t3 ib1 vref
Xbt   VDD 0 vt0 vtbo ib2 vbuf
Rtz   vtbo vtb {0.5*res_scale}
Ctb   vtb 0 {200p*cap_scale}
$ref
$div
Vdvx  vxc vx $dvx
Xc    VDDC 0 ref div vxc vtb sum cf0 cf1 cf2 cf3 cf4 l0 l1 l2 l3 fv_conv_probe
Xo1   VDD 0 vx sum v1 ib3 os0 os1 os2 os3 os4 os5 ota1
Ci1   v1 sum {40p*cap_scale}
Cs    sum 0 {240p*cap_scale}
Eserv es 0 v1 0 1
Rlp   es esf 1meg
Clp   esf 0 1n
Rserv esf sum 100k
