*-------------------------------------------------------------------------------
* vbuf.sp  Unity-gain reference buffer for packet voltages
*-------------------------------------------------------------------------------
* Copies IN to OUT for the converter's packet plates. NMOS pair with a PMOS
* mirror drives a large PMOS source device; the external decoupling capacitor
* (>= 200 pF) is the dominant pole, so OUT must always carry it.
* The output stage is class A: its standing current, set by the sink, is its
* gm, and its gm times the first stage's gain over the decoupling is the loop's
* bandwidth. Two sizes share the cell:
*   default      nout=600, nsink=120: the V_T copy into 200 pF behind 0.5 Ohm
*                (0.3 mA standing; 67 degrees of margin at ff, ideal load)
*   V_X (vref)   nout=1800, nsink=450: into 820 pF, 1.1 mA standing, so V_X
*                settles within 20 ns of the packets' start at ss (DR-26)
* Each keeps the output device's current per fin (about 0.65 uA) at that of
* the mirror's balance, so the buffer's systematic offset, and with it V_X's
* level, stays where the converter's balance was set.
* IN   input, 0.3..0.4 V, high impedance
* OUT  output; the packets' mean draw is about 0.1 mA, their edges are taken
*      by the decoupling
* IB   10 uA sourced into the block at 0.25..0.45 V
*-------------------------------------------------------------------------------
.subckt vbuf VDD VSS IN OUT IB nout=600 nsink=120
* bias
Nmb   IB   IB  VSS VSS nmos_lvt nfin=4   l=80n  $ 2.5 uA a fin: diode near 0.38 V
Nmt   tail IB  VSS VSS nmos_lvt nfin=160 l=80n  $ 40x: 400 uA tail, sets the noise
* input pair, feedback on the mirror side
Nm1   x    OUT tail VSS nmos_slvt nfin=100 l=40n $ 2 uA a fin: gm 3.6 mS, low VGS for tail headroom
Nm2   y    IN  tail VSS nmos_slvt nfin=100 l=40n $ matched to Nm1
Nmp3  x    x   VDD VDD pmos_lvt nfin=80 l=80n   $ mirror load, long for gain and flicker
Nmp4  y    x   VDD VDD pmos_lvt nfin=80 l=80n   $ matched to Nmp3
* output stage
Nmp5  OUT  y   VDD VDD pmos_lvt nfin={nout} l=20n $ fins in proportion to the standing current: same VSG, same offset
Nm6   OUT  IB  VSS VSS nmos_lvt nfin={nsink} l=80n $ 2.5 uA a fin: the standing current, the output stage's gm
Cw_tail tail VSS {wire_ff*1f}
Cw_x    x    VSS {wire_ff*1f}
Cw_y    y    VSS {wire_ff*1f}
.ends vbuf
