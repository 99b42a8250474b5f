*-------------------------------------------------------------------------------
* outbuf.sp  AC-coupled self-biased clock output buffer
*-------------------------------------------------------------------------------
* A series capacitor couples the ring clock into an inverter that holds its own
* input at its switching point through a feedback resistor. The input's mean
* then sits on the switching point, which keeps the duty cycle near 50 % with
* no trim. Two tapered inverters follow and drive the 30 fF load.
*
*   IN    ring clock, rail to rail, 3.25 to 4.75 GHz
*   OUT   buffered clock, inverted, into 30 fF
*-------------------------------------------------------------------------------
.subckt outbuf VDD VSS IN OUT

* self-biased input stage
Cc    IN  g   {40f*cap_scale}                 $ 10x the stage's gate: 90 % of the swing passes
Rf    o1  g   {20k*res_scale}                 $ bias settles in about 2 ns; its ripple is symmetric
Nmp1  o1  g   VDD VDD pmos_lvt nfin=5 l=20n   $ p 5 : n 4 puts the switching point near mid-supply
Nmn1  o1  g   VSS VSS nmos_lvt nfin=4 l=20n   $ paired with Nmp1

* drivers, x 3 a stage
Nmp2  o2  o1  VDD VDD pmos_lvt nfin=14 l=20n  $ p/n 1.1 for equal rise and fall delays
Nmn2  o2  o1  VSS VSS nmos_lvt nfin=12 l=20n  $ x 3 the first stage
Nmp3  OUT o2  VDD VDD pmos_lvt nfin=40 l=20n  $ sharp edges into 30 fF
Nmn3  OUT o2  VSS VSS nmos_lvt nfin=36 l=20n  $ x 3 the stage before

* wiring
Cw_g  g   VSS {wire_ff*1f}
Cw_o1 o1  VSS {wire_ff*1f}
Cw_o2 o2  VSS {wire_ff*1f}
.ends outbuf
