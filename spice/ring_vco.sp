*-------------------------------------------------------------------------------
* ring_vco.sp  Three-stage current-starved ring with band capacitors
*-------------------------------------------------------------------------------
* Each stage is an inverter between a footer and a header. Half of each footer
* and header is always on, the other half follows V_CTRL, so the control moves
* a band by about +-17 % only. Band capacitors hang on every stage node through
* NMOS switches; a set bit adds capacitance, so code 0 is the fastest band.
*
*   VCTRL   control, 0.15 to 0.55 V, frequency rises with it (gates only)
*   B0..B4  band code, B4 the MSB, 0/VDD static levels
*   OUT     rail-to-rail clock for the divider and the output buffer
*-------------------------------------------------------------------------------
.subckt ring_vco VDD VSS VCTRL B0 B1 B2 B3 B4 OUT

* header bias: VDD - V(vbp) tracks V_CTRL so rise and fall delays tune together
Nmbn  vbp   VCTRL VSS  VSS nmos_slvt nfin=4  l=40n  $ n/p pair equal: mirrors V_CTRL about mid-supply
Nmbp  vbp   vbp   VDD  VDD pmos_slvt nfin=4  l=40n  $ diode; 40 nm for flicker
Cvbp  vbp   VDD   {100f*cap_scale}                 $ filters the bias pair's white noise

*-------------------------------------------------------------------------------
* stage 1: n3 -> n1
*-------------------------------------------------------------------------------
Nmn1  n1  n3  fn1  VSS nmos_lvt nfin=96 l=40n  $ 96 fins: 0.6 mW at 4.75 GHz into 60..260 fF
Nmp1  n1  n3  fp1  VDD pmos_lvt nfin=96 l=40n  $ same fins as the NMOS, lvt p and n nearly equal
Nmnf1 fn1 VDD VSS  VSS nmos_lvt nfin=48 l=40n  $ fixed footer: sets the band's floor at 0.15 V
Nmnc1 fn1 VCTRL VSS VSS nmos_slvt nfin=48 l=40n $ control footer, slvt: conducts from 0.2 V, +-17 % span
Nmpf1 fp1 VSS VDD  VDD pmos_lvt nfin=48 l=40n  $ fixed header, as the footer
Nmpc1 fp1 vbp VDD  VDD pmos_slvt nfin=48 l=40n  $ control header, as the footer
Cfx1  n1  VSS {20f*cap_scale}                  $ code 0 tops out at 6.5 GHz at ss, 15 GHz at ff
Cb10  n1  s10 {5.2f*cap_scale}                 $ band LSB: 7 % step at code 0
Cb11  n1  s11 {10.4f*cap_scale}
Cb12  n1  s12 {20.8f*cap_scale}
Cb13  n1  s13 {41.6f*cap_scale}
Cb14  n1  s14 {83.2f*cap_scale}                $ band MSB
Nms10 s10 B0 VSS VSS nmos_lvt nfin=5  l=20n    $ switches 1 fin per fF: RC under 3 ps
Nms11 s11 B1 VSS VSS nmos_lvt nfin=10 l=20n     $ 10 fins: 1 fin per fF of its band capacitor, RC under 3 ps
Nms12 s12 B2 VSS VSS nmos_lvt nfin=21 l=20n     $ 21 fins: 1 fin per fF of its band capacitor, RC under 3 ps
Nms13 s13 B3 VSS VSS nmos_lvt nfin=42 l=20n     $ 42 fins: 1 fin per fF of its band capacitor, RC under 3 ps
Nms14 s14 B4 VSS VSS nmos_lvt nfin=83 l=20n     $ 83 fins: 1 fin per fF of its band capacitor, RC under 3 ps
Nmdn1 d1  n1  VSS  VSS nmos_lvt nfin=7 l=20n   $ dummy of the output buffer's first stage
Nmdp1 d1  n1  VDD  VDD pmos_lvt nfin=5 l=20n   $ keeps the three stage loads equal

*-------------------------------------------------------------------------------
* stage 2: n1 -> n2, as stage 1
*-------------------------------------------------------------------------------
Nmn2  n2  n1  fn2  VSS nmos_lvt nfin=96 l=40n   $ as stage 1's Nmn1
Nmp2  n2  n1  fp2  VDD pmos_lvt nfin=96 l=40n   $ as stage 1's Nmp1
Nmnf2 fn2 VDD VSS  VSS nmos_lvt nfin=48 l=40n   $ as stage 1's Nmnf1
Nmnc2 fn2 VCTRL VSS VSS nmos_slvt nfin=48 l=40n $ as stage 1's Nmnc1
Nmpf2 fp2 VSS VDD  VDD pmos_lvt nfin=48 l=40n   $ as stage 1's Nmpf1
Nmpc2 fp2 vbp VDD  VDD pmos_slvt nfin=48 l=40n  $ as stage 1's Nmpc1
Cfx2  n2  VSS {20f*cap_scale}
Cb20  n2  s20 {5.2f*cap_scale}
Cb21  n2  s21 {10.4f*cap_scale}
Cb22  n2  s22 {20.8f*cap_scale}
Cb23  n2  s23 {41.6f*cap_scale}
Cb24  n2  s24 {83.2f*cap_scale}
Nms20 s20 B0 VSS VSS nmos_lvt nfin=5  l=20n     $ 5 fins: 1 fin per fF of its band capacitor, RC under 3 ps
Nms21 s21 B1 VSS VSS nmos_lvt nfin=10 l=20n     $ 10 fins: 1 fin per fF of its band capacitor, RC under 3 ps
Nms22 s22 B2 VSS VSS nmos_lvt nfin=21 l=20n     $ 21 fins: 1 fin per fF of its band capacitor, RC under 3 ps
Nms23 s23 B3 VSS VSS nmos_lvt nfin=42 l=20n     $ 42 fins: 1 fin per fF of its band capacitor, RC under 3 ps
Nms24 s24 B4 VSS VSS nmos_lvt nfin=83 l=20n     $ 83 fins: 1 fin per fF of its band capacitor, RC under 3 ps
Nmdn2 d2  n2  VSS  VSS nmos_lvt nfin=7 l=20n    $ as stage 1's Nmdn1
Nmdp2 d2  n2  VDD  VDD pmos_lvt nfin=5 l=20n    $ as stage 1's Nmdp1

