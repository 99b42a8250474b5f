*-------------------------------------------------------------------------------
* loop_int.sp  Inner loop double integrator with zero and gain trim
*-------------------------------------------------------------------------------
* OTA1 integrates the converter's charge on C_I1 (V1), with C_S on SUM to hold
* a packet until OTA1 has moved it; OTA2 integrates V1
* through R_2 on C_I2 with the zero R_z and the ripple pole R_z*C_3, and drives
* VCTRL. R_2 is a tapped string picked by IG3..IG0 (code 8 nominal, 7 % steps,
* -41 %..+60 % loop gain). FLLEN = 0 shorts both integrating capacitors and forces
* VCTRL from a string: F1F0 = 00 mid (OTA2 at VCM), 01 low (0.357 VDD),
* 10 high (0.643 VDD); 11 is taken as mid.
* SUM       summing node from fv_conv
* VX        buffered V_X, OTA1's reference input
* VCM       VDD/2, OTA2's reference input
* REF       buffered reference clock (offset comparator's clock)
* IG0..IG3  0/VDD gain code, loop gain proportional to 1/R_2
* FLLEN F0 F1  0/VDD mode inputs
* OSEN      0/VDD offset-calibration mode: SUM tied to VX, C_I1's reset off,
*           OTA1 open loop, its output to the rail its offset and trim set
* OS0..OS5  0/VDD OTA1 offset trim code, 32 nominal
* VCTRL     ring control, 0.15..0.55 V
* OSC       offset comparator output, 1 when OTA1's output is above VCM
* IB        10 uA sourced into the block; OTA1 takes it, OTA2 a mirrored 10 uA
*-------------------------------------------------------------------------------
.subckt loop_int VDD VSS SUM VX VCM REF IG0 IG1 IG2 IG3 FLLEN F0 F1 OSEN
+ OS0 OS1 OS2 OS3 OS4 OS5 VCTRL OSC IB

*-------------------------------------------------------------------------------
* integrators
*-------------------------------------------------------------------------------
X1    VDD VSS VX SUM v1 IB OS0 OS1 OS2 OS3 OS4 OS5 ota1 $ first integrator on V_X, takes IB itself
Cs    SUM  VSS  {240p*cap_scale}                $ holds a 3.75 pC packet to 14 mV: the common gates' drains stay put
Ci1   v1   SUM  {40p*cap_scale}                 $ C_I1: crossover 11 MHz with tau_2
X2    VDD VSS VCM inn2 v2 ib2 ota               $ second integrator
Rz    v2   zc   {5.8k*res_scale}                $ tau_z = 58 ns: zero at 2.75 MHz
Ci2   zc   inn2 {10p*cap_scale}                 $ C_I2, tau_2 = R_2*C_I2 = 15 ns
C3    v2   inn2 {0.2p*cap_scale}                $ ripple pole 1/(R_z*C_3) = 137 MHz, 50 MHz with OTA2's lag
* second OTA bias: IB through a PMOS mirror. OTA2 is sized for 10 uA: at
* 20 uA its gain falls to 4 at a 0.5 V output at ss.
Nb1   ib2p IB   VSS VSS nmos_lvt nfin=4 l=80n   $ same as the OTA's diode: 10 uA
Nb2   ib2p ib2p VDD VDD pmos_lvt nfin=4 l=80n   $ diode, 4 fins as Nb3: 1:1 mirror
Nb3   ib2  ib2p VDD VDD pmos_lvt nfin=4 l=80n   $ 10 uA into OTA2: the current its range and gain are sized for

*-------------------------------------------------------------------------------
* R_2: tapped string, tap k gives 1.5k*1.07^(8-k) with the 4-level mux: the
* converter's packets are 3.75 pC, so R_2 is 0.536 of its 7 pC value and the
* loop gain Q_D / (C_I1 R_2 C_I2) holds
*-------------------------------------------------------------------------------
Ra    v1   s15  {574*res_scale}                  $ 934 Ohm at code 15 less 360 Ohm of mux
Rs15 s15  s14  {65.4*res_scale}                  $ R_2 at code 14 less code 15: 7 % a code
Rs14 s14  s13  {70.0*res_scale}                  $ R_2 at code 13 less code 14: 7 % a code
Rs13 s13  s12  {74.8*res_scale}                  $ R_2 at code 12 less code 13: 7 % a code
Rs12 s12  s11  {80.1*res_scale}                  $ R_2 at code 11 less code 12: 7 % a code
Rs11 s11  s10  {85.7*res_scale}                  $ R_2 at code 10 less code 11: 7 % a code
Rs10 s10  s9   {91.7*res_scale}                  $ R_2 at code 9 less code 10: 7 % a code
Rs09 s9   s8   {98.1*res_scale}                  $ R_2 at code 8 less code 9: 7 % a code
Rs08 s8   s7   {105.0*res_scale}                 $ R_2 at code 7 less code 8: 7 % a code
Rs07 s7   s6   {112.3*res_scale}                 $ R_2 at code 6 less code 7: 7 % a code
Rs06 s6   s5   {120.2*res_scale}                 $ R_2 at code 5 less code 6: 7 % a code
Rs05 s5   s4   {128.6*res_scale}                 $ R_2 at code 4 less code 5: 7 % a code
Rs04 s4   s3   {137.6*res_scale}                 $ R_2 at code 3 less code 4: 7 % a code
Rs03 s3   s2   {147.3*res_scale}                 $ R_2 at code 2 less code 3: 7 % a code
Rs02 s2   s1   {157.5*res_scale}                 $ R_2 at code 1 less code 2: 7 % a code
Rs01 s1   s0   {168.6*res_scale}                 $ R_2 at code 0 less code 1: 7 % a code
* code inverters
Ng0p  g0b  IG0  VDD VDD pmos_lvt nfin=2 l=20n   $ code inverter: static, minimum drive
Ng0n  g0b  IG0  VSS VSS nmos_lvt nfin=2 l=20n   $ code inverter: static, minimum drive
Ng1p  g1b  IG1  VDD VDD pmos_lvt nfin=2 l=20n   $ code inverter: static, minimum drive
Ng1n  g1b  IG1  VSS VSS nmos_lvt nfin=2 l=20n   $ code inverter: static, minimum drive
Ng2p  g2b  IG2  VDD VDD pmos_lvt nfin=2 l=20n   $ code inverter: static, minimum drive
Ng2n  g2b  IG2  VSS VSS nmos_lvt nfin=2 l=20n   $ code inverter: static, minimum drive
Ng3p  g3b  IG3  VDD VDD pmos_lvt nfin=2 l=20n   $ code inverter: static, minimum drive
Ng3n  g3b  IG3  VSS VSS nmos_lvt nfin=2 l=20n   $ code inverter: static, minimum drive
* mux: 60-fin transmission gates, about 90 Ohm each, 360 Ohm in series
Nu00n ma0    g0b  s0   VSS nmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu00p ma0    IG0  s0   VDD pmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu01n ma0    IG0  s1   VSS nmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu01p ma0    g0b  s1   VDD pmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu10n ma1    g0b  s2   VSS nmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu10p ma1    IG0  s2   VDD pmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu11n ma1    IG0  s3   VSS nmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu11p ma1    g0b  s3   VDD pmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu20n ma2    g0b  s4   VSS nmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu20p ma2    IG0  s4   VDD pmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu21n ma2    IG0  s5   VSS nmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu21p ma2    g0b  s5   VDD pmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu30n ma3    g0b  s6   VSS nmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu30p ma3    IG0  s6   VDD pmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu31n ma3    IG0  s7   VSS nmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu31p ma3    g0b  s7   VDD pmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu40n ma4    g0b  s8   VSS nmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu40p ma4    IG0  s8   VDD pmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu41n ma4    IG0  s9   VSS nmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu41p ma4    g0b  s9   VDD pmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu50n ma5    g0b  s10  VSS nmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu50p ma5    IG0  s10  VDD pmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu51n ma5    IG0  s11  VSS nmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu51p ma5    g0b  s11  VDD pmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu60n ma6    g0b  s12  VSS nmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu60p ma6    IG0  s12  VDD pmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu61n ma6    IG0  s13  VSS nmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu61p ma6    g0b  s13  VDD pmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu70n ma7    g0b  s14  VSS nmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu70p ma7    IG0  s14  VDD pmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu71n ma7    IG0  s15  VSS nmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nu71p ma7    g0b  s15  VDD pmos_slvt nfin=60 l=20n $ 60 fins: 90 Ohm a gate, four in series: 360 Ohm of R_2
Nv00n mb0    g1b  ma0   VSS nmos_slvt nfin=60 l=20n $ as the IG0 level
Nv00p mb0    IG1  ma0   VDD pmos_slvt nfin=60 l=20n $ as the IG0 level
Nv01n mb0    IG1  ma1   VSS nmos_slvt nfin=60 l=20n $ as the IG0 level
Nv01p mb0    g1b  ma1   VDD pmos_slvt nfin=60 l=20n $ as the IG0 level
Nv10n mb1    g1b  ma2   VSS nmos_slvt nfin=60 l=20n $ as the IG0 level
Nv10p mb1    IG1  ma2   VDD pmos_slvt nfin=60 l=20n $ as the IG0 level
Nv11n mb1    IG1  ma3   VSS nmos_slvt nfin=60 l=20n $ as the IG0 level
Nv11p mb1    g1b  ma3   VDD pmos_slvt nfin=60 l=20n $ as the IG0 level
Nv20n mb2    g1b  ma4   VSS nmos_slvt nfin=60 l=20n $ as the IG0 level
Nv20p mb2    IG1  ma4   VDD pmos_slvt nfin=60 l=20n $ as the IG0 level
Nv21n mb2    IG1  ma5   VSS nmos_slvt nfin=60 l=20n $ as the IG0 level
Nv21p mb2    g1b  ma5   VDD pmos_slvt nfin=60 l=20n $ as the IG0 level
Nv30n mb3    g1b  ma6   VSS nmos_slvt nfin=60 l=20n $ as the IG0 level
Nv30p mb3    IG1  ma6   VDD pmos_slvt nfin=60 l=20n $ as the IG0 level
Nv31n mb3    IG1  ma7   VSS nmos_slvt nfin=60 l=20n $ as the IG0 level
Nv31p mb3    g1b  ma7   VDD pmos_slvt nfin=60 l=20n $ as the IG0 level
Nw00n mc0    g2b  mb0   VSS nmos_slvt nfin=60 l=20n $ as the IG0 level
Nw00p mc0    IG2  mb0   VDD pmos_slvt nfin=60 l=20n $ as the IG0 level
Nw01n mc0    IG2  mb1   VSS nmos_slvt nfin=60 l=20n $ as the IG0 level
Nw01p mc0    g2b  mb1   VDD pmos_slvt nfin=60 l=20n $ as the IG0 level
Nw10n mc1    g2b  mb2   VSS nmos_slvt nfin=60 l=20n $ as the IG0 level
Nw10p mc1    IG2  mb2   VDD pmos_slvt nfin=60 l=20n $ as the IG0 level
Nw11n mc1    IG2  mb3   VSS nmos_slvt nfin=60 l=20n $ as the IG0 level
Nw11p mc1    g2b  mb3   VDD pmos_slvt nfin=60 l=20n $ as the IG0 level
Nx0n inn2  g3b  mc0   VSS nmos_slvt nfin=60 l=20n $ as the IG0 level
Nx0p inn2  IG3  mc0   VDD pmos_slvt nfin=60 l=20n $ as the IG0 level
Nx1n inn2  IG3  mc1   VSS nmos_slvt nfin=60 l=20n $ as the IG0 level
Nx1p inn2  g3b  mc1   VDD pmos_slvt nfin=60 l=20n $ as the IG0 level

*-------------------------------------------------------------------------------
* reset and force
*-------------------------------------------------------------------------------
Nf0p  f0b  F0   VDD VDD pmos_lvt nfin=2 l=20n   $ mode inverter: static, minimum drive
Nf0n  f0b  F0   VSS VSS nmos_lvt nfin=2 l=20n   $ mode inverter: static, minimum drive
Nf1p  f1b  F1   VDD VDD pmos_lvt nfin=2 l=20n   $ mode inverter: static, minimum drive
Nf1n  f1b  F1   VSS VSS nmos_lvt nfin=2 l=20n   $ mode inverter: static, minimum drive
Nflp  flb  FLLEN VDD VDD pmos_lvt nfin=2 l=20n  $ mode inverter: static, minimum drive
Nfln  flb  FLLEN VSS VSS nmos_lvt nfin=2 l=20n  $ mode inverter: static, minimum drive
* lon = nand(flb, F0, f1b): force low when it is 0
Nlo1p lon  flb  VDD VDD pmos_lvt nfin=2 l=20n   $ 2 fins: NAND3 pull-up, static mode logic
Nlo2p lon  F0   VDD VDD pmos_lvt nfin=2 l=20n   $ 2 fins: NAND3 pull-up, static mode logic
Nlo3p lon  f1b  VDD VDD pmos_lvt nfin=2 l=20n   $ 2 fins: NAND3 pull-up, static mode logic
Nlo1n lon  flb  lo1 VSS nmos_lvt nfin=4 l=20n   $ 4 fins: stack of three, static mode logic
Nlo2n lo1  F0   lo2 VSS nmos_lvt nfin=4 l=20n   $ 4 fins: stack of three, static mode logic
Nlo3n lo2  f1b  VSS VSS nmos_lvt nfin=4 l=20n   $ 4 fins: stack of three, static mode logic
Nlop  lo   lon  VDD VDD pmos_lvt nfin=2 l=20n   $ 2 fins: lo into a 10-fin force switch, static
Nlon  lo   lon  VSS VSS nmos_lvt nfin=2 l=20n   $ as Nlop: static
* hin = nand(flb, F1, f0b): force high when it is 0
Nhi1p hin  flb  VDD VDD pmos_lvt nfin=2 l=20n   $ as Nlo1p: static mode logic
Nhi2p hin  F1   VDD VDD pmos_lvt nfin=2 l=20n   $ as Nlo2p: static mode logic
Nhi3p hin  f0b  VDD VDD pmos_lvt nfin=2 l=20n   $ as Nlo3p: static mode logic
Nhi1n hin  flb  hi1 VSS nmos_lvt nfin=4 l=20n   $ as Nlo1n: static mode logic
Nhi2n hi1  F1   hi2 VSS nmos_lvt nfin=4 l=20n   $ as Nlo2n: static mode logic
Nhi3n hi2  f0b  VSS VSS nmos_lvt nfin=4 l=20n   $ as Nlo3n: static mode logic
Nhip  hi   hin  VDD VDD pmos_lvt nfin=2 l=20n   $ as Nlop: hi into a 10-fin force switch, static
Nhin  hi   hin  VSS VSS nmos_lvt nfin=2 l=20n   $ as Nlon: static
* cln = nand(lon, hin): OTA2 drives VCTRL unless a level is forced
Ncl1p cln  lon  VDD VDD pmos_lvt nfin=2 l=20n   $ 2 fins: NAND pull-up, static mode logic
Ncl2p cln  hin  VDD VDD pmos_lvt nfin=2 l=20n   $ 2 fins: NAND pull-up, static mode logic
Ncl1n cln  lon  cl1 VSS nmos_lvt nfin=4 l=20n   $ 4 fins: two in series, static mode logic
Ncl2n cl1  hin  VSS VSS nmos_lvt nfin=4 l=20n   $ 4 fins: two in series, static mode logic
Nclp  cl   cln  VDD VDD pmos_lvt nfin=2 l=20n   $ 2 fins into the output switch's 140: slow, but static
Ncln  cl   cln  VSS VSS nmos_lvt nfin=2 l=20n   $ as Nclp: static
* offset calibration: osr = nor(FLLEN, OSEN) resets C_I1, OSEN ties SUM to VX
Nosp  osb  OSEN VDD VDD pmos_lvt nfin=2 l=20n   $ mode inverter: osb into Ntsp's 40 fins, static
Nosn  osb  OSEN VSS VSS nmos_lvt nfin=2 l=20n   $ as Nosp: static
Nor1p or1  FLLEN VDD VDD pmos_lvt nfin=4 l=20n  $ 4 fins: two in series, x 2 the pull-downs
Nor2p osr  OSEN or1  VDD pmos_lvt nfin=4 l=20n  $ as Nor1p: series pair
Nor1n osr  FLLEN VSS VSS nmos_lvt nfin=2 l=20n  $ 2 fins: NOR pull-down, static mode logic
Nor2n osr  OSEN VSS  VSS nmos_lvt nfin=2 l=20n  $ 2 fins: NOR pull-down, static mode logic
Norip osrb osr VDD VDD pmos_lvt nfin=2 l=20n    $ 2 fins: osrb into Nr1p's 10 fins, static
Norin osrb osr VSS VSS nmos_lvt nfin=2 l=20n    $ as Norip: static
Ntsn  SUM  OSEN VX  VSS nmos_slvt nfin=40 l=20n  $ 0.1 kOhm: SUM on V_X against the packets
Ntsp  SUM  osb  VX  VDD pmos_slvt nfin=40 l=20n  $ PMOS half, as Ntsn: SUM near mid-supply
* integrator resets while FLLEN = 0 and OSEN = 0: about 0.5 kOhm, 20 ns on C_I1
Nr1n  v1   osr  SUM  VSS nmos_slvt nfin=10 l=20n $ 10 fins: 0.5 kOhm with Nr1p, 20 ns on C_I1's 40 pF
Nr1p  v1   osrb SUM VDD pmos_slvt nfin=10 l=20n  $ PMOS half, as Nr1n: v1 and SUM near mid-supply
Nr2n  v2   flb  inn2 VSS nmos_slvt nfin=10 l=20n $ as Nr1n: small beside R_z; C_I2 empties in about 63 ns
Nr2p  v2   FLLEN inn2 VDD pmos_slvt nfin=10 l=20n $ PMOS half, as Nr2n
* output switch, 40 Ohm in series with OTA2's output
Nocn  VCTRL cl  v2  VSS nmos_slvt nfin=140 l=20n $ 140 fins: 40 Ohm with Nocp, passes V_CTRL's low end
Nocp  VCTRL cln v2  VDD pmos_slvt nfin=140 l=20n $ PMOS half, as Nocn: passes V_CTRL's top, 0.55 V
* force levels, 28 kOhm string: 25 uA, 6.4 kOhm source
Rf1   VDD  fhi  {10k*res_scale}                 $ 0.643 VDD: 0.45 V at tt
Rf2   fhi  flo  {8k*res_scale}                  $ sets the two levels 0.286 VDD apart
Rf3   flo  VSS  {10k*res_scale}                 $ 0.357 VDD: 0.25 V at tt
Nfln1 VCTRL lo  flo VSS nmos_slvt nfin=10 l=20n  $ 10 fins: small beside the string's 6.4 kOhm source
Nflp1 VCTRL lon flo VDD pmos_slvt nfin=10 l=20n  $ PMOS half, as Nfln1
Nfhn1 VCTRL hi  fhi VSS nmos_slvt nfin=10 l=20n  $ as Nfln1: small beside the 6.4 kOhm source
Nfhp1 VCTRL hin fhi VDD pmos_slvt nfin=10 l=20n  $ PMOS half, as Nfhn1

* offset comparator: OTA1's output against VCM on REF's rising edges
Xcmp  VDD VSS REF v1 VCM OSC os_cmp             $ reads v1 railed in offset mode; its offset barely matters

* wire loads
Cw_OSC OSC VSS {wire_ff*1f}
Cw_osb osb VSS {wire_ff*1f}
Cw_or1 or1 VSS {wire_ff*1f}
Cw_osr osr VSS {wire_ff*1f}
Cw_osrb osrb VSS {wire_ff*1f}
Cw_v1 v1 VSS {wire_ff*1f}
Cw_inn2 inn2 VSS {wire_ff*1f}
Cw_v2 v2 VSS {wire_ff*1f}
Cw_ib2 ib2 VSS {wire_ff*1f}
Cw_zc zc VSS {wire_ff*1f}
Cw_ib2p ib2p VSS {wire_ff*1f}
Cw_s15 s15 VSS {wire_ff*1f}
Cw_s14 s14 VSS {wire_ff*1f}
Cw_s13 s13 VSS {wire_ff*1f}
Cw_s12 s12 VSS {wire_ff*1f}
Cw_s11 s11 VSS {wire_ff*1f}
Cw_s10 s10 VSS {wire_ff*1f}
Cw_s9 s9 VSS {wire_ff*1f}
Cw_s8 s8 VSS {wire_ff*1f}
Cw_s7 s7 VSS {wire_ff*1f}
Cw_s6 s6 VSS {wire_ff*1f}
Cw_s5 s5 VSS {wire_ff*1f}
Cw_s4 s4 VSS {wire_ff*1f}
Cw_s3 s3 VSS {wire_ff*1f}
Cw_s2 s2 VSS {wire_ff*1f}
Cw_s1 s1 VSS {wire_ff*1f}
Cw_s0 s0 VSS {wire_ff*1f}
Cw_g0b g0b VSS {wire_ff*1f}
Cw_g1b g1b VSS {wire_ff*1f}
Cw_g2b g2b VSS {wire_ff*1f}
Cw_g3b g3b VSS {wire_ff*1f}
Cw_ma0 ma0 VSS {wire_ff*1f}
Cw_ma1 ma1 VSS {wire_ff*1f}
Cw_ma2 ma2 VSS {wire_ff*1f}
Cw_ma3 ma3 VSS {wire_ff*1f}
Cw_ma4 ma4 VSS {wire_ff*1f}
Cw_ma5 ma5 VSS {wire_ff*1f}
Cw_ma6 ma6 VSS {wire_ff*1f}
Cw_ma7 ma7 VSS {wire_ff*1f}
Cw_mb0 mb0 VSS {wire_ff*1f}
Cw_mb1 mb1 VSS {wire_ff*1f}
Cw_mb2 mb2 VSS {wire_ff*1f}
Cw_mb3 mb3 VSS {wire_ff*1f}
Cw_mc0 mc0 VSS {wire_ff*1f}
Cw_mc1 mc1 VSS {wire_ff*1f}
Cw_f0b f0b VSS {wire_ff*1f}
Cw_f1b f1b VSS {wire_ff*1f}
Cw_flb flb VSS {wire_ff*1f}
Cw_lon lon VSS {wire_ff*1f}
Cw_lo1 lo1 VSS {wire_ff*1f}
Cw_lo2 lo2 VSS {wire_ff*1f}
Cw_lo lo VSS {wire_ff*1f}
Cw_hin hin VSS {wire_ff*1f}
Cw_hi1 hi1 VSS {wire_ff*1f}
Cw_hi2 hi2 VSS {wire_ff*1f}
Cw_hi hi VSS {wire_ff*1f}
Cw_cln cln VSS {wire_ff*1f}
Cw_cl1 cl1 VSS {wire_ff*1f}
Cw_cl cl VSS {wire_ff*1f}
Cw_fhi fhi VSS {wire_ff*1f}
Cw_flo flo VSS {wire_ff*1f}
.ends loop_int
