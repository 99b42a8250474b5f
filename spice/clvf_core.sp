*-------------------------------------------------------------------------------
* clvf_core.sp  Analog top less oscillator, divider and output buffer
*-------------------------------------------------------------------------------
* Every analog block but ring_vco, divider and outbuf, wired as in clvf_top.
* The loop bench's settling run closes this core around a behavioural
* oscillator and divider; clvf_top closes it around the transistor ones.
*
* REF_IN   reference pin, 250 MHz, 0/VDD
* DIV      divider output, 250 MHz in lock (input here)
* VCTRL    ring control from the inner loop filter, 0.15..0.55 V (output)
* REF      buffered reference for the logic (output)
* LO HI    V_CTRL near the bottom or top of its range (outputs)
* OSC      OTA1 offset comparator (output)
* VT       outer filter node V_T, analog test pin; a bench may force it
*          when PLLEN = 0 and PRE = 0
* EN FLLEN PLLEN GEAR PRE F0 F1 OSEN IG0..IG3 T0..T3 CF0..CF4 OS0..OS5 L0..L3
*          static controls, 0/VDD
*
* The damping pump (Xdpfd, Xdp) puts a current into SUM while REF and DIV
* differ, I_d per second of phase error: charge per cycle against the divider's
* timing, as the converter's own slope, so it adds to that slope and takes the
* inner loop's slow pole out of the outer loop (doc/failures/
* outer-peaking-damping.md). It has a detector of its own on REF and DIV so that
* the main PFD's load, and with it the reset pulse and pump matching its bench
* measured, stay as they are. I_d is a switched-capacitor copy of the packet
* (Xdpb, 0.6 % of f_ref Q_D), so it tracks the converter's slope over corners;
* it is on in the normal gear with the outer loop closed only (DPEN = PLLEN and
* not GEAR): during the calibration's ratio counts it would phase-lock the
* inner loop.
*-------------------------------------------------------------------------------
.subckt clvf_core VDD VSS REF_IN DIV VCTRL REF LO HI OSC VT EN FLLEN PLLEN GEAR PRE F0 F1
+ OSEN IG0 IG1 IG2 IG3 T0 T1 T2 T3 CF0 CF1 CF2 CF3 CF4 OS0 OS1 OS2 OS3 OS4 OS5 L0 L1 L2 L3

* reference and bias
Xrefbuf VDD VSS REF_IN REF refbuf
Xbias   VDD VSS EN IBCP IBOTA IBBUF IBREF IBMON bias
Xvref   VDD VSS VX VCM VT0 T0 T1 T2 T3 IBREF vref

* inner loop
Xconv   VDD VSS REF DIV VX VTB SUM CF0 CF1 CF2 CF3 CF4 L0 L1 L2 L3 fv_conv
Xint    VDD VSS SUM VX VCM REF IG0 IG1 IG2 IG3 FLLEN F0 F1 OSEN OS0 OS1 OS2 OS3 OS4 OS5
+ VCTRL OSC IBOTA loop_int
Xmon    VDD VSS REF VCTRL LO HI ctrl_mon

* outer loop
Xpfd    VDD VSS REF DIV UP UPB DN DNB pfd
Xcp     VDD VSS UP UPB DN DNB IBCP PLLEN GEAR VT cpump
Xlf     VDD VSS VT PRE GEAR VT0 lf_outer
Xvtbuf  VDD VSS VT VTB IBBUF vbuf
Rtz     VTB  vtbd {0.5*res_scale}              $ series zero: phase margin into the decoupling
Ctb     vtbd VSS  {200p*cap_scale}             $ the buffer's dominant pole, holds V_TB under C_T's packets
Xdpfd   VDD VSS REF DIV DUP DUPB DDN DDNB pfd              $ damping pump's own detector
Xdpb    VDD VSS REF VX PLLEN GEAR DPEN IBD dpbias          $ its current, 0.6 % of f_ref Q_D
Xdp     VDD VSS DUP DUPB DDN DDNB IBD DPEN VSS SUM cpump   $ damping pump into SUM

* wiring
Cw_ibcp  IBCP  VSS {wire_ff*1f}
Cw_ibota IBOTA VSS {wire_ff*1f}
Cw_ibbuf IBBUF VSS {wire_ff*1f}
Cw_ibref IBREF VSS {wire_ff*1f}
Cw_ibmon IBMON VSS {wire_ff*1f}
Cw_vx    VX    VSS {wire_ff*1f}
Cw_vcm   VCM   VSS {wire_ff*1f}
Cw_vt0   VT0   VSS {wire_ff*1f}
Cw_vtb   VTB   VSS {wire_ff*1f}
Cw_sum   SUM   VSS {wire_ff*1f}
Cw_up    UP    VSS {wire_ff*1f}
Cw_upb   UPB   VSS {wire_ff*1f}
Cw_dn    DN    VSS {wire_ff*1f}
Cw_dnb   DNB   VSS {wire_ff*1f}
Cw_vt    VT    VSS {wire_ff*1f}
Cw_vtbd  vtbd  VSS {wire_ff*1f}
Cw_dup   DUP   VSS {wire_ff*1f}
Cw_dupb  DUPB  VSS {wire_ff*1f}
Cw_ddn   DDN   VSS {wire_ff*1f}
Cw_ddnb  DDNB  VSS {wire_ff*1f}
Cw_ibd   IBD   VSS {wire_ff*1f}
Cw_dpen  DPEN  VSS {wire_ff*1f}
.ends clvf_core