*-------------------------------------------------------------------------------
* stage 3: n2 -> n3, as stage 1
*-------------------------------------------------------------------------------
Nmn3  n3  n2  fn3  VSS nmos_lvt nfin=96 l=40n   $ as stage 1's Nmn1
Nmp3  n3  n2  fp3  VDD pmos_lvt nfin=96 l=40n   $ as stage 1's Nmp1
Nmnf3 fn3 VDD VSS  VSS nmos_lvt nfin=48 l=40n   $ as stage 1's Nmnf1
Nmnc3 fn3 VCTRL VSS VSS nmos_slvt nfin=48 l=40n $ as stage 1's Nmnc1
Nmpf3 fp3 VSS VDD  VDD pmos_lvt nfin=48 l=40n   $ as stage 1's Nmpf1
Nmpc3 fp3 vbp VDD  VDD pmos_slvt nfin=48 l=40n  $ as stage 1's Nmpc1
Cfx3  n3  VSS {20f*cap_scale}
Cb30  n3  s30 {5.2f*cap_scale}
Cb31  n3  s31 {10.4f*cap_scale}
Cb32  n3  s32 {20.8f*cap_scale}
Cb33  n3  s33 {41.6f*cap_scale}
Cb34  n3  s34 {83.2f*cap_scale}
Nms30 s30 B0 VSS VSS nmos_lvt nfin=5  l=20n     $ 5 fins: 1 fin per fF of its band capacitor, RC under 3 ps
Nms31 s31 B1 VSS VSS nmos_lvt nfin=10 l=20n     $ 10 fins: 1 fin per fF of its band capacitor, RC under 3 ps
Nms32 s32 B2 VSS VSS nmos_lvt nfin=21 l=20n     $ 21 fins: 1 fin per fF of its band capacitor, RC under 3 ps
Nms33 s33 B3 VSS VSS nmos_lvt nfin=42 l=20n     $ 42 fins: 1 fin per fF of its band capacitor, RC under 3 ps
Nms34 s34 B4 VSS VSS nmos_lvt nfin=83 l=20n     $ 83 fins: 1 fin per fF of its band capacitor, RC under 3 ps

*-------------------------------------------------------------------------------
* output buffer: n3 -> ob -> OUT
*-------------------------------------------------------------------------------
Nmon1 ob  n3  VSS  VSS nmos_lvt nfin=7  l=20n  $ n 7 : p 5 slices n3 where OUT's duty is 50 %
Nmop1 ob  n3  VDD  VDD pmos_lvt nfin=5  l=20n  $ small: 2 % of the stage load
Nmon2 OUT ob  VSS  VSS nmos_lvt nfin=12 l=20n  $ 10 ps edges into divider plus outbuf, 15 fF
Nmop2 OUT ob  VDD  VDD pmos_lvt nfin=12 l=20n   $ as Nmon2: equal rise and fall

* wiring
Cw_vbp vbp VSS {wire_ff*1f}
Cw_n1  n1  VSS {wire_ff*1f}
Cw_n2  n2  VSS {wire_ff*1f}
Cw_n3  n3  VSS {wire_ff*1f}
Cw_fn1 fn1 VSS {wire_ff*1f}
Cw_fn2 fn2 VSS {wire_ff*1f}
Cw_fn3 fn3 VSS {wire_ff*1f}
Cw_fp1 fp1 VSS {wire_ff*1f}
Cw_fp2 fp2 VSS {wire_ff*1f}
Cw_fp3 fp3 VSS {wire_ff*1f}
Cw_s10 s10 VSS {wire_ff*1f}
Cw_s11 s11 VSS {wire_ff*1f}
Cw_s12 s12 VSS {wire_ff*1f}
Cw_s13 s13 VSS {wire_ff*1f}
Cw_s14 s14 VSS {wire_ff*1f}
Cw_s20 s20 VSS {wire_ff*1f}
Cw_s21 s21 VSS {wire_ff*1f}
Cw_s22 s22 VSS {wire_ff*1f}
Cw_s23 s23 VSS {wire_ff*1f}
Cw_s24 s24 VSS {wire_ff*1f}
Cw_s30 s30 VSS {wire_ff*1f}
Cw_s31 s31 VSS {wire_ff*1f}
Cw_s32 s32 VSS {wire_ff*1f}
Cw_s33 s33 VSS {wire_ff*1f}
Cw_s34 s34 VSS {wire_ff*1f}
Cw_d1  d1  VSS {wire_ff*1f}
Cw_d2  d2  VSS {wire_ff*1f}
Cw_ob  ob  VSS {wire_ff*1f}
.ends ring_vco
