*-------------------------------------------------------------------------------
* vbuf.sp  Unity-gain reference buffer for packet voltages
*-------------------------------------------------------------------------------
* Copies IN to OUT for the converter's packet plates. NMOS pair with a PMOS
* mirror drives a large PMOS source device; the external decoupling capacitor
* (>= 200 pF) is the dominant pole, so OUT must always carry it.
* IN   input, 0.3..0.4 V, high impedance
* OUT  output, sources >= 4 mA peaks, sinks 0.3 mA
* IB   10 uA sourced into the block at 0.25..0.45 V
*-------------------------------------------------------------------------------
.subckt vbuf VDD VSS IN OUT IB
* bias
Nmb   IB   IB  VSS VSS nmos_lvt nfin=4   l=80n  $ 2.5 uA a fin: diode near 0.38 V
Nmt   tail IB  VSS VSS nmos_lvt nfin=160 l=80n  $ 40x: 400 uA tail, sets the noise
* input pair, feedback on the mirror side
Nm1   x    OUT tail VSS nmos_slvt nfin=100 l=40n $ 2 uA a fin: gm 3.6 mS, low VGS for tail headroom
Nm2   y    IN  tail VSS nmos_slvt nfin=100 l=40n $ matched to Nm1
Nmp3  x    x   VDD VDD pmos_lvt nfin=80 l=80n   $ mirror load, long for gain and flicker
Nmp4  y    x   VDD VDD pmos_lvt nfin=80 l=80n   $ matched to Nmp3
* output stage
Nmp5  OUT  y   VDD VDD pmos_lvt nfin=600 l=20n  $ 3.3 mA mean, 6 mA peak into the packets
Nm6   OUT  IB  VSS VSS nmos_lvt nfin=120 l=80n  $ 30x: 0.3 mA standing sink
Cw_tail tail VSS {wire_ff*1f}
Cw_x    x    VSS {wire_ff*1f}
Cw_y    y    VSS {wire_ff*1f}
.ends vbuf
