*-------------------------------------------------------------------------------
* vref.sp  Converter reference voltages and V_T0 trim taps
*-------------------------------------------------------------------------------
* One resistor string from VDD gives VCM = VDD/2 at its middle and sixteen V_T0
* taps VDD/105 apart around it (6.67 mV at 0.7 V, +-50 mV over the taps); V_X
* is VCM through a vbuf into a large decoupling capacitor. Taps and V_X both
* follow VDD/2, so V_T0/V_X holds.
* VX      VDD/2, the packets' reset level; sags 0.7 mV under them at tt
* VCM     VDD/2, no dc load (buffer and OTA inputs)
* VT0     VDD/2 + (code - 7.5)*VDD/105, code = T3 T2 T1 T0, about 3 kOhm source
* T0..T3  0/VDD static code
* IB      10 uA sourced into the block, for the V_X buffer
*-------------------------------------------------------------------------------
.subckt vref VDD VSS VX VCM VT0 T0 T1 T2 T3 IB

* string, 8 kOhm: 88 uA; a step is 1/105 of the string
Rtop  VDD  n15  {3428.57*res_scale}           $ half the string less 7.5 steps
Rs15  n15  n14  {76.190*res_scale}            $ one step: VDD/105
Rs14  n14  n13  {76.190*res_scale}            $ as Rs15: VDD/105
Rs13  n13  n12  {76.190*res_scale}            $ as Rs15: VDD/105
Rs12  n12  n11  {76.190*res_scale}            $ as Rs15: VDD/105
Rs11  n11  n10  {76.190*res_scale}            $ as Rs15: VDD/105
Rs10  n10  n9   {76.190*res_scale}            $ as Rs15: VDD/105
Rs09  n9   n8   {76.190*res_scale}            $ as Rs15: VDD/105
Rs8m  n8   vmid {38.095*res_scale}            $ half step: VCM between taps 7 and 8
Rsm7  vmid n7   {38.095*res_scale}            $ as Rs8m: VCM between taps 7 and 8
Rs07  n7   n6   {76.190*res_scale}            $ as Rs15: VDD/105
Rs06  n6   n5   {76.190*res_scale}            $ as Rs15: VDD/105
Rs05  n5   n4   {76.190*res_scale}            $ as Rs15: VDD/105
Rs04  n4   n3   {76.190*res_scale}            $ as Rs15: VDD/105
Rs03  n3   n2   {76.190*res_scale}            $ as Rs15: VDD/105
Rs02  n2   n1   {76.190*res_scale}            $ as Rs15: VDD/105
Rs01  n1   n0   {76.190*res_scale}            $ as Rs15: VDD/105
Rbot  n0   VSS  {3428.57*res_scale}           $ as Rtop: VCM at the string's middle
* VCM filter: 2 kOhm string source, 200 pF: 0.4 MHz corner
Rcm   vmid VCM  {10*res_scale}                $ 10 Ohm: small beside the string's 2 kOhm source
Ccm   VCM  VSS  {200p*cap_scale}              $ 200 pF with the 2 kOhm source: 0.4 MHz corner

* V_X buffer and decoupling; the series 0.5 Ohm is a zero that keeps the
* buffer's phase margin above 60 degrees at the fast corner
Xbx   VDD VSS VCM VX IB vbuf
Rxz   VX   xdec {0.5*res_scale}               $ series zero at 0.8 GHz with Cx: phase margin at ff
Cx    xdec VSS  {400p*cap_scale}              $ dominant pole (>= 200 pF), sized for the old 7 pC packets
Cxh   VX   VSS  {20p*cap_scale}               $ takes the switch-edge current spikes off the zero resistor

