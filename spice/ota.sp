*-------------------------------------------------------------------------------
* ota.sp  Two-stage Miller amplifier of the second integrator
*-------------------------------------------------------------------------------
* OTA2 of loop_int: integrates V1 through R_2 on C_I2 and drives V_CTRL. NMOS
* pair with a PMOS mirror, push-pull second stage (the NMOS gate is ac-coupled
* to the PMOS gate and biased from a diode of its own through 1.5 kOhm:
* 2.3 ns at tt, 3.3 at ss, no slow memory), Miller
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
Rab   gb  g6  {1.5k*res_scale}                 $ dc bias: 2.3 ns with Cab and the diode at tt, 3.3 at ss
Cab   y   g6  {1p*cap_scale}                   $ couples y's swing to the NMOS gate above 50 MHz: push-pull for the zero's pulses
* compensation
Rc    y   cz  {60*res_scale}                   $ about 1/gm5: no plateau above GBW
Cc    cz  OUT {3p*cap_scale}                   $ GBW 330 MHz at ss, 650 MHz at tt with gm1
* class-AB gate bias, after the devices above so that a mismatch sample's
* draws for them stay as they were
Nmq   pd  IB  VSS VSS nmos_lvt nfin=4  l=80n   $ as Nmb: 10 uA into the PMOS reference
Npd   pd  pd  VDD VDD pmos_lvt nfin=8  l=80n   $ 1.25 uA a fin
Nab   gb  pd  VDD VDD pmos_lvt nfin=80 l=80n   $ 10x Npd: 100 uA into the gate's bias diode
Nm6b  gb  gb  VSS VSS nmos_lvt nfin=40 l=80n   $ 1/9 of Nm6 at 2.5 uA a fin: sets the 0.9 mA standing
Cw_tail tail VSS {wire_ff*1f}
Cw_x    x    VSS {wire_ff*1f}
Cw_y    y    VSS {wire_ff*1f}
Cw_cz   cz   VSS {wire_ff*1f}
Cw_g6   g6   VSS {wire_ff*1f}
Cw_gb   gb   VSS {wire_ff*1f}
Cw_pd   pd   VSS {wire_ff*1f}
.ends ota
