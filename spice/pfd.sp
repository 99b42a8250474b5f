*-------------------------------------------------------------------------------
* pfd.sp  Three-state phase-frequency detector with delayed reset
*-------------------------------------------------------------------------------
* UP rises on a REF rising edge, DN on a DIV rising edge; once both are high a
* delayed reset clears both, so at zero phase error each pulses for the reset
* delay (no dead zone). Each side is a static edge-triggered set stage:
* X (armed) = not(RST or (CK and not X)), Y = not(X and (CK or UP)), UP = not Y.
* REF, DIV  clocks, 0/VDD
* UP, UPB   pump up command and its complement, 0/VDD
* DN, DNB   pump down command and its complement, 0/VDD
.subckt pfd VDD VSS REF DIV UP UPB DN DNB

*-------------------------------------------------------------------------------
* up side, clocked by REF
*-------------------------------------------------------------------------------
* armed latch X_U (AOI21)
Nxu1 xu rst VSS VSS nmos_lvt nfin=2 l=20n       $ reset wins over the hold path
Nxu2 xu REF xu_n VSS nmos_lvt nfin=2 l=20n      $ hold-low path, clock leg
Nxu3 xu_n xub VSS VSS nmos_lvt nfin=2 l=20n     $ hold-low path, state leg
Nxu4 xu_p rst VDD VDD pmos_lvt nfin=2 l=20n     $ arm only while reset is low
Nxu5 xu REF xu_p VDD pmos_lvt nfin=2 l=20n      $ arms while REF is low
Nxu6 xu xub xu_p VDD pmos_lvt nfin=1 l=20n      $ hold-high path
Nxu7 xub xu VDD VDD pmos_lvt nfin=1 l=20n       $ state feedback inverter
Nxu8 xub xu VSS VSS nmos_lvt nfin=1 l=20n       $ state feedback inverter

* set stage Y_U (OAI21), low while UP is set
Nyu1 yu xu yu_n VSS nmos_lvt nfin=2 l=20n       $ evaluate only when armed
Nyu2 yu_n REF VSS VSS nmos_lvt nfin=2 l=20n     $ REF edge sets UP
Nyu3 yu_n upi VSS VSS nmos_lvt nfin=1 l=20n     $ holds UP once REF falls
Nyu4 yu xu VDD VDD pmos_lvt nfin=2 l=20n        $ clears UP when X falls
Nyu5 yu_p REF VDD VDD pmos_lvt nfin=1 l=20n     $ idle pull-up, clock leg
Nyu6 yu upi yu_p VDD pmos_lvt nfin=1 l=20n      $ idle pull-up, state leg
Nyu7 upi yu VDD VDD pmos_lvt nfin=1 l=20n       $ internal UP for hold and reset
Nyu8 upi yu VSS VSS nmos_lvt nfin=1 l=20n       $ internal UP for hold and reset

* outputs: a pass gate in the UP path matches the extra inverter of UPB
Nou1 yu_t VDD yu VSS nmos_lvt nfin=2 l=20n      $ delay-matching pass gate
Nou2 yu_t VSS yu VDD pmos_lvt nfin=2 l=20n      $ delay-matching pass gate
Nou3 UP yu_t VDD VDD pmos_lvt nfin=2 l=20n      $ drives the pump's gate pair
Nou4 UP yu_t VSS VSS nmos_lvt nfin=2 l=20n      $ drives the pump's gate pair
Nou7 yu_i yu VDD VDD pmos_lvt nfin=2 l=20n      $ unloaded copy of upi, so UPB is not late
Nou8 yu_i yu VSS VSS nmos_lvt nfin=2 l=20n      $ unloaded copy of upi, so UPB is not late
Nou5 UPB yu_i VDD VDD pmos_lvt nfin=2 l=20n     $ drives the pump's gate pair
Nou6 UPB yu_i VSS VSS nmos_lvt nfin=2 l=20n     $ drives the pump's gate pair