* code inverters
Nt0p  t0b  T0   VDD VDD pmos_lvt nfin=2 l=20n  $ code inverter: static, minimum drive
Nt0n  t0b  T0   VSS VSS nmos_lvt nfin=2 l=20n  $ code inverter
Nt1p  t1b  T1   VDD VDD pmos_lvt nfin=2 l=20n  $ code inverter: static, minimum drive
Nt1n  t1b  T1   VSS VSS nmos_lvt nfin=2 l=20n  $ code inverter
Nt2p  t2b  T2   VDD VDD pmos_lvt nfin=2 l=20n  $ code inverter: static, minimum drive
Nt2n  t2b  T2   VSS VSS nmos_lvt nfin=2 l=20n  $ code inverter
Nt3p  t3b  T3   VDD VDD pmos_lvt nfin=2 l=20n  $ code inverter: static, minimum drive
Nt3n  t3b  T3   VSS VSS nmos_lvt nfin=2 l=20n  $ code inverter
* T0 level: transmission gates of 20 fins, about 270 Ohm each
Nm00n m0   t0b  n0   VSS nmos_slvt nfin=20 l=20n $ tap 0
Nm00p m0   T0   n0   VDD pmos_slvt nfin=20 l=20n $ PMOS half, as Nm00n: taps sit near VDD/2
Nm01n m0   T0   n1   VSS nmos_slvt nfin=20 l=20n $ tap 1
Nm01p m0   t0b  n1   VDD pmos_slvt nfin=20 l=20n $ PMOS half, as Nm01n: taps sit near VDD/2
Nm10n m1   t0b  n2   VSS nmos_slvt nfin=20 l=20n $ tap 2
Nm10p m1   T0   n2   VDD pmos_slvt nfin=20 l=20n $ PMOS half, as Nm10n: taps sit near VDD/2
Nm11n m1   T0   n3   VSS nmos_slvt nfin=20 l=20n $ tap 3
Nm11p m1   t0b  n3   VDD pmos_slvt nfin=20 l=20n $ PMOS half, as Nm11n: taps sit near VDD/2
Nm20n m2   t0b  n4   VSS nmos_slvt nfin=20 l=20n $ tap 4
Nm20p m2   T0   n4   VDD pmos_slvt nfin=20 l=20n $ PMOS half, as Nm20n: taps sit near VDD/2
Nm21n m2   T0   n5   VSS nmos_slvt nfin=20 l=20n $ tap 5
Nm21p m2   t0b  n5   VDD pmos_slvt nfin=20 l=20n $ PMOS half, as Nm21n: taps sit near VDD/2
Nm30n m3   t0b  n6   VSS nmos_slvt nfin=20 l=20n $ tap 6
Nm30p m3   T0   n6   VDD pmos_slvt nfin=20 l=20n $ PMOS half, as Nm30n: taps sit near VDD/2
Nm31n m3   T0   n7   VSS nmos_slvt nfin=20 l=20n $ tap 7
Nm31p m3   t0b  n7   VDD pmos_slvt nfin=20 l=20n $ PMOS half, as Nm31n: taps sit near VDD/2
Nm40n m4   t0b  n8   VSS nmos_slvt nfin=20 l=20n $ tap 8
Nm40p m4   T0   n8   VDD pmos_slvt nfin=20 l=20n $ PMOS half, as Nm40n: taps sit near VDD/2
Nm41n m4   T0   n9   VSS nmos_slvt nfin=20 l=20n $ tap 9
Nm41p m4   t0b  n9   VDD pmos_slvt nfin=20 l=20n $ PMOS half, as Nm41n: taps sit near VDD/2
Nm50n m5   t0b  n10  VSS nmos_slvt nfin=20 l=20n $ tap 10
Nm50p m5   T0   n10  VDD pmos_slvt nfin=20 l=20n $ PMOS half, as Nm50n: taps sit near VDD/2
Nm51n m5   T0   n11  VSS nmos_slvt nfin=20 l=20n $ tap 11
Nm51p m5   t0b  n11  VDD pmos_slvt nfin=20 l=20n $ PMOS half, as Nm51n: taps sit near VDD/2
Nm60n m6   t0b  n12  VSS nmos_slvt nfin=20 l=20n $ tap 12
Nm60p m6   T0   n12  VDD pmos_slvt nfin=20 l=20n $ PMOS half, as Nm60n: taps sit near VDD/2
Nm61n m6   T0   n13  VSS nmos_slvt nfin=20 l=20n $ tap 13
Nm61p m6   t0b  n13  VDD pmos_slvt nfin=20 l=20n $ PMOS half, as Nm61n: taps sit near VDD/2
Nm70n m7   t0b  n14  VSS nmos_slvt nfin=20 l=20n $ tap 14
Nm70p m7   T0   n14  VDD pmos_slvt nfin=20 l=20n $ PMOS half, as Nm70n: taps sit near VDD/2
Nm71n m7   T0   n15  VSS nmos_slvt nfin=20 l=20n $ tap 15
Nm71p m7   t0b  n15  VDD pmos_slvt nfin=20 l=20n $ PMOS half, as Nm71n: taps sit near VDD/2
* T1 level
Np00n p0   t1b  m0   VSS nmos_slvt nfin=20 l=20n $ as the T0 level
Np00p p0   T1   m0   VDD pmos_slvt nfin=20 l=20n $ as the T0 level
Np01n p0   T1   m1   VSS nmos_slvt nfin=20 l=20n $ as the T0 level
Np01p p0   t1b  m1   VDD pmos_slvt nfin=20 l=20n $ as the T0 level
Np10n p1   t1b  m2   VSS nmos_slvt nfin=20 l=20n $ as the T0 level
Np10p p1   T1   m2   VDD pmos_slvt nfin=20 l=20n $ as the T0 level
Np11n p1   T1   m3   VSS nmos_slvt nfin=20 l=20n $ as the T0 level
Np11p p1   t1b  m3   VDD pmos_slvt nfin=20 l=20n $ as the T0 level
Np20n p2   t1b  m4   VSS nmos_slvt nfin=20 l=20n $ as the T0 level
Np20p p2   T1   m4   VDD pmos_slvt nfin=20 l=20n $ as the T0 level
Np21n p2   T1   m5   VSS nmos_slvt nfin=20 l=20n $ as the T0 level
Np21p p2   t1b  m5   VDD pmos_slvt nfin=20 l=20n $ as the T0 level
Np30n p3   t1b  m6   VSS nmos_slvt nfin=20 l=20n $ as the T0 level
Np30p p3   T1   m6   VDD pmos_slvt nfin=20 l=20n $ as the T0 level
Np31n p3   T1   m7   VSS nmos_slvt nfin=20 l=20n $ as the T0 level
Np31p p3   t1b  m7   VDD pmos_slvt nfin=20 l=20n $ as the T0 level
* T2 level
Nq00n q0   t2b  p0   VSS nmos_slvt nfin=20 l=20n $ as the T0 level
Nq00p q0   T2   p0   VDD pmos_slvt nfin=20 l=20n $ as the T0 level
Nq01n q0   T2   p1   VSS nmos_slvt nfin=20 l=20n $ as the T0 level
Nq01p q0   t2b  p1   VDD pmos_slvt nfin=20 l=20n $ as the T0 level
Nq10n q1   t2b  p2   VSS nmos_slvt nfin=20 l=20n $ as the T0 level
Nq10p q1   T2   p2   VDD pmos_slvt nfin=20 l=20n $ as the T0 level
Nq11n q1   T2   p3   VSS nmos_slvt nfin=20 l=20n $ as the T0 level
Nq11p q1   t2b  p3   VDD pmos_slvt nfin=20 l=20n $ as the T0 level
* T3 level
Nr00n VT0  t3b  q0   VSS nmos_slvt nfin=20 l=20n $ as the T0 level
Nr00p VT0  T3   q0   VDD pmos_slvt nfin=20 l=20n $ as the T0 level
Nr01n VT0  T3   q1   VSS nmos_slvt nfin=20 l=20n $ as the T0 level
Nr01p VT0  t3b  q1   VDD pmos_slvt nfin=20 l=20n $ as the T0 level

