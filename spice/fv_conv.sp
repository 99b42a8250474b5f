*-------------------------------------------------------------------------------
* fv_conv.sp  Switched-capacitor frequency-to-voltage converter packets
*-------------------------------------------------------------------------------
* Each DIV rising edge starts a transfer that removes C_D*V_X from SUM; each REF
* rising edge starts one that adds C_F*V_X + C_T*V_TB. Both clocks run through
* identical phase generators: an edge-set latch held for a fixed transfer time
* (RC delay line, about 1.5 ns at tt, cleared at once when the latch falls),
* then a non-overlapping transfer/reset pair with tapered switch drivers.
* Transfer: b-plates on SUM, a-plates on their transfer level.
* Reset:    b-plates on V_X, a-plates on their reset level.
*   C_D  a: V_X (reset) -> VSS (transfer)    removes C_D*V_SUM
*   C_F  a: VSS (reset) -> V_X (transfer)    adds    C_F*(2 V_X - V_SUM)
*   C_T  a: VSS (reset) -> V_TB (transfer)   adds    C_T*(V_X + V_TB - V_SUM)
* With V_SUM = V_X these are C_D*V_X, C_F*V_X and C_T*V_TB. The b-plates reset
* to the buffered V_X, not to VCM: out of lock the reset charges do not balance
* (up to 0.2 mA), which the VCM ladder cannot absorb.
* Every switch is sized in proportion to its capacitor, so each plate settles
* with the same time constant and the settling error cancels in the ratio.
* REF, DIV  0/VDD clocks, one 2-fin inverter each
* VX, VTB   buffered packet voltages, about VDD/2
* SUM       summing node of the first integrator
* CF0..CF4  0/VDD C_F ratio trim code, 16 nominal (not connected yet)
*-------------------------------------------------------------------------------
.subckt fv_conv VDD VSS REF DIV VX VTB SUM CF0 CF1 CF2 CF3 CF4

*-------------------------------------------------------------------------------
* packet capacitors
*-------------------------------------------------------------------------------
Cd    bd   ad   {20p*cap_scale}                  $ C_D: 4kT C_D noise budget
Cf    br   af   {17.2p*cap_scale}                $ C_F = 0.86 C_D
Ct    br   at   {2.8p*cap_scale}                 $ C_T = 0.14 C_D, C_F + C_T = C_D

