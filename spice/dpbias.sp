*-------------------------------------------------------------------------------
* dpbias.sp  Switched-capacitor bias of the damping pump, with its enable
*-------------------------------------------------------------------------------
* The damping pump's current is a switched-capacitor copy of the converter's
* packet Q_D = C_D V_L (V_L a fixed fraction of VDD), so it follows the
* packet's capacitors and the supply over corners, where the V/R bias follows
* the resistors:
*     I_d = alpha f_ref C_rep V_X,   C_rep = C_ra + C_rb,   alpha = 1/2
* An amplifier and the pass device Np1 hold node vr at V_X. Two capacitors
* C_ra and C_rb are switched from REF on non-overlapping phases, in antiphase:
* while one charges from vr to V_X, the other is emptied to VSS, so vr gives
* f_ref C_rep V_X on average at twice f_ref, smoothed on C_dec. The pass
* device's gate is copied to the output device through an RC that removes the
* phases' ripple; Np2 is half of Np1, so alpha = 1/2.
* The loop's dominant pole is vr (C_dec on the switched capacitors' 30 kOhm);
* the amplifier's output pole lies above the loop's crossover.
* PLLEN = 1 runs the bias in both gears, so I_d is settled when the gear
* falls; PLLEN = 0 turns it off (IBD off, vr emptied, phases stopped with both
* capacitors held: C_ra empty, C_rb on vr).
* REF     buffered reference, 0/VDD, 250 MHz
* VX      buffered V_X, about VDD/2 (a gate load only)
* PLLEN   outer loop enable, GEAR acquisition gear, static 0/VDD
* DPEN    PLLEN and not GEAR, 0/VDD out, to the damping pump's PLLEN
* IBD     I_d sourced into the damping pump's IB pin (about 0.43 V), about
*         5.9 uA at tt (0.6 % of f_ref Q_D at 3.9 pC)
*-------------------------------------------------------------------------------
.subckt dpbias VDD VSS REF VX PLLEN GEAR DPEN IBD

*-------------------------------------------------------------------------------
* enable: enb = not PLLEN, DPEN = nor(enb, GEAR)
*-------------------------------------------------------------------------------
Nen1 enb PLLEN VDD VDD pmos_lvt nfin=1 l=20n    $ PLLEN inverter, gate loads only
Nen2 enb PLLEN VSS VSS nmos_lvt nfin=1 l=20n    $ PLLEN inverter
Ndp1 dp_p enb VDD VDD pmos_lvt nfin=4 l=20n     $ NOR pull-up, series pair: 4 fins for the pump's control gates
Ndp2 DPEN GEAR dp_p VDD pmos_lvt nfin=4 l=20n   $ NOR pull-up, series pair
Ndp3 DPEN enb VSS VSS nmos_lvt nfin=2 l=20n     $ NOR pull-down
Ndp4 DPEN GEAR VSS VSS nmos_lvt nfin=2 l=20n    $ NOR pull-down

