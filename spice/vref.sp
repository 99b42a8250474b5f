*-------------------------------------------------------------------------------
* vref.sp  Converter reference voltages and V_T0 trim taps
*-------------------------------------------------------------------------------
* One resistor string from VDD gives VCM = VDD/2 at its middle and eight V_T0
* taps 0.57 % of VDD/2 apart around it; V_X is VCM through a vbuf into a large
* decoupling capacitor. Taps and V_X both follow VDD/2, so V_T0/V_X holds.
* VX      VDD/2, sources the packets' 3.3 mA mean and 7 pC steps
* VCM     VDD/2, no dc load (buffer and OTA inputs)
* VT0     V_X*(1 + (code - 3.5)*0.57 %), code = T2 T1 T0, about 3 kOhm source
* T0..T2  0/VDD static code
* IB      10 uA sourced into the block, for the V_X buffer
*-------------------------------------------------------------------------------
.subckt vref VDD VSS VX VCM VT0 T0 T1 T2 IB

* string, 8 kOhm: 88 uA
Rtop  VDD  n7   {3920.2*res_scale}            $ half the string less 3.5 steps
Rs76  n7   n6   {22.8*res_scale}              $ one step: 0.285 % of the string
Rs65  n6   n5   {22.8*res_scale}
Rs54  n5   n4   {22.8*res_scale}
Rs4m  n4   vmid {11.4*res_scale}              $ half step: VCM between taps 3 and 4
Rsm3  vmid n3   {11.4*res_scale}
Rs32  n3   n2   {22.8*res_scale}
Rs21  n2   n1   {22.8*res_scale}
Rs10  n1   n0   {22.8*res_scale}
Rbot  n0   VSS  {3920.2*res_scale}
* VCM filter: 2 kOhm string source, 200 pF: 0.4 MHz corner
Rcm   vmid VCM  {10*res_scale}
Ccm   VCM  VSS  {200p*cap_scale}

* V_X buffer and decoupling; the series 0.5 Ohm is a zero that keeps the
* buffer's phase margin above 60 degrees at the fast corner
Xbx   VDD VSS VCM VX IB vbuf
Rxz   VX   xdec {0.5*res_scale}
Cx    xdec VSS  {400p*cap_scale}              $ 7 pC packet: 17 mV step
Cxh   VX   VSS  {20p*cap_scale}               $ takes the switch-edge current spikes off the zero resistor

* code inverters
Nt0p  t0b  T0   VDD VDD pmos_lvt nfin=2 l=20n
Nt0n  t0b  T0   VSS VSS nmos_lvt nfin=2 l=20n
Nt1p  t1b  T1   VDD VDD pmos_lvt nfin=2 l=20n
Nt1n  t1b  T1   VSS VSS nmos_lvt nfin=2 l=20n
Nt2p  t2b  T2   VDD VDD pmos_lvt nfin=2 l=20n
Nt2n  t2b  T2   VSS VSS nmos_lvt nfin=2 l=20n
* T0 level: transmission gates of 20 fins, about 270 Ohm each
Nm00n m0   t0b  n0  VSS nmos_slvt nfin=20 l=20n $ tap 0
Nm00p m0   T0   n0  VDD pmos_slvt nfin=20 l=20n
Nm01n m0   T0   n1  VSS nmos_slvt nfin=20 l=20n $ tap 1
Nm01p m0   t0b  n1  VDD pmos_slvt nfin=20 l=20n
Nm12n m1   t0b  n2  VSS nmos_slvt nfin=20 l=20n $ tap 2
Nm12p m1   T0   n2  VDD pmos_slvt nfin=20 l=20n
Nm13n m1   T0   n3  VSS nmos_slvt nfin=20 l=20n $ tap 3
Nm13p m1   t0b  n3  VDD pmos_slvt nfin=20 l=20n
Nm24n m2   t0b  n4  VSS nmos_slvt nfin=20 l=20n $ tap 4
Nm24p m2   T0   n4  VDD pmos_slvt nfin=20 l=20n
Nm25n m2   T0   n5  VSS nmos_slvt nfin=20 l=20n $ tap 5
Nm25p m2   t0b  n5  VDD pmos_slvt nfin=20 l=20n
Nm36n m3   t0b  n6  VSS nmos_slvt nfin=20 l=20n $ tap 6
Nm36p m3   T0   n6  VDD pmos_slvt nfin=20 l=20n
Nm37n m3   T0   n7  VSS nmos_slvt nfin=20 l=20n $ tap 7
Nm37p m3   t0b  n7  VDD pmos_slvt nfin=20 l=20n
* T1 level
Np00n p0   t1b  m0  VSS nmos_slvt nfin=20 l=20n
Np00p p0   T1   m0  VDD pmos_slvt nfin=20 l=20n
Np01n p0   T1   m1  VSS nmos_slvt nfin=20 l=20n
Np01p p0   t1b  m1  VDD pmos_slvt nfin=20 l=20n
Np12n p1   t1b  m2  VSS nmos_slvt nfin=20 l=20n
Np12p p1   T1   m2  VDD pmos_slvt nfin=20 l=20n
Np13n p1   T1   m3  VSS nmos_slvt nfin=20 l=20n
Np13p p1   t1b  m3  VDD pmos_slvt nfin=20 l=20n
* T2 level
Nq0n  VT0  t2b  p0  VSS nmos_slvt nfin=20 l=20n
Nq0p  VT0  T2   p0  VDD pmos_slvt nfin=20 l=20n
Nq1n  VT0  T2   p1  VSS nmos_slvt nfin=20 l=20n
Nq1p  VT0  t2b  p1  VDD pmos_slvt nfin=20 l=20n

* wire loads
Cw_n7 n7 VSS {wire_ff*1f}
Cw_n6 n6 VSS {wire_ff*1f}
Cw_n5 n5 VSS {wire_ff*1f}
Cw_n4 n4 VSS {wire_ff*1f}
Cw_vmid vmid VSS {wire_ff*1f}
Cw_n3 n3 VSS {wire_ff*1f}
Cw_n2 n2 VSS {wire_ff*1f}
Cw_n1 n1 VSS {wire_ff*1f}
Cw_n0 n0 VSS {wire_ff*1f}
Cw_xdec xdec VSS {wire_ff*1f}
Cw_t0b t0b VSS {wire_ff*1f}
Cw_t1b t1b VSS {wire_ff*1f}
Cw_t2b t2b VSS {wire_ff*1f}
Cw_m0 m0 VSS {wire_ff*1f}
Cw_m1 m1 VSS {wire_ff*1f}
Cw_m2 m2 VSS {wire_ff*1f}
Cw_m3 m3 VSS {wire_ff*1f}
Cw_p0 p0 VSS {wire_ff*1f}
Cw_p1 p1 VSS {wire_ff*1f}
.ends vref
