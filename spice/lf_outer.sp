*-------------------------------------------------------------------------------
* lf_outer.sp  Outer loop filter with gear switch and preset
*-------------------------------------------------------------------------------
* Second-order passive filter on the pump output: R in series with C1 to VSS,
* C2 across. GEAR = 1 shorts half of R (acquisition gear, R/2). PRE = 1 ties
* IN and the C1 plate to VT0, so C1 presets in about 0.1 us instead of R*C1.
* C1 is large against R's zero for damping: the converter's residual charge
* slope puts a slow unstable pole in the inner loop that the outer loop must
* hold, and C2 is small so its pole stays far above the crossover.
* Off-state leakage of the slvt pass gates is below 0.1 nA at 125 C.
* IN     filter node V_T, 0.26 V .. VDD - 0.26 V
* PRE    preset enable, 0/VDD
* GEAR   acquisition gear, 0/VDD
* VT0    preset voltage, 0.26 V .. VDD - 0.26 V
.subckt lf_outer VDD VSS IN PRE GEAR VT0

*-------------------------------------------------------------------------------
* filter
*-------------------------------------------------------------------------------
Rz_a IN rmid {4k*res_scale}       $ half of R = 8 kOhm: I_cp R K_oeq / N sets the 0.85 MHz bandwidth
Rz_b rmid c1top {4k*res_scale}    $ other half, shorted in the gear
C1 c1top VSS {500p*cap_scale}     $ zero at 40 kHz, below the charge slope's pole
C2 IN VSS {1p*cap_scale}          $ pole at 20 MHz; ripple still far under the spur limit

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
* 24 fins a side: 160..330 Ohm over corners, so the gear R is R/2 + 4..8 %
Nsg1 rmid GEAR c1top VSS nmos_slvt nfin=24 l=20n  $ gear pass gate, N half
Nsg2 rmid gearb c1top VDD pmos_slvt nfin=24 l=20n $ gear pass gate, P half

*-------------------------------------------------------------------------------
* preset switches
*-------------------------------------------------------------------------------
* 28 fins a side: about 170 Ohm into 500 pF, a 0.1 us preset
Nsp1 c1top PRE VT0 VSS nmos_slvt nfin=28 l=20n  $ preset of C1, N half
Nsp2 c1top preb VT0 VDD pmos_slvt nfin=28 l=20n $ preset of C1, P half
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