*-------------------------------------------------------------------------------
* non-overlapping phases: ph1 while REF is high, ph2 while it is low
*-------------------------------------------------------------------------------
* refgb = nand(REF, PLLEN): one 1-fin gate on REF, and both phases stop with
* PLLEN = 0 (ph1 low, ph2 high)
Nrg1 refgb REF VDD VDD pmos_lvt nfin=1 l=20n    $ NAND pull-up: 1 fin, a light load on REF
Nrg2 refgb PLLEN VDD VDD pmos_lvt nfin=1 l=20n  $ NAND pull-up
Nrg3 refgb REF rg_n VSS nmos_lvt nfin=2 l=20n   $ NAND pull-down, series pair
Nrg4 rg_n PLLEN VSS VSS nmos_lvt nfin=2 l=20n   $ NAND pull-down, series pair
Nrg5 refg refgb VDD VDD pmos_lvt nfin=1 l=20n   $ inverter, refg = REF and PLLEN
Nrg6 refg refgb VSS VSS nmos_lvt nfin=1 l=20n   $ inverter
* ph1 = nor(refgb, ph2d); each phase's two inverters are its delayed copy
* (the gap, about 30 ps) and its complement for the PMOS switches
Np11 p1_p refgb VDD VDD pmos_lvt nfin=4 l=20n   $ NOR pull-up, series pair: 4 fins drive the switches
Np12 ph1 ph2d p1_p VDD pmos_lvt nfin=4 l=20n    $ NOR pull-up, series pair
Np13 ph1 refgb VSS VSS nmos_lvt nfin=2 l=20n    $ NOR pull-down
Np14 ph1 ph2d VSS VSS nmos_lvt nfin=2 l=20n     $ NOR pull-down
Np15 ph1b ph1 VDD VDD pmos_lvt nfin=2 l=20n     $ complement for the PMOS switch
Np16 ph1b ph1 VSS VSS nmos_lvt nfin=2 l=20n     $ complement for the PMOS switch
Np17 ph1d ph1b VDD VDD pmos_lvt nfin=1 l=20n    $ delayed ph1 into ph2's NOR
Np18 ph1d ph1b VSS VSS nmos_lvt nfin=1 l=20n    $ delayed ph1 into ph2's NOR
* ph2 = nor(refg, ph1d)
Np21 p2_p refg VDD VDD pmos_lvt nfin=4 l=20n    $ NOR pull-up, series pair, as ph1's
Np22 ph2 ph1d p2_p VDD pmos_lvt nfin=4 l=20n    $ NOR pull-up, series pair
Np23 ph2 refg VSS VSS nmos_lvt nfin=2 l=20n     $ NOR pull-down
Np24 ph2 ph1d VSS VSS nmos_lvt nfin=2 l=20n     $ NOR pull-down
Np25 ph2b ph2 VDD VDD pmos_lvt nfin=2 l=20n     $ complement for the PMOS switch
Np26 ph2b ph2 VSS VSS nmos_lvt nfin=2 l=20n     $ complement for the PMOS switch
Np27 ph2d ph2b VDD VDD pmos_lvt nfin=1 l=20n    $ delayed ph2 into ph1's NOR
Np28 ph2d ph2b VSS VSS nmos_lvt nfin=1 l=20n    $ delayed ph2 into ph1's NOR

*-------------------------------------------------------------------------------
* switched capacitors: alpha C_rep = 0.6 % of Q_D / V_X
*-------------------------------------------------------------------------------
* 5.85 uA = 0.5 x 250 MHz x 133.7 fF x 0.35 V; each capacitor charges once a
* cycle. The transmission gates are slvt: at V_X, mid-rail, each side keeps
* some 0.2 V of overdrive at ss, and a plate settles in about 0.1 ns of a
* 1.9 ns phase.
Cra  ta   VSS {66.85f*cap_scale}
Crb  tb   VSS {66.85f*cap_scale}
Nsa1 ta ph1 vr VSS nmos_slvt nfin=2 l=20n       $ C_ra onto vr in ph1, 2 fins: about 0.1 ns with its PMOS
Nsa2 ta ph1b vr VDD pmos_slvt nfin=2 l=20n      $ C_ra onto vr in ph1, PMOS side of the gate
Nsa3 ta ph2 VSS VSS nmos_lvt nfin=2 l=20n       $ C_ra emptied in ph2: full gate drive
Nsb1 tb ph2 vr VSS nmos_slvt nfin=2 l=20n       $ C_rb onto vr in ph2, as Nsa1
Nsb2 tb ph2b vr VDD pmos_slvt nfin=2 l=20n      $ C_rb onto vr in ph2, as Nsa2
Nsb3 tb ph1 VSS VSS nmos_lvt nfin=2 l=20n       $ C_rb emptied in ph1, as Nsa3
* C_dec: each half cycle's 23 fC moves vr by 0.6 mV; with the loop's 14 MHz
* crossover it sets the dominant pole (30 kOhm, 40 pF: 130 kHz)
Cdec vr   VSS {40p*cap_scale}
* disabled, vr and C_dec wait on V_X, so the loop starts at its level
Nvp1 vr enb VX VSS nmos_slvt nfin=2 l=20n       $ precharge gate, 2 fins: C_dec on V_X within about 0.2 us
Nvp2 vr PLLEN VX VDD pmos_slvt nfin=2 l=20n     $ precharge gate, PMOS side

