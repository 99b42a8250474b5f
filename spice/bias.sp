*-------------------------------------------------------------------------------
* bias.sp  V/R current reference with start-up and mirrors
*-------------------------------------------------------------------------------
* An amplifier forces VDD/2 from a divider across R_ref, so I_ref = VDD/(2 R_ref)
* tracks the filter's resistor type (I_cp*R holds over corners) and moves only
* with the supply. PMOS mirror drains source the copies into each consumer's
* NMOS diode (0.25..0.45 V), matched to the reference drain at VDD/2.
* EN     enable, 0/VDD; EN = 0 turns every current off
* IBCP   5 uA out to the charge pump
* IBOTA, IBBUF, IBREF, IBMON   10 uA out each
.subckt bias VDD VSS EN IBCP IBOTA IBBUF IBREF IBMON

*-------------------------------------------------------------------------------
* enable
*-------------------------------------------------------------------------------
Nen1 enb EN VDD VDD pmos_lvt nfin=1 l=20n       $ EN inverter
Nen2 enb EN VSS VSS nmos_lvt nfin=1 l=20n       $ EN inverter

*-------------------------------------------------------------------------------
* VDD/2 divider, switched at both ends so the ratio holds
*-------------------------------------------------------------------------------
Nds1 dtop enb VDD VDD pmos_lvt nfin=4 l=20n     $ about 0.5 kOhm, 0.5 % of the leg
Rdv1 dtop vr {100k*res_scale}
Rdv2 vr dbot {100k*res_scale}
Nds2 dbot EN VSS VSS nmos_lvt nfin=4 l=20n      $ matches Nds1's drop

*-------------------------------------------------------------------------------
* reference leg: 10 uA = VDD/2 / 35 kOhm
*-------------------------------------------------------------------------------
Nrf1 vx pgate VDD VDD pmos_lvt nfin=8 l=40n     $ two 5 uA units, drain at VDD/2 like the loads
Rref vx VSS {35k*res_scale}

*-------------------------------------------------------------------------------
* error amplifier, tail biased from the reference itself
*-------------------------------------------------------------------------------
* slvt pair: at 0.33 V common mode the tail keeps 0.15 V at the slow corner
Nea1 ea_d vx ea_s VSS nmos_slvt nfin=2 l=40n    $ input from R_ref, diode side
Nea2 pgate vr ea_s VSS nmos_slvt nfin=2 l=40n   $ input from the divider, output side
Nea3 ea_d ea_d VDD VDD pmos_lvt nfin=2 l=40n    $ load diode, sits pgate near its own level
Nea4 pgate ea_d VDD VDD pmos_lvt nfin=2 l=40n   $ load mirror
Nea5 ea_s ntail VSS VSS nmos_lvt nfin=2 l=40n   $ tail, 5 uA
Nea6 ntail ntail VSS VSS nmos_lvt nfin=2 l=40n  $ tail diode
Nea7 ntail pgate VDD VDD pmos_lvt nfin=4 l=40n  $ 5 uA copy into the tail diode
* dominant pole on pgate; also filters the mirrors' gate
Cc pgate VDD {2p*cap_scale}

*-------------------------------------------------------------------------------
* start-up and shut-down
*-------------------------------------------------------------------------------
* with no current vx sits at 0 V, su goes high and Nsu1 pulls pgate down; once
* vx passes about 0.2 V su falls and Nsu1 is off
Nsu2 su_p enb VDD VDD pmos_lvt nfin=1 l=20n     $ start-up only while enabled
Nsu3 su vx su_p VDD pmos_rvt nfin=1 l=40n       $ weak pull-up, low trip point
Nsu4 su vx VSS VSS nmos_lvt nfin=2 l=20n        $ strong pull-down
Nsu5 su enb VSS VSS nmos_lvt nfin=1 l=20n       $ holds su low while disabled
Nsu1 pgate su VSS VSS nmos_rvt nfin=1 l=40n     $ start-up kick
Nsd1 pgate EN VDD VDD pmos_lvt nfin=2 l=20n     $ disabled: mirrors and tail copy off

*-------------------------------------------------------------------------------
* outputs, 4 fins per 5 uA as in the reference leg
*-------------------------------------------------------------------------------
Nob1 IBCP pgate VDD VDD pmos_lvt nfin=4 l=40n   $ 5 uA
Nob2 IBOTA pgate VDD VDD pmos_lvt nfin=8 l=40n  $ 10 uA
Nob3 IBBUF pgate VDD VDD pmos_lvt nfin=8 l=40n  $ 10 uA
Nob4 IBREF pgate VDD VDD pmos_lvt nfin=8 l=40n  $ 10 uA
Nob5 IBMON pgate VDD VDD pmos_lvt nfin=8 l=40n  $ 10 uA

*-------------------------------------------------------------------------------
* wire loads
*-------------------------------------------------------------------------------
Cw_enb enb VSS {wire_ff*1f}
Cw_dtop dtop VSS {wire_ff*1f}
Cw_vr vr VSS {wire_ff*1f}
Cw_dbot dbot VSS {wire_ff*1f}
Cw_vx vx VSS {wire_ff*1f}
Cw_pgate pgate VSS {wire_ff*1f}
Cw_ea_d ea_d VSS {wire_ff*1f}
Cw_ea_s ea_s VSS {wire_ff*1f}
Cw_ntail ntail VSS {wire_ff*1f}
Cw_su_p su_p VSS {wire_ff*1f}
Cw_su su VSS {wire_ff*1f}

.ends bias
