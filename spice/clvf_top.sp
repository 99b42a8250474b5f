*-------------------------------------------------------------------------------
* clvf_top.sp  Analog top of the CLVF clock synthesiser
*-------------------------------------------------------------------------------
* REF_IN   reference pin, 250 MHz from a 50 Ohm source
* CLK_OUT  synthesised clock, 3.25..4.75 GHz, into 30 fF
* DIV REF  divider output and buffered reference, for the logic
* LO HI    V_CTRL near either end of its range, for the logic
* B0..B4 N0..N4 IG0..IG3 T0..T2 EN FLLEN PLLEN GEAR PRE F0 F1   from the logic, 0/VDD
*-------------------------------------------------------------------------------
.subckt clvf_top VDD VSS REF_IN CLK_OUT DIV REF LO HI B0 B1 B2 B3 B4 N0 N1 N2 N3 N4
+ IG0 IG1 IG2 IG3 T0 T1 T2 EN FLLEN PLLEN GEAR PRE F0 F1

Xcore VDD VSS REF_IN DIV VCTRL REF LO HI EN FLLEN PLLEN GEAR PRE F0 F1
+ IG0 IG1 IG2 IG3 T0 T1 T2 clvf_core
Xring VDD VSS VCTRL B0 B1 B2 B3 B4 RING ring_vco
Xdiv  VDD VSS RING N0 N1 N2 N3 N4 DIV divider
Xout  VDD VSS RING CLK_OUT outbuf

* wiring
Cw_vctrl VCTRL VSS {wire_ff*1f}
Cw_ring  RING  VSS {wire_ff*1f}
.ends clvf_top