*-------------------------------------------------------------------------------
* down side, clocked by DIV
*-------------------------------------------------------------------------------
Nxd1 xd rst VSS VSS nmos_lvt nfin=2 l=20n       $ reset wins over the hold path
Nxd2 xd DIV xd_n VSS nmos_lvt nfin=2 l=20n      $ hold-low path, clock leg
Nxd3 xd_n xdb VSS VSS nmos_lvt nfin=2 l=20n     $ hold-low path, state leg
Nxd4 xd_p rst VDD VDD pmos_lvt nfin=2 l=20n     $ arm only while reset is low
Nxd5 xd DIV xd_p VDD pmos_lvt nfin=2 l=20n      $ arms while DIV is low
Nxd6 xd xdb xd_p VDD pmos_lvt nfin=1 l=20n      $ hold-high path
Nxd7 xdb xd VDD VDD pmos_lvt nfin=1 l=20n       $ state feedback inverter
Nxd8 xdb xd VSS VSS nmos_lvt nfin=1 l=20n       $ state feedback inverter

Nyd1 yd xd yd_n VSS nmos_lvt nfin=2 l=20n       $ evaluate only when armed
Nyd2 yd_n DIV VSS VSS nmos_lvt nfin=2 l=20n     $ DIV edge sets DN
Nyd3 yd_n dni VSS VSS nmos_lvt nfin=1 l=20n     $ holds DN once DIV falls
Nyd4 yd xd VDD VDD pmos_lvt nfin=2 l=20n        $ clears DN when X falls
Nyd5 yd_p DIV VDD VDD pmos_lvt nfin=1 l=20n     $ idle pull-up, clock leg
Nyd6 yd dni yd_p VDD pmos_lvt nfin=1 l=20n      $ idle pull-up, state leg
Nyd7 dni yd VDD VDD pmos_lvt nfin=1 l=20n       $ internal DN for hold and reset
Nyd8 dni yd VSS VSS nmos_lvt nfin=1 l=20n       $ internal DN for hold and reset

Nod1 yd_t VDD yd VSS nmos_lvt nfin=2 l=20n      $ delay-matching pass gate
Nod2 yd_t VSS yd VDD pmos_lvt nfin=2 l=20n      $ delay-matching pass gate
Nod3 DN yd_t VDD VDD pmos_lvt nfin=2 l=20n      $ drives the pump's gate pair
Nod4 DN yd_t VSS VSS nmos_lvt nfin=2 l=20n      $ drives the pump's gate pair
Nod7 yd_i yd VDD VDD pmos_lvt nfin=2 l=20n      $ unloaded copy of dni, so DNB is not late
Nod8 yd_i yd VSS VSS nmos_lvt nfin=2 l=20n      $ unloaded copy of dni, so DNB is not late
Nod5 DNB yd_i VDD VDD pmos_lvt nfin=2 l=20n     $ drives the pump's gate pair
Nod6 DNB yd_i VSS VSS nmos_lvt nfin=2 l=20n     $ drives the pump's gate pair

