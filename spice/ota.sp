*-------------------------------------------------------------------------------
* ota.sp  Two-stage Miller amplifier of the second integrator
*-------------------------------------------------------------------------------
* OTA2 of loop_int: integrates V1 through R_2 on C_I2 and drives V_CTRL. NMOS
* pair with a PMOS mirror, push-pull second stage (the NMOS gate is ac-coupled
* to the PMOS gate and biased from IB through a large resistor), Miller
* capacitor with a nulling resistor near 1/gm of the output device. The pair
* is long and wide for noise; the output devices run at low current density
* so both stay saturated 0.15 V from either rail at ss.
* INP, INN  inputs at VDD/2
* OUT       V_CTRL, 0.15..VDD-0.15 V with gain >= 20
* IB        10 uA sourced into the block at 0.25..0.45 V
*-------------------------------------------------------------------------------
.subckt ota VDD VSS INP INN OUT IB
* bias
Nmb   IB  IB  VSS VSS nmos_lvt nfin=4   l=80n  $ 2.5 uA a fin: diode near 0.37 V
Nmt   tail IB VSS VSS nmos_lvt nfin=900 l=80n  $ 225x, about 1.1 mA with 90 mV across it
* input pair, inverting input on the mirror side
Nm1   x   INN tail VSS nmos_slvt nfin=560 l=80n $ 1 uA a fin: gm for 3 nV/rtHz at ss, long for flicker at 1 MHz
Nm2   y   INP tail VSS nmos_slvt nfin=560 l=80n $ matched to Nm1
Nmp3  x   x   VDD VDD pmos_lvt nfin=320 l=80n  $ mirror load, long for gain and flicker
Nmp4  y   x   VDD VDD pmos_lvt nfin=320 l=80n  $ matched to Nmp3
* second stage
Nmp5  OUT y   VDD VDD pmos_lvt nfin=600 l=80n  $ 1.5 uA a fin: saturated at 0.15 V from VDD at ss
Nm6   OUT g6  VSS VSS nmos_lvt nfin=360 l=80n  $ 90x: 0.9 mA standing, saturated at 0.15 V
Rab   IB  g6  {200k*res_scale}                 $ dc bias, 200 ns with Cab
Cab   y   g6  {1p*cap_scale}                   $ couples y's swing to the NMOS gate: push-pull for the zero's pulses
* compensation
Rc    y   cz  {60*res_scale}                   $ about 1/gm5: no plateau above GBW
Cc    cz  OUT {3p*cap_scale}                   $ GBW 360 MHz at ss, 710 MHz at tt with gm1
Cw_tail tail VSS {wire_ff*1f}
Cw_x    x    VSS {wire_ff*1f}
Cw_y    y    VSS {wire_ff*1f}
Cw_cz   cz   VSS {wire_ff*1f}
Cw_g6   g6   VSS {wire_ff*1f}
.ends ota
