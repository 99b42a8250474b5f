*-------------------------------------------------------------------------------
* lf_outer.sp  Outer loop filter with gear switch and preset
*-------------------------------------------------------------------------------
* Second-order passive filter on the pump output: R in series with C1 to VSS,
* C2 across. GEAR = 1 shorts half of R (acquisition gear, R/2). PRE = 1 ties
* IN and the C1 plate to VT0, so C1 presets in about 0.1 us instead of R*C1.
* Off-state leakage of the slvt pass gates is below 0.1 nA at 125 C.
* IN     filter node V_T, 0.26 V .. VDD - 0.26 V
* PRE    preset enable, 0/VDD
* GEAR   acquisition gear, 0/VDD
* VT0    preset voltage, 0.26 V .. VDD - 0.26 V
.subckt lf_outer VDD VSS IN PRE GEAR VT0

*-------------------------------------------------------------------------------
* filter
*-------------------------------------------------------------------------------
Rz_a IN rmid {3.5k*res_scale}
Rz_b rmid c1top {3.5k*res_scale}
C1 c1top VSS {300p*cap_scale}
C2 IN VSS {5p*cap_scale}

*-------------------------------------------------------------------------------
* controls
*-------------------------------------------------------------------------------
Nci1 gearb GEAR VDD VDD pmos_lvt nfin=1 l=20n   $ GEAR inverter
Nci2 gearb GEAR VSS VSS nmos_lvt nfin=1 l=20n   $ GEAR inverter
Nci3 preb PRE VDD VDD pmos_lvt nfin=1 l=20n     $ PRE inverter
Nci4 preb PRE VSS VSS nmos_lvt nfin=1 l=20n     $ PRE inverter

*-------------------------------------------------------------------------------
* gear switch across Rz_b
*-------------------------------------------------------------------------------
* 24 fins a side: 160..330 Ohm over corners, so the gear R is R/2 + 4..9 %
Nsg1 rmid GEAR c1top VSS nmos_slvt nfin=24 l=20n  $ gear pass gate, N half
Nsg2 rmid gearb c1top VDD pmos_slvt nfin=24 l=20n $ gear pass gate, P half

*-------------------------------------------------------------------------------
* preset switches
*-------------------------------------------------------------------------------
* 16 fins a side: about 300 Ohm into 300 pF, a 0.1 us preset
Nsp1 c1top PRE VT0 VSS nmos_slvt nfin=16 l=20n  $ preset of C1, N half
Nsp2 c1top preb VT0 VDD pmos_slvt nfin=16 l=20n $ preset of C1, P half
Nsp3 IN PRE VT0 VSS nmos_slvt nfin=4 l=20n      $ preset of C2, N half
Nsp4 IN preb VT0 VDD pmos_slvt nfin=4 l=20n     $ preset of C2, P half

*-------------------------------------------------------------------------------
* wire loads
*-------------------------------------------------------------------------------
Cw_rmid rmid VSS {wire_ff*1f}
Cw_c1top c1top VSS {wire_ff*1f}
Cw_gearb gearb VSS {wire_ff*1f}
Cw_preb preb VSS {wire_ff*1f}

.ends lf_outer