*-------------------------------------------------------------------------------
* reset: NAND of both states, then a slow inverter chain
*-------------------------------------------------------------------------------
Nrs1 rs0 upi VDD VDD pmos_lvt nfin=1 l=20n      $ NAND pull-up
Nrs2 rs0 dni VDD VDD pmos_lvt nfin=1 l=20n      $ NAND pull-up
Nrs3 rs0 upi rs_n VSS nmos_lvt nfin=1 l=20n     $ NAND pull-down
Nrs4 rs_n dni VSS VSS nmos_lvt nfin=1 l=20n     $ NAND pull-down
* weak 1-fin stages into 3-fin stage inputs: about 20 ps a weak stage, so the
* reset pulse stays above 80 ps at the fast corner
Nrd1 rs1 rs0 VDD VDD pmos_rvt nfin=1 l=40n      $ weak delay stage
Nrd2 rs1 rs0 VSS VSS nmos_rvt nfin=1 l=40n      $ weak delay stage
Nrd3 rs2 rs1 VDD VDD pmos_rvt nfin=3 l=40n      $ 6-fin load on the weak stage
Nrd4 rs2 rs1 VSS VSS nmos_rvt nfin=3 l=40n      $ 6-fin load on the weak stage
Nrd5 rs3 rs2 VDD VDD pmos_rvt nfin=1 l=40n      $ weak delay stage
Nrd6 rs3 rs2 VSS VSS nmos_rvt nfin=1 l=40n      $ weak delay stage
Nrd7 rs4 rs3 VDD VDD pmos_rvt nfin=3 l=40n      $ 6-fin load on the weak stage
Nrd8 rs4 rs3 VSS VSS nmos_rvt nfin=3 l=40n      $ 6-fin load on the weak stage
Nrd11 rs5 rs4 VDD VDD pmos_rvt nfin=1 l=40n     $ weak delay stage
Nrd12 rs5 rs4 VSS VSS nmos_rvt nfin=1 l=40n     $ weak delay stage
Nrd13 rs6 rs5 VDD VDD pmos_rvt nfin=3 l=40n     $ 6-fin load on the weak stage
Nrd14 rs6 rs5 VSS VSS nmos_rvt nfin=3 l=40n     $ 6-fin load on the weak stage
Nrd15 rs7 rs6 VDD VDD pmos_rvt nfin=1 l=40n     $ weak delay stage
Nrd16 rs7 rs6 VSS VSS nmos_rvt nfin=1 l=40n     $ weak delay stage
Nrd17 rs8 rs7 VDD VDD pmos_rvt nfin=3 l=40n     $ 6-fin load on the weak stage
Nrd18 rs8 rs7 VSS VSS nmos_rvt nfin=3 l=40n     $ 6-fin load on the weak stage
Nrd9 rst rs8 VDD VDD pmos_lvt nfin=2 l=20n      $ reset driver, 4 gates
Nrd10 rst rs8 VSS VSS nmos_lvt nfin=2 l=20n     $ reset driver, 4 gates

*-------------------------------------------------------------------------------
* wire loads
*-------------------------------------------------------------------------------
Cw_xu xu VSS {wire_ff*1f}
Cw_xu_n xu_n VSS {wire_ff*1f}
Cw_xu_p xu_p VSS {wire_ff*1f}
Cw_xub xub VSS {wire_ff*1f}
Cw_yu yu VSS {wire_ff*1f}
Cw_yu_n yu_n VSS {wire_ff*1f}
Cw_yu_p yu_p VSS {wire_ff*1f}
Cw_yu_t yu_t VSS {wire_ff*1f}
Cw_yu_i yu_i VSS {wire_ff*1f}
Cw_upi upi VSS {wire_ff*1f}
Cw_xd xd VSS {wire_ff*1f}
Cw_xd_n xd_n VSS {wire_ff*1f}
Cw_xd_p xd_p VSS {wire_ff*1f}
Cw_xdb xdb VSS {wire_ff*1f}
Cw_yd yd VSS {wire_ff*1f}
Cw_yd_n yd_n VSS {wire_ff*1f}
Cw_yd_p yd_p VSS {wire_ff*1f}
Cw_yd_t yd_t VSS {wire_ff*1f}
Cw_yd_i yd_i VSS {wire_ff*1f}
Cw_dni dni VSS {wire_ff*1f}
Cw_rs0 rs0 VSS {wire_ff*1f}
Cw_rs_n rs_n VSS {wire_ff*1f}
Cw_rs1 rs1 VSS {wire_ff*1f}
Cw_rs2 rs2 VSS {wire_ff*1f}
Cw_rs3 rs3 VSS {wire_ff*1f}
Cw_rs4 rs4 VSS {wire_ff*1f}
Cw_rs5 rs5 VSS {wire_ff*1f}
Cw_rs6 rs6 VSS {wire_ff*1f}
Cw_rs7 rs7 VSS {wire_ff*1f}
Cw_rs8 rs8 VSS {wire_ff*1f}
Cw_rst rst VSS {wire_ff*1f}

.ends pfd