*-------------------------------------------------------------------------------
* DIV phase generator
*-------------------------------------------------------------------------------
* input buffer, 2-fin gate load on DIV
Nd1p  dk1b DIV  VDD VDD pmos_lvt nfin=2 l=20n   $ <= 5 fF on the pin
Nd1n  dk1b DIV  VSS VSS nmos_lvt nfin=2 l=20n
Nd2p  dk1  dk1b VDD VDD pmos_lvt nfin=4 l=20n
Nd2n  dk1  dk1b VSS VSS nmos_lvt nfin=4 l=20n
* rising-edge pulse: dk1 and not(dk1 delayed by three stages)
Nd3p  dke1 dk1  VDD VDD pmos_lvt nfin=1 l=40n   $ slow, loaded: sets the set-pulse width
Nd3n  dke1 dk1  VSS VSS nmos_lvt nfin=1 l=40n
Nd4p  dke2 dke1 VDD VDD pmos_lvt nfin=1 l=40n
Nd4n  dke2 dke1 VSS VSS nmos_lvt nfin=1 l=40n
Nd5p  dke3 dke2 VDD VDD pmos_lvt nfin=1 l=40n
Nd5n  dke3 dke2 VSS VSS nmos_lvt nfin=1 l=40n
Cde1  dke1 VSS  {2f*cap_scale}                   $ about 100 ps set pulse
Cde2  dke2 VSS  {2f*cap_scale}
Nd6pa dsb  dk1  VDD VDD pmos_lvt nfin=2 l=20n   $ set_b = nand(dk1, dke3)
Nd6pb dsb  dke3 VDD VDD pmos_lvt nfin=2 l=20n
Nd6na dsb  dk1  d6m VSS nmos_lvt nfin=4 l=20n
Nd6nb d6m  dke3 VSS VSS nmos_lvt nfin=4 l=20n
* set/reset latch: dq = nand(dsb, dqb), dqb = nand(dq, drb)
Nd7pa dq   dsb  VDD VDD pmos_lvt nfin=2 l=20n
Nd7pb dq   dqb  VDD VDD pmos_lvt nfin=2 l=20n
Nd7na dq   dsb  d7m VSS nmos_lvt nfin=4 l=20n
Nd7nb d7m  dqb  VSS VSS nmos_lvt nfin=4 l=20n
Nd8pa dqb  dq   VDD VDD pmos_lvt nfin=2 l=20n
Nd8pb dqb  drb  VDD VDD pmos_lvt nfin=2 l=20n
Nd8na dqb  dq   d8m VSS nmos_lvt nfin=4 l=20n
Nd8nb d8m  drb  VSS VSS nmos_lvt nfin=4 l=20n
* transfer-time line: four slow-fall RC stages, each followed by an inverter
Nd9p  dl1  dq   VDD VDD pmos_lvt nfin=2 l=20n   $ fast rise clears the line
Nd9n  dl1  dq   dr1 VSS nmos_lvt nfin=2 l=20n
Rd1   dr1  VSS  {28k*res_scale}                  $ RC fall, 0.3 ns a stage
Cdl1  dl1  VSS  {12f*cap_scale}
Nd10p dl1b dl1  VDD VDD pmos_lvt nfin=2 l=20n
Nd10n dl1b dl1  VSS VSS nmos_lvt nfin=2 l=20n
Nd11p dl2  dl1b VDD VDD pmos_lvt nfin=2 l=20n
Nd11n dl2  dl1b dr2 VSS nmos_lvt nfin=2 l=20n
Rd2   dr2  VSS  {28k*res_scale}
Cdl2  dl2  VSS  {12f*cap_scale}
Nd12p dl2b dl2  VDD VDD pmos_lvt nfin=2 l=20n
Nd12n dl2b dl2  VSS VSS nmos_lvt nfin=2 l=20n
Nd13p dl3  dl2b VDD VDD pmos_lvt nfin=2 l=20n
Nd13n dl3  dl2b dr3 VSS nmos_lvt nfin=2 l=20n
Rd3   dr3  VSS  {28k*res_scale}
Cdl3  dl3  VSS  {12f*cap_scale}
Nd14p dl3b dl3  VDD VDD pmos_lvt nfin=2 l=20n
Nd14n dl3b dl3  VSS VSS nmos_lvt nfin=2 l=20n
Nd15p dl4  dl3b VDD VDD pmos_lvt nfin=2 l=20n
Nd15n dl4  dl3b dr4 VSS nmos_lvt nfin=2 l=20n
Rd4   dr4  VSS  {28k*res_scale}
Cdl4  dl4  VSS  {12f*cap_scale}
Nd16p dqd  dl4  VDD VDD pmos_lvt nfin=2 l=20n
Nd16n dqd  dl4  VSS VSS nmos_lvt nfin=2 l=20n
* reset_b = not(dqd): held until the line has cleared behind the falling
* latch (about 80 ps), so the latch cannot race back
Nd17p drb dqd  VDD VDD pmos_lvt nfin=2 l=20n
Nd17n drb dqd  VSS VSS nmos_lvt nfin=2 l=20n
* non-overlap: tpre = nor(dqn, dpr), rpre = nor(dq, dpt), fed back from the drivers
Nd18p dqn  dq   VDD VDD pmos_lvt nfin=2 l=20n
Nd18n dqn  dq   VSS VSS nmos_lvt nfin=2 l=20n
Nd19pa dtp1 dqn  VDD VDD pmos_lvt nfin=4 l=20n
Nd19pb dtpre dpr dtp1 VDD pmos_lvt nfin=4 l=20n
Nd19na dtpre dqn VSS VSS nmos_lvt nfin=2 l=20n
Nd19nb dtpre dpr VSS VSS nmos_lvt nfin=2 l=20n
Nd20pa drp1 dq   VDD VDD pmos_lvt nfin=4 l=20n
Nd20pb drpre dpt drp1 VDD pmos_lvt nfin=4 l=20n
Nd20na drpre dq  VSS VSS nmos_lvt nfin=2 l=20n
Nd20nb drpre dpt VSS VSS nmos_lvt nfin=2 l=20n
* transfer drivers: dpt (NMOS gates, 2000 fins), dptb (PMOS gates, 1000 fins)
Nd21p dt1  dtpre VDD VDD pmos_lvt nfin=12 l=20n
Nd21n dt1  dtpre VSS VSS nmos_lvt nfin=12 l=20n
Nd22p dpt  dt1  VDD VDD pmos_lvt nfin=150 l=20n  $ drives 2000 NMOS fins
Nd22n dpt  dt1  VSS VSS nmos_lvt nfin=100 l=20n
Nd23p dt2  dt1  VDD VDD pmos_lvt nfin=16 l=20n
Nd23n dt2  dt1  VSS VSS nmos_lvt nfin=16 l=20n
Nd25p dptb dt2  VDD VDD pmos_lvt nfin=75 l=20n  $ drives 1000 PMOS fins
Nd25n dptb dt2  VSS VSS nmos_lvt nfin=50 l=20n
* reset drivers: dpr (NMOS gates, 2000 fins), dprb (PMOS gates, 2000 fins)
Nd26p dr1x drpre VDD VDD pmos_lvt nfin=12 l=20n
Nd26n dr1x drpre VSS VSS nmos_lvt nfin=12 l=20n
Nd27p dpr  dr1x VDD VDD pmos_lvt nfin=112 l=20n  $ drives 2000 NMOS fins
Nd27n dpr  dr1x VSS VSS nmos_lvt nfin=75 l=20n
Nd28p dr2x dr1x VDD VDD pmos_lvt nfin=16 l=20n
Nd28n dr2x dr1x VSS VSS nmos_lvt nfin=16 l=20n
Nd30p dprb dr2x VDD VDD pmos_lvt nfin=112 l=20n $ drives 2000 PMOS fins
Nd30n dprb dr2x VSS VSS nmos_lvt nfin=75 l=20n
* C_D switches, 1000 fins a side for 20 pF: about 5 Ohm each
Nsd1n bd   dpt  SUM VSS nmos_slvt nfin=1000 l=20n $ b to SUM in transfer
Nsd1p bd   dptb SUM VDD pmos_slvt nfin=1000 l=20n
Nsd2n bd   dpr  VX  VSS nmos_slvt nfin=1000 l=20n $ b to V_X in reset
Nsd2p bd   dprb VX  VDD pmos_slvt nfin=1000 l=20n
Nsd3n ad   dpt  VSS VSS nmos_slvt nfin=1000 l=20n $ a to VSS in transfer
Nsd4n ad   dpr  VX  VSS nmos_slvt nfin=1000 l=20n $ a to V_X in reset
Nsd4p ad   dprb VX  VDD pmos_slvt nfin=1000 l=20n

