*-------------------------------------------------------------------------------
* cpump.sp  Cascoded current-steering charge pump with gear
*-------------------------------------------------------------------------------
* Sources I_cp into OUT while UP is high and sinks it while DN is high; otherwise
* each current is steered into a dump node held near VDD/2, so the mirrors
* never switch off. GEAR = 1 adds three more units per side (I_cp x 4).
* PLLEN = 0 steers both currents to the dump node and OUT floats.
* Bias: IB enters the top of a resistor-biased cascode reference, so the mirror
* drains sit at IB*R (0.1 V) for every unit, and IB*R holds over corners.
* UP, UPB, DN, DNB  PFD commands, complementary, 0/VDD
* IB                5 uA sourced in, pin at about 0.43 V
* PLLEN, GEAR       static controls, 0/VDD
* OUT               filter node V_T, 0.26 V .. VDD - 0.26 V
.subckt cpump VDD VSS UP UPB DN DNB IB PLLEN GEAR OUT

*-------------------------------------------------------------------------------
* bias
*-------------------------------------------------------------------------------
* IB*R sets every mirror's drain: 5 uA x 20 kOhm = 0.1 V
Rcas IB nbn {20k*res_scale}
Nbc1 nbn IB nbx VSS nmos_lvt nfin=4 l=40n       $ reference cascode, as in each unit
Nbm1 nbx nbn VSS VSS nmos_lvt nfin=4 l=40n      $ reference mirror, 4 fins: deep weak inversion saturates by 0.1 V
* copy into the PMOS reference
Nbm2 nby nbn VSS VSS nmos_lvt nfin=4 l=40n      $ unit copy, 5 uA
Nbc2 pa IB nby VSS nmos_lvt nfin=4 l=40n        $ unit cascode
Rcap pb pa {20k*res_scale}
Nbc3 pb pa pbx VDD pmos_lvt nfin=6 l=40n        $ PMOS reference cascode, as in each unit
Nbm3 pbx pb VDD VDD pmos_lvt nfin=4 l=40n       $ PMOS reference mirror, as in each unit

*-------------------------------------------------------------------------------
* controls
*-------------------------------------------------------------------------------
Ncl1 pllenb PLLEN VDD VDD pmos_lvt nfin=1 l=20n $ PLLEN inverter
Ncl2 pllenb PLLEN VSS VSS nmos_lvt nfin=1 l=20n $ PLLEN inverter
Ncl3 gearb GEAR VDD VDD pmos_lvt nfin=1 l=20n   $ GEAR inverter
Ncl4 gearb GEAR VSS VSS nmos_lvt nfin=1 l=20n   $ GEAR inverter

* up_on = nor(UPB, not PLLEN), up_onb = nand(UP, PLLEN): one gate each, so the
* pair crosses near mid-swing
Nul1 up_on_p UPB VDD VDD pmos_lvt nfin=4 l=20n  $ NOR pull-up, series pair
Nul2 up_on pllenb up_on_p VDD pmos_lvt nfin=4 l=20n $ NOR pull-up, series pair
Nul3 up_on UPB VSS VSS nmos_lvt nfin=2 l=20n    $ NOR pull-down
Nul4 up_on pllenb VSS VSS nmos_lvt nfin=2 l=20n $ NOR pull-down
Nul5 up_onb UP VDD VDD pmos_lvt nfin=2 l=20n    $ NAND pull-up
Nul6 up_onb PLLEN VDD VDD pmos_lvt nfin=2 l=20n $ NAND pull-up
Nul7 up_onb UP up_onb_n VSS nmos_lvt nfin=4 l=20n $ NAND pull-down, series pair
Nul8 up_onb_n PLLEN VSS VSS nmos_lvt nfin=4 l=20n $ NAND pull-down, series pair

Ndl1 dn_on_p DNB VDD VDD pmos_lvt nfin=4 l=20n  $ NOR pull-up, series pair
Ndl2 dn_on pllenb dn_on_p VDD pmos_lvt nfin=4 l=20n $ NOR pull-up, series pair
Ndl3 dn_on DNB VSS VSS nmos_lvt nfin=2 l=20n    $ NOR pull-down
Ndl4 dn_on pllenb VSS VSS nmos_lvt nfin=2 l=20n $ NOR pull-down
Ndl5 dn_onb DN VDD VDD pmos_lvt nfin=2 l=20n    $ NAND pull-up
Ndl6 dn_onb PLLEN VDD VDD pmos_lvt nfin=2 l=20n $ NAND pull-up
Ndl7 dn_onb DN dn_onb_n VSS nmos_lvt nfin=4 l=20n $ NAND pull-down, series pair
Ndl8 dn_onb_n PLLEN VSS VSS nmos_lvt nfin=4 l=20n $ NAND pull-down, series pair

