*-------------------------------------------------------------------------------
* clvf_top.sp  Analog top of the CLVF clock synthesiser
*-------------------------------------------------------------------------------
* REF_IN   reference pin, 250 MHz from a 50 Ohm source
* CLK_OUT  synthesised clock, 3.25..4.75 GHz, into 30 fF
* DIV REF  divider output and buffered reference, for the logic
* LO HI    V_CTRL near either end of its range, for the logic
* OSC      OTA1 offset comparator, for the logic
* VT       outer filter node, analog test pin
* B0..B4 N0..N4 IG0..IG3 T0..T3 CF0..CF4 OS0..OS5 EN FLLEN PLLEN GEAR PRE F0 F1 OSEN L0..L3
*          from the logic, 0/VDD
*-------------------------------------------------------------------------------
.subckt clvf_top VDD VSS REF_IN CLK_OUT DIV REF LO HI OSC VT B0 B1 B2 B3 B4 N0 N1 N2 N3 N4
+ IG0 IG1 IG2 IG3 T0 T1 T2 T3 CF0 CF1 CF2 CF3 CF4 OS0 OS1 OS2 OS3 OS4 OS5
+ EN FLLEN PLLEN GEAR PRE F0 F1 OSEN L0 L1 L2 L3

Xcore VDD VSS REF_IN DIV VCTRL REF LO HI OSC VT EN FLLEN PLLEN GEAR PRE F0 F1
+ OSEN IG0 IG1 IG2 IG3 T0 T1 T2 T3 CF0 CF1 CF2 CF3 CF4 OS0 OS1 OS2 OS3 OS4 OS5 L0 L1 L2 L3 clvf_core
Xring VDD VSS VCTRL B0 B1 B2 B3 B4 RING ring_vco
Xdiv  VDD VSS RING N0 N1 N2 N3 N4 DIV divider
Xout  VDD VSS RING CLK_OUT outbuf

* wiring
Cw_vctrl VCTRL VSS {wire_ff*1f}
Cw_ring  RING  VSS {wire_ff*1f}
.ends clvf_top