*-------------------------------------------------------------------------------
* REF phase generator, a copy of the DIV one
*-------------------------------------------------------------------------------
Nr1p  rk1b REF  VDD VDD pmos_lvt nfin=2 l=20n   $ <= 5 fF on the pin
Nr1n  rk1b REF  VSS VSS nmos_lvt nfin=2 l=20n
Nr2p  rk1  rk1b VDD VDD pmos_lvt nfin=4 l=20n
Nr2n  rk1  rk1b VSS VSS nmos_lvt nfin=4 l=20n
Nr3p  rke1 rk1  VDD VDD pmos_lvt nfin=1 l=40n
Nr3n  rke1 rk1  VSS VSS nmos_lvt nfin=1 l=40n
Nr4p  rke2 rke1 VDD VDD pmos_lvt nfin=1 l=40n
Nr4n  rke2 rke1 VSS VSS nmos_lvt nfin=1 l=40n
Nr5p  rke3 rke2 VDD VDD pmos_lvt nfin=1 l=40n
Nr5n  rke3 rke2 VSS VSS nmos_lvt nfin=1 l=40n
Cre1  rke1 VSS  {2f*cap_scale}
Cre2  rke2 VSS  {2f*cap_scale}
Nr6pa rsb  rk1  VDD VDD pmos_lvt nfin=2 l=20n
Nr6pb rsb  rke3 VDD VDD pmos_lvt nfin=2 l=20n
Nr6na rsb  rk1  r6m VSS nmos_lvt nfin=4 l=20n
Nr6nb r6m  rke3 VSS VSS nmos_lvt nfin=4 l=20n
Nr7pa rq   rsb  VDD VDD pmos_lvt nfin=2 l=20n
Nr7pb rq   rqb  VDD VDD pmos_lvt nfin=2 l=20n
Nr7na rq   rsb  r7m VSS nmos_lvt nfin=4 l=20n
Nr7nb r7m  rqb  VSS VSS nmos_lvt nfin=4 l=20n
Nr8pa rqb  rq   VDD VDD pmos_lvt nfin=2 l=20n
Nr8pb rqb  rrb  VDD VDD pmos_lvt nfin=2 l=20n
Nr8na rqb  rq   r8m VSS nmos_lvt nfin=4 l=20n
Nr8nb r8m  rrb  VSS VSS nmos_lvt nfin=4 l=20n
Nr9p  rl1  rq   VDD VDD pmos_lvt nfin=2 l=20n
Nr9n  rl1  rq   rr1 VSS nmos_lvt nfin=2 l=20n
Rr1   rr1  VSS  {28k*res_scale}
Crl1  rl1  VSS  {12f*cap_scale}
Nr10p rl1b rl1  VDD VDD pmos_lvt nfin=2 l=20n
Nr10n rl1b rl1  VSS VSS nmos_lvt nfin=2 l=20n
Nr11p rl2  rl1b VDD VDD pmos_lvt nfin=2 l=20n
Nr11n rl2  rl1b rr2 VSS nmos_lvt nfin=2 l=20n
Rr2   rr2  VSS  {28k*res_scale}
Crl2  rl2  VSS  {12f*cap_scale}
Nr12p rl2b rl2  VDD VDD pmos_lvt nfin=2 l=20n
Nr12n rl2b rl2  VSS VSS nmos_lvt nfin=2 l=20n
Nr13p rl3  rl2b VDD VDD pmos_lvt nfin=2 l=20n
Nr13n rl3  rl2b rr3 VSS nmos_lvt nfin=2 l=20n
Rr3   rr3  VSS  {28k*res_scale}
Crl3  rl3  VSS  {12f*cap_scale}
Nr14p rl3b rl3  VDD VDD pmos_lvt nfin=2 l=20n
Nr14n rl3b rl3  VSS VSS nmos_lvt nfin=2 l=20n
Nr15p rl4  rl3b VDD VDD pmos_lvt nfin=2 l=20n
Nr15n rl4  rl3b rr4 VSS nmos_lvt nfin=2 l=20n
Rr4   rr4  VSS  {28k*res_scale}
Crl4  rl4  VSS  {12f*cap_scale}
Nr16p rqd  rl4  VDD VDD pmos_lvt nfin=2 l=20n
Nr16n rqd  rl4  VSS VSS nmos_lvt nfin=2 l=20n
Nr17p rrb rqd  VDD VDD pmos_lvt nfin=2 l=20n
Nr17n rrb rqd  VSS VSS nmos_lvt nfin=2 l=20n
Nr18p rqn  rq   VDD VDD pmos_lvt nfin=2 l=20n
Nr18n rqn  rq   VSS VSS nmos_lvt nfin=2 l=20n
Nr19pa rtp1 rqn  VDD VDD pmos_lvt nfin=4 l=20n
Nr19pb rtpre rpr rtp1 VDD pmos_lvt nfin=4 l=20n
Nr19na rtpre rqn VSS VSS nmos_lvt nfin=2 l=20n
Nr19nb rtpre rpr VSS VSS nmos_lvt nfin=2 l=20n
Nr20pa rrp1 rq   VDD VDD pmos_lvt nfin=4 l=20n
Nr20pb rrpre rpt rrp1 VDD pmos_lvt nfin=4 l=20n
Nr20na rrpre rq  VSS VSS nmos_lvt nfin=2 l=20n
Nr20nb rrpre rpt VSS VSS nmos_lvt nfin=2 l=20n
* transfer drivers: rpt (NMOS gates, 2000 fins), rptb (PMOS gates, 2000 fins)
Nr21p rt1  rtpre VDD VDD pmos_lvt nfin=12 l=20n
Nr21n rt1  rtpre VSS VSS nmos_lvt nfin=12 l=20n
Nr22p rpt  rt1  VDD VDD pmos_lvt nfin=150 l=20n
Nr22n rpt  rt1  VSS VSS nmos_lvt nfin=100 l=20n
Nr23p rt2  rt1  VDD VDD pmos_lvt nfin=16 l=20n
Nr23n rt2  rt1  VSS VSS nmos_lvt nfin=16 l=20n
Nr25p rptb rt2  VDD VDD pmos_lvt nfin=112 l=20n
Nr25n rptb rt2  VSS VSS nmos_lvt nfin=75 l=20n
* reset drivers: rpr (NMOS gates, 2000 fins), rprb (PMOS gates, 1000 fins)
Nr26p rr1x rrpre VDD VDD pmos_lvt nfin=12 l=20n
Nr26n rr1x rrpre VSS VSS nmos_lvt nfin=12 l=20n
Nr27p rpr  rr1x VDD VDD pmos_lvt nfin=150 l=20n
Nr27n rpr  rr1x VSS VSS nmos_lvt nfin=100 l=20n
Nr28p rr2x rr1x VDD VDD pmos_lvt nfin=16 l=20n
Nr28n rr2x rr1x VSS VSS nmos_lvt nfin=16 l=20n
Nr30p rprb rr2x VDD VDD pmos_lvt nfin=75 l=20n
Nr30n rprb rr2x VSS VSS nmos_lvt nfin=50 l=20n
* C_F + C_T shared b-plate switches, 1000 fins for 20 pF
Nsr1n br   rpt  SUM VSS nmos_slvt nfin=1000 l=20n $ b to SUM in transfer
Nsr1p br   rptb SUM VDD pmos_slvt nfin=1000 l=20n
Nsr2n br   rpr  VX  VSS nmos_slvt nfin=1000 l=20n $ b to V_X in reset
Nsr2p br   rprb VX  VDD pmos_slvt nfin=1000 l=20n
* C_F a-plate, 860 fins for 17.2 pF
Nsf3n af   rpt  VX  VSS nmos_slvt nfin=860 l=20n $ a to V_X in transfer
Nsf3p af   rptb VX  VDD pmos_slvt nfin=860 l=20n
Nsf4n af   rpr  VSS VSS nmos_slvt nfin=860 l=20n $ a to VSS in reset
* C_T a-plate, 140 fins for 2.8 pF
Nst3n at   rpt  VTB VSS nmos_slvt nfin=140 l=20n  $ a to V_TB in transfer
Nst3p at   rptb VTB VDD pmos_slvt nfin=140 l=20n
Nst4n at   rpr  VSS VSS nmos_slvt nfin=140 l=20n  $ a to VSS in reset

*-------------------------------------------------------------------------------
* wire loads
*-------------------------------------------------------------------------------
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