* gear units' mirror gates follow the bias or sit off
Ngn1 ngear GEAR nbn VSS nmos_lvt nfin=1 l=20n   $ pass gate to the N bias
Ngn2 ngear gearb nbn VDD pmos_lvt nfin=1 l=20n  $ pass gate to the N bias
Ngn3 ngear gearb VSS VSS nmos_lvt nfin=1 l=20n  $ holds the N gear units off
Ngp1 pgear gearb pb VDD pmos_lvt nfin=1 l=20n   $ pass gate to the P bias
Ngp2 pgear GEAR pb VSS nmos_lvt nfin=1 l=20n    $ pass gate to the P bias
Ngp3 pgear GEAR VDD VDD pmos_lvt nfin=1 l=20n   $ holds the P gear units off

*-------------------------------------------------------------------------------
* down current, sunk from OUT
*-------------------------------------------------------------------------------
Nnm1 nx1 nbn VSS VSS nmos_lvt nfin=4 l=40n      $ unit mirror, 5 uA
Nnc1 nsum IB nx1 VSS nmos_lvt nfin=4 l=40n      $ unit cascode
Nnm2 nx2 ngear VSS VSS nmos_lvt nfin=12 l=40n    $ gear units, 15 uA
Nnc2 nsum IB nx2 VSS nmos_lvt nfin=12 l=40n      $ gear cascodes
* 8 fins: 40 mV at 20 uA leaves the cascode in saturation at OUT = 0.26 V.
* slvt here and rvt on the up side even out the two switches' on-times, so
* the net charge at zero phase error stays within 2 ps of I_cp
Nns1 OUT dn_on nsum VSS nmos_slvt nfin=8 l=20n  $ steer to OUT
Nns2 dump dn_onb nsum VSS nmos_slvt nfin=8 l=20n $ steer to dump

*-------------------------------------------------------------------------------
* up current, sourced into OUT
*-------------------------------------------------------------------------------
Npm1 px1 pb VDD VDD pmos_lvt nfin=4 l=40n       $ unit mirror, 5 uA
Npc1 psum pa px1 VDD pmos_lvt nfin=6 l=40n      $ 6 fins: P cascode saturates later, keeps up/down within 2 % at 0.44 V
Npm2 px2 pgear VDD VDD pmos_lvt nfin=12 l=40n    $ gear units, 15 uA
Npc2 psum pa px2 VDD pmos_lvt nfin=18 l=40n      $ gear cascodes
Nps1 OUT up_onb psum VDD pmos_rvt nfin=8 l=20n  $ steer to OUT, see the down switches
Nps2 dump up_on psum VDD pmos_rvt nfin=8 l=20n  $ steer to dump

*-------------------------------------------------------------------------------
* dump node at VDD/2: 29 uA, 6 kOhm, so 5 uA of imbalance moves it 30 mV
*-------------------------------------------------------------------------------
Rdu1 VDD dump {12k*res_scale}
Rdu2 dump VSS {12k*res_scale}

*-------------------------------------------------------------------------------
* wire loads
*-------------------------------------------------------------------------------
Cw_nbn nbn VSS {wire_ff*1f}
Cw_nbx nbx VSS {wire_ff*1f}
Cw_nby nby VSS {wire_ff*1f}
Cw_pa pa VSS {wire_ff*1f}
Cw_pb pb VSS {wire_ff*1f}
Cw_pbx pbx VSS {wire_ff*1f}
Cw_pllenb pllenb VSS {wire_ff*1f}
Cw_gearb gearb VSS {wire_ff*1f}
Cw_up_on up_on VSS {wire_ff*1f}
Cw_up_on_p up_on_p VSS {wire_ff*1f}
Cw_up_onb up_onb VSS {wire_ff*1f}
Cw_up_onb_n up_onb_n VSS {wire_ff*1f}
Cw_dn_on dn_on VSS {wire_ff*1f}
Cw_dn_on_p dn_on_p VSS {wire_ff*1f}
Cw_dn_onb dn_onb VSS {wire_ff*1f}
Cw_dn_onb_n dn_onb_n VSS {wire_ff*1f}
Cw_ngear ngear VSS {wire_ff*1f}
Cw_pgear pgear VSS {wire_ff*1f}
Cw_nx1 nx1 VSS {wire_ff*1f}
Cw_nx2 nx2 VSS {wire_ff*1f}
Cw_nsum nsum VSS {wire_ff*1f}
Cw_px1 px1 VSS {wire_ff*1f}
Cw_px2 px2 VSS {wire_ff*1f}
Cw_psum psum VSS {wire_ff*1f}
Cw_dump dump VSS {wire_ff*1f}

.ends cpump
