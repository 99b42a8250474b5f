*-------------------------------------------------------------------------------
* fv_conv.sp  Switched-capacitor frequency-to-voltage converter packets
*-------------------------------------------------------------------------------
* Each DIV rising edge starts a transfer that removes a packet from SUM; each
* REF rising edge starts one that adds one. Both clocks run through matching
* phase generators: an edge-set latch held for a fixed transfer time (RC delay
* line, about 1.5 ns at tt, cleared at once when the latch falls), then a
* non-overlapping transfer/reset pair with tapered switch drivers. DIV's input
* pair alone is slow (Nd1n, Nd2p), so that its packets sit on REF's slower ones.
* Transfer: a-plates on their transfer level; each b-plate reaches SUM through
*           its own common-gate device, which stops it at a fixed level
*           (DIV: NMOS, b ends near V_L = 0.3 VDD; REF: PMOS, near V_H = 0.7 VDD).
* Reset:    b-plates on V_X, a-plates on their reset level.
*   C_D  a: V_X (reset) -> VSS (transfer)    removes C_D*V_L + C_bD*(V_L - V_X)
*   C_F  a: V_X (reset) -> VDD (transfer)    adds    C_F*(VDD - V_H)
*   C_T  a: VSS (reset) -> V_TB (transfer)   adds    C_T*(V_TB + V_X - V_H)
*   REF b-plate (C_F, C_T, trim steps)       less    C_bR*(V_H - V_X)
* Each plate's swing starts from V_X on both plates, so V_X cancels from C_D's
* and C_F's packets: both are set by VDD and the levels alone, and V_X (its
* buffer's offset) reaches the net charge only through C_T, C_bD and C_bR
* (3 pF against 37 pF when C_F's a-plate swung from VSS to V_X). The packets
* are C_D*0.3 VDD, so C_T is 0.085 C_D, not 0.14, for the same K_oeq.
* V_L comes from a 16-tap string through the DIV level trim (L3..L0, 10.9 mV
* a code at 0.7 V, code 8 nominal), which the calibration sets from a ratio
* count before the C_F trim: it takes up the common gates' threshold mismatch
* (a level's error moves the ratio by about 6 % a code's worth).
* A packet's charge depends on its own b-plate's end level, not on SUM: the
* other packet's disturbance of SUM reaches it only through the common gate's
* output conductance (gm/gds about 35 at its end for 40 nm devices, 0.14 V of
* drain-source), so the net charge per cycle hardly moves with the divider's
* timing. Each side's level has its own divider and gate bias, and V_X a local
* reservoir, so neither side's steps reach the other's levels. No bias node has
* a slow memory: each gate sits on a 40 uA replica behind a stiff divider, some
* 1.5 kOhm on 1.7 pF (about 2.5 ns), so its mean follows the packets within
* 20 ns (a 0.1 mV drift of a level is 0.1 mV on SUM, 30 ps of divider phase). The
* b-plates reset to the buffered V_X, not to VCM: out of lock the reset
* charges do not balance, which the VCM ladder cannot absorb.
* Every switch is sized in proportion to its capacitor, so each plate settles
* with the same time constant and the settling error cancels in the ratio.
* REF, DIV  0/VDD clocks, one 2-fin inverter each
* VX, VTB   buffered packet voltages, about VDD/2
* SUM       summing node of the first integrator
* CF0..CF4  0/VDD C_F ratio trim code c: ratio moved by (c - 16) * 0.39 %
* L0..L3    0/VDD DIV level trim code l: V_L moved by (l - 8) * VDD/64, ratio
*           down by about 6 % a code
*-------------------------------------------------------------------------------
.subckt fv_conv VDD VSS REF DIV VX VTB SUM CF0 CF1 CF2 CF3 CF4 L0 L1 L2 L3

*-------------------------------------------------------------------------------
* packet capacitors
*-------------------------------------------------------------------------------
Cd    bd   ad   {20p*cap_scale}                  $ C_D: 4kT C_D noise budget
Cvx   VX   VSS  {400p*cap_scale}                 $ local V_X reservoir: one side's draw sags the other's level less
Cdb   bd   VSS  {0.705p*cap_scale}              $ C_bD = C_bR = C_F + C_T + every trim step
Cf    br   af   {17.548p*cap_scale}              $ C_F = C_D - C_T at trim code 16, less 16 steps
Ct    br   at   {1.7p*cap_scale}                 $ C_T = 0.085 C_D: K_oeq / N of 100 MHz/V against packets of C_D (V_X - 0.2 VDD)

*-------------------------------------------------------------------------------
* DIV phase generator
*-------------------------------------------------------------------------------
* input buffer, 2-fin gate load on DIV
Nd1p  dk1b DIV  VDD VDD pmos_lvt nfin=2 l=20n   $ <= 5 fF on the pin
Nd1n  dk1b DIV  VSS VSS nmos_lvt nfin=1 l=80n   $ weak, long, into Nd2n's gate: DIV's packets 38/51/71 ps (ff/tt/ss) later, onto REF's slower ones
Nd2p  dk1  dk1b VDD VDD pmos_lvt nfin=1 l=80n   $ weak, long: dk1's slow rise, the rest of that delay
Nd2n  dk1  dk1b VSS VSS nmos_lvt nfin=16 l=20n  $ 16 fins: the delay's load on dk1b; dk1's fall stays fast
* rising-edge pulse: dk1 and not(dk1 delayed by three stages)
Nd3p  dke1 dk1  VDD VDD pmos_lvt nfin=1 l=40n   $ slow, loaded: sets the set-pulse width
Nd3n  dke1 dk1  VSS VSS nmos_lvt nfin=1 l=40n   $ as Nd3p: 1 fin, 40 nm, slow edge for the pulse width
Nd4p  dke2 dke1 VDD VDD pmos_lvt nfin=1 l=40n   $ 1 fin, 40 nm: second slow stage of the set-pulse delay
Nd4n  dke2 dke1 VSS VSS nmos_lvt nfin=1 l=40n   $ as Nd4p: slow, for the pulse width
Nd5p  dke3 dke2 VDD VDD pmos_lvt nfin=1 l=40n   $ 1 fin, 40 nm: third slow stage, its edge ends the pulse
Nd5n  dke3 dke2 VSS VSS nmos_lvt nfin=1 l=40n   $ as Nd5p: slow, for the pulse width
Cde1  dke1 VSS  {2f*cap_scale}                   $ about 100 ps set pulse
Cde2  dke2 VSS  {2f*cap_scale}                   $ as Cde1: the second stage's share of the pulse
Nd6pa dsb  dk1  VDD VDD pmos_lvt nfin=2 l=20n   $ set_b = nand(dk1, dke3)
Nd6pb dsb  dke3 VDD VDD pmos_lvt nfin=2 l=20n   $ 2 fins: NAND pull-ups in parallel, each as a 2-fin inverter
Nd6na dsb  dk1  d6m VSS nmos_lvt nfin=4 l=20n   $ 4 fins: two in series, x 2 the pull-up for equal edges
Nd6nb d6m  dke3 VSS VSS nmos_lvt nfin=4 l=20n   $ as Nd6na: series pair
* set/reset latch: dq = nand(dsb, dqb), dqb = nand(dq, drb)
Nd7pa dq   dsb  VDD VDD pmos_lvt nfin=2 l=20n   $ 2 fins: NAND pull-up, as the set gate's
Nd7pb dq   dqb  VDD VDD pmos_lvt nfin=2 l=20n   $ as Nd7pa: cross-coupled
Nd7na dq   dsb  d7m VSS nmos_lvt nfin=4 l=20n   $ 4 fins: two in series, x 2 the pull-up for equal edges
Nd7nb d7m  dqb  VSS VSS nmos_lvt nfin=4 l=20n   $ as Nd7na: series pair
Nd8pa dqb  dq   VDD VDD pmos_lvt nfin=2 l=20n   $ as Nd7pa: symmetric latch
Nd8pb dqb  drb  VDD VDD pmos_lvt nfin=2 l=20n   $ as Nd7pb: symmetric latch
Nd8na dqb  dq   d8m VSS nmos_lvt nfin=4 l=20n   $ as Nd7na: symmetric latch
Nd8nb d8m  drb  VSS VSS nmos_lvt nfin=4 l=20n   $ as Nd7nb: symmetric latch
* transfer-time line: four slow-fall RC stages, each followed by an inverter
Nd9p  dl1  dq   VDD VDD pmos_lvt nfin=2 l=20n   $ fast rise clears the line
Nd9n  dl1  dq   dr1 VSS nmos_lvt nfin=2 l=20n   $ 2 fins: a switch only, Rd1 sets the slow fall
Rd1   dr1  VSS  {28k*res_scale}                  $ RC fall, 0.3 ns a stage
Cdl1  dl1  VSS  {12f*cap_scale}                  $ RC with Rd1: 28k x 12f = 0.34 ns
Nd10p dl1b dl1  VDD VDD pmos_lvt nfin=2 l=20n   $ 2 fins: squares the slow RC edge
Nd10n dl1b dl1  VSS VSS nmos_lvt nfin=2 l=20n   $ as Nd10p: equal drive both edges
Nd11p dl2  dl1b VDD VDD pmos_lvt nfin=2 l=20n   $ as Nd9p: fast rise clears the stage
Nd11n dl2  dl1b dr2 VSS nmos_lvt nfin=2 l=20n   $ as Nd9n: Rd2 sets the fall
Rd2   dr2  VSS  {28k*res_scale}                  $ as Rd1: 0.3 ns a stage
Cdl2  dl2  VSS  {12f*cap_scale}                  $ as Cdl1
Nd12p dl2b dl2  VDD VDD pmos_lvt nfin=2 l=20n   $ as Nd10p: squares the RC edge
Nd12n dl2b dl2  VSS VSS nmos_lvt nfin=2 l=20n   $ as Nd10n: equal drive both edges
Nd13p dl3  dl2b VDD VDD pmos_lvt nfin=2 l=20n   $ as Nd9p: fast rise clears the stage
Nd13n dl3  dl2b dr3 VSS nmos_lvt nfin=2 l=20n   $ as Nd9n: Rd3 sets the fall
Rd3   dr3  VSS  {28k*res_scale}                  $ as Rd1: 0.3 ns a stage
Cdl3  dl3  VSS  {12f*cap_scale}                  $ as Cdl1
Nd14p dl3b dl3  VDD VDD pmos_lvt nfin=2 l=20n   $ as Nd10p: squares the RC edge
Nd14n dl3b dl3  VSS VSS nmos_lvt nfin=2 l=20n   $ as Nd10n: equal drive both edges
Nd15p dl4  dl3b VDD VDD pmos_lvt nfin=2 l=20n   $ as Nd9p: fast rise clears the stage
Nd15n dl4  dl3b dr4 VSS nmos_lvt nfin=2 l=20n   $ as Nd9n: Rd4 sets the fall
Rd4   dr4  VSS  {28k*res_scale}                  $ as Rd1: 0.3 ns a stage
Cdl4  dl4  VSS  {12f*cap_scale}                  $ as Cdl1
Nd16p dqd  dl4  VDD VDD pmos_lvt nfin=2 l=20n   $ 2 fins: squares the last RC edge into dqd
Nd16n dqd  dl4  VSS VSS nmos_lvt nfin=2 l=20n   $ as Nd16p: equal drive both edges
* reset_b = not(dqd): held until the line has cleared behind the falling
* latch (about 80 ps), so the latch cannot race back
Nd17p drb dqd  VDD VDD pmos_lvt nfin=2 l=20n    $ 2 fins: reset_b into the latch's 6 fins of gate
Nd17n drb dqd  VSS VSS nmos_lvt nfin=2 l=20n    $ as Nd17p: equal drive both edges
* non-overlap: tpre = nor(dqn, dpr), rpre = nor(dq, dpt), fed back from the drivers
Nd18p dqn  dq   VDD VDD pmos_lvt nfin=2 l=20n   $ 2 fins: dqn into the NOR's 6 fins of gate
Nd18n dqn  dq   VSS VSS nmos_lvt nfin=2 l=20n   $ as Nd18p: equal drive both edges
Nd19pa dtp1 dqn  VDD VDD pmos_lvt nfin=4 l=20n  $ 4 fins: two in series, x 2 the pull-downs for equal edges
Nd19pb dtpre dpr dtp1 VDD pmos_lvt nfin=4 l=20n $ as Nd19pa: series pair
Nd19na dtpre dqn VSS VSS nmos_lvt nfin=2 l=20n  $ 2 fins: NOR pull-down, each as a 2-fin inverter
Nd19nb dtpre dpr VSS VSS nmos_lvt nfin=2 l=20n  $ as Nd19na: dpr high holds the transfer off
Nd20pa drp1 dq   VDD VDD pmos_lvt nfin=4 l=20n  $ as Nd19pa: series pair, x 2 the pull-downs
Nd20pb drpre dpt drp1 VDD pmos_lvt nfin=4 l=20n $ as Nd19pb: series pair
Nd20na drpre dq  VSS VSS nmos_lvt nfin=2 l=20n  $ as Nd19na: NOR pull-down
Nd20nb drpre dpt VSS VSS nmos_lvt nfin=2 l=20n  $ as Nd19na: dpt high holds the reset off
* transfer drivers: dpt (NMOS gates, 2000 fins), dptb (PMOS gates, 1000 fins)
Nd21p dt1  dtpre VDD VDD pmos_lvt nfin=12 l=20n $ 12 fins: first taper step, into 282 fins of driver gates
Nd21n dt1  dtpre VSS VSS nmos_lvt nfin=12 l=20n $ as Nd21p: equal drive both edges
Nd22p dpt  dt1  VDD VDD pmos_lvt nfin=150 l=20n  $ drives 2000 NMOS fins
Nd22n dpt  dt1  VSS VSS nmos_lvt nfin=100 l=20n  $ 100 fins: 250 with Nd22p, fan-out 8 into 2000 fins
Nd23p dt2  dt1  VDD VDD pmos_lvt nfin=16 l=20n   $ 16 fins: third inversion for the PMOS gates, into 125 fins
Nd23n dt2  dt1  VSS VSS nmos_lvt nfin=16 l=20n   $ as Nd23p: equal drive both edges
Nd25p dptb dt2  VDD VDD pmos_lvt nfin=75 l=20n  $ drives 1000 PMOS fins
Nd25n dptb dt2  VSS VSS nmos_lvt nfin=50 l=20n  $ 50 fins: 125 with Nd25p, fan-out 8 into 1000 fins
* reset drivers: dpr (NMOS gates, 2000 fins), dprb (PMOS gates, 2000 fins)
Nd26p dr1x drpre VDD VDD pmos_lvt nfin=12 l=20n $ as Nd21p: first taper step, into 219 fins of driver gates
Nd26n dr1x drpre VSS VSS nmos_lvt nfin=12 l=20n $ as Nd26p: equal drive both edges
Nd27p dpr  dr1x VDD VDD pmos_lvt nfin=112 l=20n  $ drives 2000 NMOS fins
Nd27n dpr  dr1x VSS VSS nmos_lvt nfin=75 l=20n   $ 75 fins: 187 with Nd27p, fan-out 11 into 2000 fins
Nd28p dr2x dr1x VDD VDD pmos_lvt nfin=16 l=20n   $ as Nd23p: third inversion for the PMOS gates
Nd28n dr2x dr1x VSS VSS nmos_lvt nfin=16 l=20n   $ as Nd28p: equal drive both edges
Nd30p dprb dr2x VDD VDD pmos_lvt nfin=112 l=20n $ drives 2000 PMOS fins
Nd30n dprb dr2x VSS VSS nmos_lvt nfin=75 l=20n  $ 75 fins: 187 with Nd30p, fan-out 11 into 2000 fins
* C_D switches, 1000 fins a side for 20 pF: about 5 Ohm each
Nsd1n dcg  dpt  SUM VSS nmos_slvt nfin=1000 l=20n $ common gate to SUM in transfer
Nsd1p dcg  dptb SUM VDD pmos_slvt nfin=1000 l=20n $ PMOS half, as Nsd1n: 50 fins a pF of C_D
Ncgd  dcg  vgn  bd  VSS nmos_lvt nfin=1400 l=40n $ common gate: b ends near vxl, weakly inverted; 40 nm for gm/gds
Nsd2n bd   dpr  VX  VSS nmos_slvt nfin=1000 l=20n $ b to V_X in reset
Nsd2p bd   dprb VX  VDD pmos_slvt nfin=1000 l=20n $ PMOS half, as Nsd2n: b near V_X, both halves conduct
Nsd3n ad   dpt  VSS VSS nmos_slvt nfin=1000 l=20n $ a to VSS in transfer
Nsd4n ad   dpr  VX  VSS nmos_slvt nfin=1000 l=20n $ a to V_X in reset
Nsd4p ad   dprb VX  VDD pmos_slvt nfin=1000 l=20n $ PMOS half, as Nsd4n: a near V_X, both halves conduct

*-------------------------------------------------------------------------------
* REF phase generator, a copy of the DIV one
*-------------------------------------------------------------------------------
Nr1p  rk1b REF  VDD VDD pmos_lvt nfin=2 l=20n   $ <= 5 fF on the pin
Nr1n  rk1b REF  VSS VSS nmos_lvt nfin=2 l=20n   $ as Nr1p: one 2-fin inverter on the pin, no delay
Nr2p  rk1  rk1b VDD VDD pmos_lvt nfin=4 l=20n   $ 4 fins: x 2 the first, drives the edge gate and delay
Nr2n  rk1  rk1b VSS VSS nmos_lvt nfin=4 l=20n   $ as Nr2p: equal drive both edges
Nr3p  rke1 rk1  VDD VDD pmos_lvt nfin=1 l=40n   $ as Nd3p: same set-pulse width as DIV
Nr3n  rke1 rk1  VSS VSS nmos_lvt nfin=1 l=40n   $ as Nd3n: same set-pulse width as DIV
Nr4p  rke2 rke1 VDD VDD pmos_lvt nfin=1 l=40n   $ as Nd4p: same set-pulse width as DIV
Nr4n  rke2 rke1 VSS VSS nmos_lvt nfin=1 l=40n   $ as Nd4n: same set-pulse width as DIV
Nr5p  rke3 rke2 VDD VDD pmos_lvt nfin=1 l=40n   $ as Nd5p: same set-pulse width as DIV
Nr5n  rke3 rke2 VSS VSS nmos_lvt nfin=1 l=40n   $ as Nd5n: same set-pulse width as DIV
Cre1  rke1 VSS  {2f*cap_scale}                   $ as Cde1: about 100 ps set pulse
Cre2  rke2 VSS  {2f*cap_scale}                   $ as Cde2
Nr6pa rsb  rk1  VDD VDD pmos_lvt nfin=2 l=20n   $ as Nd6pa: set_b = nand(rk1, rke3)
Nr6pb rsb  rke3 VDD VDD pmos_lvt nfin=2 l=20n   $ as Nd6pb: NAND pull-up
Nr6na rsb  rk1  r6m VSS nmos_lvt nfin=4 l=20n   $ as Nd6na: series pair, x 2 the pull-up
Nr6nb r6m  rke3 VSS VSS nmos_lvt nfin=4 l=20n   $ as Nd6nb: series pair
Nr7pa rq   rsb  VDD VDD pmos_lvt nfin=2 l=20n   $ as Nd7pa: same latch as DIV
Nr7pb rq   rqb  VDD VDD pmos_lvt nfin=2 l=20n   $ as Nd7pb: same latch as DIV
Nr7na rq   rsb  r7m VSS nmos_lvt nfin=4 l=20n   $ as Nd7na: same latch as DIV
Nr7nb r7m  rqb  VSS VSS nmos_lvt nfin=4 l=20n   $ as Nd7nb: same latch as DIV
Nr8pa rqb  rq   VDD VDD pmos_lvt nfin=2 l=20n   $ as Nd8pa: same latch as DIV
Nr8pb rqb  rrb  VDD VDD pmos_lvt nfin=2 l=20n   $ as Nd8pb: same latch as DIV
Nr8na rqb  rq   r8m VSS nmos_lvt nfin=4 l=20n   $ as Nd8na: same latch as DIV
Nr8nb r8m  rrb  VSS VSS nmos_lvt nfin=4 l=20n   $ as Nd8nb: same latch as DIV
Nr9p  rl1  rq   VDD VDD pmos_lvt nfin=2 l=20n   $ as Nd9p: fast rise clears the line
Nr9n  rl1  rq   rr1 VSS nmos_lvt nfin=2 l=20n   $ as Nd9n: Rr1 sets the fall
Rr1   rr1  VSS  {28k*res_scale}                  $ as Rd1: same transfer time as DIV
Crl1  rl1  VSS  {12f*cap_scale}                  $ as Cdl1: RC 0.34 ns with Rr1
Nr10p rl1b rl1  VDD VDD pmos_lvt nfin=2 l=20n   $ as Nd10p: squares the RC edge
Nr10n rl1b rl1  VSS VSS nmos_lvt nfin=2 l=20n   $ as Nd10n: equal drive both edges
Nr11p rl2  rl1b VDD VDD pmos_lvt nfin=2 l=20n   $ as Nd11p: fast rise clears the stage
Nr11n rl2  rl1b rr2 VSS nmos_lvt nfin=2 l=20n   $ as Nd11n: Rr2 sets the fall
Rr2   rr2  VSS  {28k*res_scale}                  $ as Rd2: same transfer time as DIV
Crl2  rl2  VSS  {12f*cap_scale}                  $ as Cdl2
Nr12p rl2b rl2  VDD VDD pmos_lvt nfin=2 l=20n   $ as Nd12p: squares the RC edge
Nr12n rl2b rl2  VSS VSS nmos_lvt nfin=2 l=20n   $ as Nd12n: equal drive both edges
Nr13p rl3  rl2b VDD VDD pmos_lvt nfin=2 l=20n   $ as Nd13p: fast rise clears the stage
Nr13n rl3  rl2b rr3 VSS nmos_lvt nfin=2 l=20n   $ as Nd13n: Rr3 sets the fall
Rr3   rr3  VSS  {28k*res_scale}                  $ as Rd3: same transfer time as DIV
Crl3  rl3  VSS  {12f*cap_scale}                  $ as Cdl3
Nr14p rl3b rl3  VDD VDD pmos_lvt nfin=2 l=20n   $ as Nd14p: squares the RC edge
Nr14n rl3b rl3  VSS VSS nmos_lvt nfin=2 l=20n   $ as Nd14n: equal drive both edges
Nr15p rl4  rl3b VDD VDD pmos_lvt nfin=2 l=20n   $ as Nd15p: fast rise clears the stage
Nr15n rl4  rl3b rr4 VSS nmos_lvt nfin=2 l=20n   $ as Nd15n: Rr4 sets the fall
Rr4   rr4  VSS  {28k*res_scale}                  $ as Rd4: same transfer time as DIV
Crl4  rl4  VSS  {12f*cap_scale}                  $ as Cdl4
Nr16p rqd  rl4  VDD VDD pmos_lvt nfin=2 l=20n   $ as Nd16p: squares the last RC edge into rqd
Nr16n rqd  rl4  VSS VSS nmos_lvt nfin=2 l=20n   $ as Nd16n: equal drive both edges
Nr17p rrb rqd  VDD VDD pmos_lvt nfin=2 l=20n    $ as Nd17p: reset_b into the latch
Nr17n rrb rqd  VSS VSS nmos_lvt nfin=2 l=20n    $ as Nd17n: equal drive both edges
Nr18p rqn  rq   VDD VDD pmos_lvt nfin=2 l=20n   $ as Nd18p: rqn into the NOR
Nr18n rqn  rq   VSS VSS nmos_lvt nfin=2 l=20n   $ as Nd18n: equal drive both edges
Nr19pa rtp1 rqn  VDD VDD pmos_lvt nfin=4 l=20n  $ as Nd19pa: series pair, x 2 the pull-downs
Nr19pb rtpre rpr rtp1 VDD pmos_lvt nfin=4 l=20n $ as Nd19pb: series pair
Nr19na rtpre rqn VSS VSS nmos_lvt nfin=2 l=20n  $ as Nd19na: NOR pull-down
Nr19nb rtpre rpr VSS VSS nmos_lvt nfin=2 l=20n  $ as Nd19nb: rpr high holds the transfer off
Nr20pa rrp1 rq   VDD VDD pmos_lvt nfin=4 l=20n  $ as Nd20pa: series pair, x 2 the pull-downs
Nr20pb rrpre rpt rrp1 VDD pmos_lvt nfin=4 l=20n $ as Nd20pb: series pair
Nr20na rrpre rq  VSS VSS nmos_lvt nfin=2 l=20n  $ as Nd20na: NOR pull-down
Nr20nb rrpre rpt VSS VSS nmos_lvt nfin=2 l=20n  $ as Nd20nb: rpt high holds the reset off
* transfer drivers: rpt (NMOS gates, 1100 fins), rptb (PMOS gates, 2000 fins)
Nr21p rt1  rtpre VDD VDD pmos_lvt nfin=12 l=20n $ as Nd21p: first taper step, into 282 fins of driver gates
Nr21n rt1  rtpre VSS VSS nmos_lvt nfin=12 l=20n $ as Nd21n: equal drive both edges
Nr22p rpt  rt1  VDD VDD pmos_lvt nfin=150 l=20n $ as Nd22p; rpt drives 1085 fins, fan-out 4
Nr22n rpt  rt1  VSS VSS nmos_lvt nfin=100 l=20n $ as Nd22n: 250 fins with Nr22p
Nr23p rt2  rt1  VDD VDD pmos_lvt nfin=16 l=20n  $ as Nd23p: third inversion for the PMOS gates, into 187 fins
Nr23n rt2  rt1  VSS VSS nmos_lvt nfin=16 l=20n  $ as Nd23n: equal drive both edges
Nr25p rptb rt2  VDD VDD pmos_lvt nfin=112 l=20n $ drives 2035 PMOS fins: b-plate, C_F and C_T a-plates
Nr25n rptb rt2  VSS VSS nmos_lvt nfin=75 l=20n  $ 75 fins: 187 with Nr25p, fan-out 11 into 2035 fins
* reset drivers: rpr (NMOS gates, 2000 fins), rprb (PMOS gates, 2000 fins)
Nr26p rr1x rrpre VDD VDD pmos_lvt nfin=12 l=20n $ as Nd26p: first taper step, into 282 fins of driver gates
Nr26n rr1x rrpre VSS VSS nmos_lvt nfin=12 l=20n $ as Nd26n: equal drive both edges
Nr27p rpr  rr1x VDD VDD pmos_lvt nfin=150 l=20n $ drives 2035 NMOS fins: b-plate, C_F and C_T a-plates
Nr27n rpr  rr1x VSS VSS nmos_lvt nfin=100 l=20n $ 100 fins: 250 with Nr27p, fan-out 8 into 2035 fins
Nr28p rr2x rr1x VDD VDD pmos_lvt nfin=16 l=20n  $ as Nd28p: third inversion for the PMOS gates
Nr28n rr2x rr1x VSS VSS nmos_lvt nfin=16 l=20n  $ as Nd28n: equal drive both edges
Nr30p rprb rr2x VDD VDD pmos_lvt nfin=112 l=20n $ drives 2000 PMOS fins
Nr30n rprb rr2x VSS VSS nmos_lvt nfin=75 l=20n  $ as Nd30n
* C_F + C_T shared b-plate switches, 1000 fins for 20 pF
Nsr1n rcg  rpt  SUM VSS nmos_slvt nfin=1000 l=20n $ common gate to SUM in transfer
Nsr1p rcg  rptb SUM VDD pmos_slvt nfin=1000 l=20n $ PMOS half, as Nsr1n: 1000 fins for about 20 pF
Ncgr  rcg  vgp  br  VDD pmos_lvt nfin=1400 l=40n $ common gate: b ends near vxh; 40 nm for gm/gds
Nsr2n br   rpr  VX  VSS nmos_slvt nfin=1000 l=20n $ b to V_X in reset
Nsr2p br   rprb VX  VDD pmos_slvt nfin=1000 l=20n $ PMOS half, as Nsr2n: b near V_X, both halves conduct
* C_F a-plate, 950 fins for 19 pF (C_F with every trim step)
Nsf3p af   rptb VDD VDD pmos_slvt nfin=950 l=20n $ a to VDD in transfer: VDD, not V_X, sets the swing
Nsf4n af   rpr  VX  VSS nmos_slvt nfin=950 l=20n $ a to V_X in reset
Nsf4p af   rprb VX  VDD pmos_slvt nfin=950 l=20n $ with Nsf4n: a near V_X, both devices conduct
* C_T a-plate, 85 fins for 1.7 pF
Nst3n at   rpt  VTB VSS nmos_slvt nfin=85 l=20n   $ a to V_TB in transfer
Nst3p at   rptb VTB VDD pmos_slvt nfin=85 l=20n   $ PMOS half, as Nst3n: 50 fins a pF of C_T
Nst4n at   rpr  VSS VSS nmos_slvt nfin=85 l=20n   $ a to VSS in reset

*-------------------------------------------------------------------------------
* C_F ratio trim: binary steps of 0.39 % of the ratio on C_F's b-plate. A step
* whose bit is set has its a-plate on C_F's a-plate through a static
* transmission gate (100 fins a pF: it sits in series with C_F's own switch),
* else held on VSS; its b-plate step is in C_bR whatever the code.
*-------------------------------------------------------------------------------
Ccf0  br   ac0  {47f*cap_scale}                 $ one step: 47f*(VDD - V_X) is 0.4 % of the DIV packet
Ccf1  br   ac1  {94f*cap_scale}                 $ 2 steps, binary
Ccf2  br   ac2  {188f*cap_scale}                $ 4 steps, binary
Ccf3  br   ac3  {376f*cap_scale}                $ 8 steps, binary
Ccf4  br   ac4  {752f*cap_scale}                $ on at code 16
Nc0p  cb0  CF0  VDD VDD pmos_lvt nfin=2 l=20n    $ code inverter: static, minimum drive
Nc0n  cb0  CF0  VSS VSS nmos_lvt nfin=2 l=20n    $ code inverter: static, minimum drive
Nc1p  cb1  CF1  VDD VDD pmos_lvt nfin=2 l=20n    $ code inverter: static, minimum drive
Nc1n  cb1  CF1  VSS VSS nmos_lvt nfin=2 l=20n    $ code inverter: static, minimum drive
Nc2p  cb2  CF2  VDD VDD pmos_lvt nfin=2 l=20n    $ code inverter: static, minimum drive
Nc2n  cb2  CF2  VSS VSS nmos_lvt nfin=2 l=20n    $ code inverter: static, minimum drive
Nc3p  cb3  CF3  VDD VDD pmos_lvt nfin=2 l=20n    $ code inverter: static, minimum drive
Nc3n  cb3  CF3  VSS VSS nmos_lvt nfin=2 l=20n    $ code inverter: static, minimum drive
Nc4p  cb4  CF4  VDD VDD pmos_lvt nfin=2 l=20n    $ code inverter: static, minimum drive
Nc4n  cb4  CF4  VSS VSS nmos_lvt nfin=2 l=20n    $ code inverter: static, minimum drive
Nc0tn ac0  CF0  af  VSS nmos_slvt nfin=5 l=20n   $ 100 fins a pF: in series with C_F's own switch
Nc0tp ac0  cb0  af  VDD pmos_slvt nfin=5 l=20n   $ PMOS half, as Nc0tn: passes af's rise to VDD
Nc0h  ac0  cb0  VSS VSS nmos_slvt nfin=2 l=20n   $ holds the step off
Nc1tn ac1  CF1  af  VSS nmos_slvt nfin=9 l=20n   $ 100 fins a pF: 9 for 94 fF
Nc1tp ac1  cb1  af  VDD pmos_slvt nfin=9 l=20n   $ PMOS half, as Nc1tn: passes af's rise to VDD
Nc1h  ac1  cb1  VSS VSS nmos_slvt nfin=4 l=20n   $ about half its gate's fins, as Nc0h: holds the step off
Nc2tn ac2  CF2  af  VSS nmos_slvt nfin=19 l=20n  $ 100 fins a pF: 19 for 188 fF
Nc2tp ac2  cb2  af  VDD pmos_slvt nfin=19 l=20n  $ PMOS half, as Nc2tn: passes af's rise to VDD
Nc2h  ac2  cb2  VSS VSS nmos_slvt nfin=9 l=20n   $ about half its gate's fins, as Nc0h: holds the step off
Nc3tn ac3  CF3  af  VSS nmos_slvt nfin=38 l=20n  $ 100 fins a pF: 38 for 376 fF
Nc3tp ac3  cb3  af  VDD pmos_slvt nfin=38 l=20n  $ PMOS half, as Nc3tn: passes af's rise to VDD
Nc3h  ac3  cb3  VSS VSS nmos_slvt nfin=19 l=20n  $ half its gate's fins, as Nc0h: holds the step off
Nc4tn ac4  CF4  af  VSS nmos_slvt nfin=75 l=20n  $ 100 fins a pF: 75 for 752 fF
Nc4tp ac4  cb4  af  VDD pmos_slvt nfin=75 l=20n  $ PMOS half, as Nc4tn: passes af's rise to VDD
Nc4h  ac4  cb4  VSS VSS nmos_slvt nfin=38 l=20n  $ half its gate's fins, as Nc0h: holds the step off

*-------------------------------------------------------------------------------
* common-gate biases: replicas at 1/10 of the common gates, sources on levels
* that are fractions of VDD, V_H = 0.7 VDD and V_L = 0.2778 VDD at code 8
* (15.6 mV under 0.3 VDD: the two common gates' end levels differ, and C_F's
* a-plate rises through a PMOS alone; code 8 balances at tap 8 at tt). The
* levels carry no capacitor: a level's time constant is its source's few
* hundred Ohm on the tree's and replica's own capacitance, well under 1 ns.
*-------------------------------------------------------------------------------
Rh1   VDD  vxh  {408*res_scale}                 $ 0.7084 VDD unloaded, 0.5 mA: 294 Ohm source, the replica's
Rh2   vxh  VSS  {992*res_scale}                 $ 40 uA takes it to 0.7 VDD less 6 mV, as the old 2 uA on 2.9 kOhm

*-------------------------------------------------------------------------------
* DIV level trim: a 1.4 kOhm string (0.5 mA) with sixteen taps VDD/64 apart,
* tap 8 at 0.2569 VDD (taps 0..15: 0.132 .. 0.366 VDD), and a four-level tree
* of transmission gates from tap l to vxl. The replica sends 40 uA through the
* tree and the string's 0.27 kOhm, which lift vxl about 23 mV at every code:
* tap 8 sits 14.5 mV under the old string's, so V_L stays where the old 2 uA
* through 3.9 kOhm put it (0.2778 VDD plus 8 mV).
*-------------------------------------------------------------------------------
Rlt   VDD  lv15 {887.2*res_scale}               $ 1.4 kOhm less Rlb less 15 steps
Rl15  lv15 lv14 {21.875*res_scale}              $ one step: VDD/64
Rl14  lv14 lv13 {21.875*res_scale}              $ as Rl15: VDD/64
Rl13  lv13 lv12 {21.875*res_scale}              $ as Rl15: VDD/64
Rl12  lv12 lv11 {21.875*res_scale}              $ as Rl15: VDD/64
Rl11  lv11 lv10 {21.875*res_scale}              $ as Rl15: VDD/64
Rl10  lv10 lv9  {21.875*res_scale}              $ as Rl15: VDD/64
Rl09  lv9  lv8  {21.875*res_scale}              $ as Rl15: VDD/64
Rl08  lv8  lv7  {21.875*res_scale}              $ as Rl15: VDD/64
Rl07  lv7  lv6  {21.875*res_scale}              $ as Rl15: VDD/64
Rl06  lv6  lv5  {21.875*res_scale}              $ as Rl15: VDD/64
Rl05  lv5  lv4  {21.875*res_scale}              $ as Rl15: VDD/64
Rl04  lv4  lv3  {21.875*res_scale}              $ as Rl15: VDD/64
Rl03  lv3  lv2  {21.875*res_scale}              $ as Rl15: VDD/64
Rl02  lv2  lv1  {21.875*res_scale}              $ as Rl15: VDD/64
Rl01  lv1  lv0  {21.875*res_scale}              $ as Rl15: VDD/64
Rlb   lv0  VSS  {184.7*res_scale}               $ tap 8 at 0.2569 VDD
* code inverters
Nl0p  lb0  L0   VDD VDD pmos_lvt nfin=2 l=20n    $ code inverter: static, minimum drive
Nl0n  lb0  L0   VSS VSS nmos_lvt nfin=2 l=20n    $ code inverter: static, minimum drive
Nl1p  lb1  L1   VDD VDD pmos_lvt nfin=2 l=20n    $ code inverter: static, minimum drive
Nl1n  lb1  L1   VSS VSS nmos_lvt nfin=2 l=20n    $ code inverter: static, minimum drive
Nl2p  lb2  L2   VDD VDD pmos_lvt nfin=2 l=20n    $ code inverter: static, minimum drive
Nl2n  lb2  L2   VSS VSS nmos_lvt nfin=2 l=20n    $ code inverter: static, minimum drive
Nl3p  lb3  L3   VDD VDD pmos_lvt nfin=2 l=20n    $ code inverter: static, minimum drive
Nl3n  lb3  L3   VSS VSS nmos_lvt nfin=2 l=20n    $ code inverter: static, minimum drive
* L0 level: transmission gates of 80 fins, about 68 Ohm each
Nlm0an lm0 lb0 lv0 VSS nmos_slvt nfin=80 l=20n  $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm0ap lm0 L0  lv0 VDD pmos_slvt nfin=80 l=20n  $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm0bn lm0 L0  lv1 VSS nmos_slvt nfin=80 l=20n  $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm0bp lm0 lb0 lv1 VDD pmos_slvt nfin=80 l=20n  $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm1an lm1 lb0 lv2 VSS nmos_slvt nfin=80 l=20n  $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm1ap lm1 L0  lv2 VDD pmos_slvt nfin=80 l=20n  $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm1bn lm1 L0  lv3 VSS nmos_slvt nfin=80 l=20n  $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm1bp lm1 lb0 lv3 VDD pmos_slvt nfin=80 l=20n  $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm2an lm2 lb0 lv4 VSS nmos_slvt nfin=80 l=20n  $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm2ap lm2 L0  lv4 VDD pmos_slvt nfin=80 l=20n  $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm2bn lm2 L0  lv5 VSS nmos_slvt nfin=80 l=20n  $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm2bp lm2 lb0 lv5 VDD pmos_slvt nfin=80 l=20n  $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm3an lm3 lb0 lv6 VSS nmos_slvt nfin=80 l=20n  $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm3ap lm3 L0  lv6 VDD pmos_slvt nfin=80 l=20n  $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm3bn lm3 L0  lv7 VSS nmos_slvt nfin=80 l=20n  $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm3bp lm3 lb0 lv7 VDD pmos_slvt nfin=80 l=20n  $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm4an lm4 lb0 lv8 VSS nmos_slvt nfin=80 l=20n  $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm4ap lm4 L0  lv8 VDD pmos_slvt nfin=80 l=20n  $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm4bn lm4 L0  lv9 VSS nmos_slvt nfin=80 l=20n  $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm4bp lm4 lb0 lv9 VDD pmos_slvt nfin=80 l=20n  $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm5an lm5 lb0 lv10 VSS nmos_slvt nfin=80 l=20n $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm5ap lm5 L0  lv10 VDD pmos_slvt nfin=80 l=20n $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm5bn lm5 L0  lv11 VSS nmos_slvt nfin=80 l=20n $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm5bp lm5 lb0 lv11 VDD pmos_slvt nfin=80 l=20n $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm6an lm6 lb0 lv12 VSS nmos_slvt nfin=80 l=20n $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm6ap lm6 L0  lv12 VDD pmos_slvt nfin=80 l=20n $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm6bn lm6 L0  lv13 VSS nmos_slvt nfin=80 l=20n $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm6bp lm6 lb0 lv13 VDD pmos_slvt nfin=80 l=20n $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm7an lm7 lb0 lv14 VSS nmos_slvt nfin=80 l=20n $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm7ap lm7 L0  lv14 VDD pmos_slvt nfin=80 l=20n $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm7bn lm7 L0  lv15 VSS nmos_slvt nfin=80 l=20n $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
Nlm7bp lm7 lb0 lv15 VDD pmos_slvt nfin=80 l=20n $ 80 fins: 68 Ohm, 2.7 mV at the replica's 40 uA
* L1 level
Nlp0an lp0 lb1 lm0 VSS nmos_slvt nfin=80 l=20n   $ as the L0 level
Nlp0ap lp0 L1  lm0 VDD pmos_slvt nfin=80 l=20n   $ as the L0 level
Nlp0bn lp0 L1  lm1 VSS nmos_slvt nfin=80 l=20n   $ as the L0 level
Nlp0bp lp0 lb1 lm1 VDD pmos_slvt nfin=80 l=20n   $ as the L0 level
Nlp1an lp1 lb1 lm2 VSS nmos_slvt nfin=80 l=20n   $ as the L0 level
Nlp1ap lp1 L1  lm2 VDD pmos_slvt nfin=80 l=20n   $ as the L0 level
Nlp1bn lp1 L1  lm3 VSS nmos_slvt nfin=80 l=20n   $ as the L0 level
Nlp1bp lp1 lb1 lm3 VDD pmos_slvt nfin=80 l=20n   $ as the L0 level
Nlp2an lp2 lb1 lm4 VSS nmos_slvt nfin=80 l=20n   $ as the L0 level
Nlp2ap lp2 L1  lm4 VDD pmos_slvt nfin=80 l=20n   $ as the L0 level
Nlp2bn lp2 L1  lm5 VSS nmos_slvt nfin=80 l=20n   $ as the L0 level
Nlp2bp lp2 lb1 lm5 VDD pmos_slvt nfin=80 l=20n   $ as the L0 level
Nlp3an lp3 lb1 lm6 VSS nmos_slvt nfin=80 l=20n   $ as the L0 level
Nlp3ap lp3 L1  lm6 VDD pmos_slvt nfin=80 l=20n   $ as the L0 level
Nlp3bn lp3 L1  lm7 VSS nmos_slvt nfin=80 l=20n   $ as the L0 level
Nlp3bp lp3 lb1 lm7 VDD pmos_slvt nfin=80 l=20n   $ as the L0 level
* L2 level
Nlq0an lq0 lb2 lp0 VSS nmos_slvt nfin=80 l=20n   $ as the L0 level
Nlq0ap lq0 L2  lp0 VDD pmos_slvt nfin=80 l=20n   $ as the L0 level
Nlq0bn lq0 L2  lp1 VSS nmos_slvt nfin=80 l=20n   $ as the L0 level
Nlq0bp lq0 lb2 lp1 VDD pmos_slvt nfin=80 l=20n   $ as the L0 level
Nlq1an lq1 lb2 lp2 VSS nmos_slvt nfin=80 l=20n   $ as the L0 level
Nlq1ap lq1 L2  lp2 VDD pmos_slvt nfin=80 l=20n   $ as the L0 level
Nlq1bn lq1 L2  lp3 VSS nmos_slvt nfin=80 l=20n   $ as the L0 level
Nlq1bp lq1 lb2 lp3 VDD pmos_slvt nfin=80 l=20n   $ as the L0 level
* L3 level
Nlr0an vxl lb3 lq0 VSS nmos_slvt nfin=80 l=20n   $ as the L0 level
Nlr0ap vxl L3  lq0 VDD pmos_slvt nfin=80 l=20n   $ as the L0 level
Nlr0bn vxl L3  lq1 VSS nmos_slvt nfin=80 l=20n   $ as the L0 level
Nlr0bp vxl lb3 lq1 VDD pmos_slvt nfin=80 l=20n   $ as the L0 level
Rgn   VDD  vgn  {6k*res_scale}                  $ about 40 uA, 0.29 uA a fin: the common gate's density near its end
Nrn   vgn  vgn  vxl VSS nmos_lvt nfin=140 l=40n $ replica, 1/10 of the common gate: 1 kOhm, a fast and quiet gate
Cgn   vgn  VSS  {1.5p*cap_scale}                $ holds the plate's step on the gate; about 2.5 ns with the replica and levels
Rgp   vgp  VSS  {5.5k*res_scale}                $ about 40 uA
Nrp   vgp  vgp  vxh VDD pmos_lvt nfin=140 l=40n $ replica, 1/10 of the common gate: 1 kOhm, a fast and quiet gate
Cgp   vgp  VSS  {1.5p*cap_scale}                $ as Cgn: about 2.5 ns

*-------------------------------------------------------------------------------
* wire loads
*-------------------------------------------------------------------------------
Cw_dcg dcg VSS {wire_ff*1f}
Cw_rcg rcg VSS {wire_ff*1f}
Cw_vxh vxh VSS {wire_ff*1f}
Cw_vxl vxl VSS {wire_ff*1f}
Cw_lv0 lv0 VSS {wire_ff*1f}
Cw_lv1 lv1 VSS {wire_ff*1f}
Cw_lv2 lv2 VSS {wire_ff*1f}
Cw_lv3 lv3 VSS {wire_ff*1f}
Cw_lv4 lv4 VSS {wire_ff*1f}
Cw_lv5 lv5 VSS {wire_ff*1f}
Cw_lv6 lv6 VSS {wire_ff*1f}
Cw_lv7 lv7 VSS {wire_ff*1f}
Cw_lv8 lv8 VSS {wire_ff*1f}
Cw_lv9 lv9 VSS {wire_ff*1f}
Cw_lv10 lv10 VSS {wire_ff*1f}
Cw_lv11 lv11 VSS {wire_ff*1f}
Cw_lv12 lv12 VSS {wire_ff*1f}
Cw_lv13 lv13 VSS {wire_ff*1f}
Cw_lv14 lv14 VSS {wire_ff*1f}
Cw_lv15 lv15 VSS {wire_ff*1f}
Cw_lb0 lb0 VSS {wire_ff*1f}
Cw_lb1 lb1 VSS {wire_ff*1f}
Cw_lb2 lb2 VSS {wire_ff*1f}
Cw_lb3 lb3 VSS {wire_ff*1f}
Cw_lm0 lm0 VSS {wire_ff*1f}
Cw_lm1 lm1 VSS {wire_ff*1f}
Cw_lm2 lm2 VSS {wire_ff*1f}
Cw_lm3 lm3 VSS {wire_ff*1f}
Cw_lm4 lm4 VSS {wire_ff*1f}
Cw_lm5 lm5 VSS {wire_ff*1f}
Cw_lm6 lm6 VSS {wire_ff*1f}
Cw_lm7 lm7 VSS {wire_ff*1f}
Cw_lp0 lp0 VSS {wire_ff*1f}
Cw_lp1 lp1 VSS {wire_ff*1f}
Cw_lp2 lp2 VSS {wire_ff*1f}
Cw_lp3 lp3 VSS {wire_ff*1f}
Cw_lq0 lq0 VSS {wire_ff*1f}
Cw_lq1 lq1 VSS {wire_ff*1f}
Cw_vgn vgn VSS {wire_ff*1f}
Cw_vgp vgp VSS {wire_ff*1f}
Cw_ac0 ac0 VSS {wire_ff*1f}
Cw_ac1 ac1 VSS {wire_ff*1f}
Cw_ac2 ac2 VSS {wire_ff*1f}
Cw_ac3 ac3 VSS {wire_ff*1f}
Cw_ac4 ac4 VSS {wire_ff*1f}
Cw_cb0 cb0 VSS {wire_ff*1f}
Cw_cb1 cb1 VSS {wire_ff*1f}
Cw_cb2 cb2 VSS {wire_ff*1f}
Cw_cb3 cb3 VSS {wire_ff*1f}
Cw_cb4 cb4 VSS {wire_ff*1f}
Cw_bd bd VSS {wire_ff*1f}
Cw_ad ad VSS {wire_ff*1f}
Cw_br br VSS {wire_ff*1f}
Cw_af af VSS {wire_ff*1f}
Cw_at at VSS {wire_ff*1f}
Cw_dk1b dk1b VSS {wire_ff*1f}
Cw_dk1 dk1 VSS {wire_ff*1f}
Cw_dke1 dke1 VSS {wire_ff*1f}
Cw_dke2 dke2 VSS {wire_ff*1f}
Cw_dke3 dke3 VSS {wire_ff*1f}
Cw_dsb dsb VSS {wire_ff*1f}
Cw_d6m d6m VSS {wire_ff*1f}
Cw_dq dq VSS {wire_ff*1f}
Cw_dqb dqb VSS {wire_ff*1f}
Cw_d7m d7m VSS {wire_ff*1f}
Cw_drb drb VSS {wire_ff*1f}
Cw_d8m d8m VSS {wire_ff*1f}
Cw_dl1 dl1 VSS {wire_ff*1f}
Cw_dr1 dr1 VSS {wire_ff*1f}
Cw_dl1b dl1b VSS {wire_ff*1f}
Cw_dl2 dl2 VSS {wire_ff*1f}
Cw_dr2 dr2 VSS {wire_ff*1f}
Cw_dl2b dl2b VSS {wire_ff*1f}
Cw_dl3 dl3 VSS {wire_ff*1f}
Cw_dr3 dr3 VSS {wire_ff*1f}
Cw_dl3b dl3b VSS {wire_ff*1f}
Cw_dl4 dl4 VSS {wire_ff*1f}
Cw_dr4 dr4 VSS {wire_ff*1f}
Cw_dqd dqd VSS {wire_ff*1f}
Cw_dqn dqn VSS {wire_ff*1f}
Cw_dtp1 dtp1 VSS {wire_ff*1f}
Cw_dtpre dtpre VSS {wire_ff*1f}
Cw_dpr dpr VSS {wire_ff*1f}
Cw_drp1 drp1 VSS {wire_ff*1f}
Cw_drpre drpre VSS {wire_ff*1f}
Cw_dpt dpt VSS {wire_ff*1f}
Cw_dt1 dt1 VSS {wire_ff*1f}
Cw_dt2 dt2 VSS {wire_ff*1f}
Cw_dptb dptb VSS {wire_ff*1f}
Cw_dr1x dr1x VSS {wire_ff*1f}
Cw_dr2x dr2x VSS {wire_ff*1f}
Cw_dprb dprb VSS {wire_ff*1f}
Cw_rk1b rk1b VSS {wire_ff*1f}
Cw_rk1 rk1 VSS {wire_ff*1f}
Cw_rke1 rke1 VSS {wire_ff*1f}
Cw_rke2 rke2 VSS {wire_ff*1f}
Cw_rke3 rke3 VSS {wire_ff*1f}
Cw_rsb rsb VSS {wire_ff*1f}
Cw_r6m r6m VSS {wire_ff*1f}
Cw_rq rq VSS {wire_ff*1f}
Cw_rqb rqb VSS {wire_ff*1f}
Cw_r7m r7m VSS {wire_ff*1f}
Cw_rrb rrb VSS {wire_ff*1f}
Cw_r8m r8m VSS {wire_ff*1f}
Cw_rl1 rl1 VSS {wire_ff*1f}
Cw_rr1 rr1 VSS {wire_ff*1f}
Cw_rl1b rl1b VSS {wire_ff*1f}
Cw_rl2 rl2 VSS {wire_ff*1f}
Cw_rr2 rr2 VSS {wire_ff*1f}
Cw_rl2b rl2b VSS {wire_ff*1f}
Cw_rl3 rl3 VSS {wire_ff*1f}
Cw_rr3 rr3 VSS {wire_ff*1f}
Cw_rl3b rl3b VSS {wire_ff*1f}
Cw_rl4 rl4 VSS {wire_ff*1f}
Cw_rr4 rr4 VSS {wire_ff*1f}
Cw_rqd rqd VSS {wire_ff*1f}
Cw_rqn rqn VSS {wire_ff*1f}
Cw_rtp1 rtp1 VSS {wire_ff*1f}
Cw_rtpre rtpre VSS {wire_ff*1f}
Cw_rpr rpr VSS {wire_ff*1f}
Cw_rrp1 rrp1 VSS {wire_ff*1f}
Cw_rrpre rrpre VSS {wire_ff*1f}
Cw_rpt rpt VSS {wire_ff*1f}
Cw_rt1 rt1 VSS {wire_ff*1f}
Cw_rt2 rt2 VSS {wire_ff*1f}
Cw_rptb rptb VSS {wire_ff*1f}
Cw_rr1x rr1x VSS {wire_ff*1f}
Cw_rr2x rr2x VSS {wire_ff*1f}
Cw_rprb rprb VSS {wire_ff*1f}
.ends fv_conv