* wire loads
Cw_n0 n0 VSS {wire_ff*1f}
Cw_n1 n1 VSS {wire_ff*1f}
Cw_n2 n2 VSS {wire_ff*1f}
Cw_n3 n3 VSS {wire_ff*1f}
Cw_n4 n4 VSS {wire_ff*1f}
Cw_n5 n5 VSS {wire_ff*1f}
Cw_n6 n6 VSS {wire_ff*1f}
Cw_n7 n7 VSS {wire_ff*1f}
Cw_n8 n8 VSS {wire_ff*1f}
Cw_n9 n9 VSS {wire_ff*1f}
Cw_n10 n10 VSS {wire_ff*1f}
Cw_n11 n11 VSS {wire_ff*1f}
Cw_n12 n12 VSS {wire_ff*1f}
Cw_n13 n13 VSS {wire_ff*1f}
Cw_n14 n14 VSS {wire_ff*1f}
Cw_n15 n15 VSS {wire_ff*1f}
Cw_vmid vmid VSS {wire_ff*1f}
Cw_xdec xdec VSS {wire_ff*1f}
Cw_t0b t0b VSS {wire_ff*1f}
Cw_t1b t1b VSS {wire_ff*1f}
Cw_t2b t2b VSS {wire_ff*1f}
Cw_t3b t3b VSS {wire_ff*1f}
Cw_m0 m0 VSS {wire_ff*1f}
Cw_m1 m1 VSS {wire_ff*1f}
Cw_m2 m2 VSS {wire_ff*1f}
Cw_m3 m3 VSS {wire_ff*1f}
Cw_m4 m4 VSS {wire_ff*1f}
Cw_m5 m5 VSS {wire_ff*1f}
Cw_m6 m6 VSS {wire_ff*1f}
Cw_m7 m7 VSS {wire_ff*1f}
Cw_p0 p0 VSS {wire_ff*1f}
Cw_p1 p1 VSS {wire_ff*1f}
Cw_p2 p2 VSS {wire_ff*1f}
Cw_p3 p3 VSS {wire_ff*1f}
Cw_q0 q0 VSS {wire_ff*1f}
Cw_q1 q1 VSS {wire_ff*1f}
.ends vref