*-------------------------------------------------------------------------------
* amplifier: holds vr at V_X through Np1
*-------------------------------------------------------------------------------
* tail from a resistor: about 4 uA at tt, 3 uA at ss, 5 uA at ff; it needs no
* start-up, and only the amplifier's speed follows it
Nte1 rt_a enb VDD VDD pmos_lvt nfin=2 l=20n     $ tail enable, 2 fins: a small drop beside R_t
Rt   rt_a ntd {100k*res_scale}
Ntd1 ntd ntd VSS VSS nmos_lvt nfin=2 l=80n      $ tail diode, 80 nm as the tail for a 1:1 copy
Nt1  ea_s ntd VSS VSS nmos_lvt nfin=2 l=80n     $ tail, 4 uA: 2 uA a side
* vr on the diode side, V_X on the output side: vr high raises pg, Np1 gives less
Nea1 ea_d vr ea_s VSS nmos_slvt nfin=2 l=40n    $ input pair, slvt: the tail keeps its headroom at a 0.33 V common mode
Nea2 pg VX ea_s VSS nmos_slvt nfin=2 l=40n      $ input pair, output side
Nea3 ea_d ea_d VDD VDD pmos_lvt nfin=2 l=80n    $ load diode, 80 nm for gain; 1 uA a fin as Np1's 1.5 uA
Nea4 pg ea_d VDD VDD pmos_lvt nfin=2 l=80n      $ load mirror, as Nea3
Nsd1 pg PLLEN VDD VDD pmos_lvt nfin=2 l=20n     $ disabled: Np1 and Np2 off
* with the pass devices' gates, the amplifier's output pole at about twice the
* crossover: 58 degrees of phase margin at tt (67 at ss, 54 at ff), and the
* loop about 45 dB down at 500 MHz against vr's ripple
Cpg  pg   VDD {1f*cap_scale}

*-------------------------------------------------------------------------------
* pass device and output
*-------------------------------------------------------------------------------
Np1  pd pg VDD VDD pmos_lvt nfin=16 l=80n       $ pass device, 11.7 uA: 16 fins keep pg high enough for Nea2 to saturate at ss
* R_d lifts Np1's drain from V_X to about the pump's IB pin (0.42 V at tt),
* so Np1 and Np2 see about the same drain voltage: without it Np2 gave 1.7 %
* less than half of Np1 at tt and 5.4 % less at ss
Rd   pd vr {6.8k*res_scale}
* 1 MOhm and 5 fF with Np2's gate: about 25 MHz, the 500 MHz ripple on pg
* down by 20; the large R keeps C_f off the loop's second pole at pg
Rf   pg pgf {1000k*res_scale}
Cf   pgf VDD {5f*cap_scale}
Np2  IBD pgf VDD VDD pmos_lvt nfin=8 l=80n      $ output, half of Np1: alpha = 1/2, 5.9 uA

*-------------------------------------------------------------------------------
* wire loads
*-------------------------------------------------------------------------------
Cw_enb enb VSS {wire_ff*1f}
Cw_dp_p dp_p VSS {wire_ff*1f}
Cw_refgb refgb VSS {wire_ff*1f}
Cw_rg_n rg_n VSS {wire_ff*1f}
Cw_refg refg VSS {wire_ff*1f}
Cw_p1_p p1_p VSS {wire_ff*1f}
Cw_ph1 ph1 VSS {wire_ff*1f}
Cw_ph1b ph1b VSS {wire_ff*1f}
Cw_ph1d ph1d VSS {wire_ff*1f}
Cw_p2_p p2_p VSS {wire_ff*1f}
Cw_ph2 ph2 VSS {wire_ff*1f}
Cw_ph2b ph2b VSS {wire_ff*1f}
Cw_ph2d ph2d VSS {wire_ff*1f}
Cw_ta ta VSS {wire_ff*1f}
Cw_tb tb VSS {wire_ff*1f}
Cw_vr vr VSS {wire_ff*1f}
Cw_rt_a rt_a VSS {wire_ff*1f}
Cw_ntd ntd VSS {wire_ff*1f}
Cw_ea_s ea_s VSS {wire_ff*1f}
Cw_ea_d ea_d VSS {wire_ff*1f}
Cw_pd pd VSS {wire_ff*1f}
Cw_pg pg VSS {wire_ff*1f}
Cw_pgf pgf VSS {wire_ff*1f}

.ends dpbias
