*-------------------------------------------------------------------------------
* ota1.sp  First integrator OTA with offset trim
*-------------------------------------------------------------------------------
* Integrator amplifier of the inner loop filter. NMOS pair with a PMOS mirror,
* push-pull second stage (the NMOS gate is ac-coupled to the PMOS gate and
* biased from IB through a large resistor), Miller capacitor with a nulling
* resistor. The push-pull stage lets the first integrator absorb a whole
* 7 pC packet within the transfer phase when DIV and REF are not aligned.
* INP, INN  inputs around VDD/2 (0.33..0.35 V); INP is the buffered V_X
* OUT       output, 0.15..0.55 V at 0.665 V
* IB        10 uA sourced into the block at 0.25..0.45 V
* OS0..OS5  0/VDD offset trim code, 32 nominal (not connected yet)
*-------------------------------------------------------------------------------
.subckt ota1 VDD VSS INP INN OUT IB OS0 OS1 OS2 OS3 OS4 OS5
* bias
Nmb   IB  IB  VSS VSS nmos_lvt nfin=4   l=80n  $ 2.5 uA a fin: diode near 0.38 V
Nmt   tail IB VSS VSS nmos_lvt nfin=200 l=80n  $ 50x: 500 uA tail
* input pair, inverting input on the mirror side
Nm1   x   INN tail VSS nmos_slvt nfin=120 l=40n $ 2 uA a fin: gm/Id 18, low VGS for tail headroom
Nm2   y   INP tail VSS nmos_slvt nfin=120 l=40n $ matched to Nm1
Nmp3  x   x   VDD VDD pmos_lvt nfin=80 l=80n   $ mirror load, long for gain and flicker
Nmp4  y   x   VDD VDD pmos_lvt nfin=80 l=80n   $ matched to Nmp3
* second stage
Nmp5  OUT y   VDD VDD pmos_lvt nfin=300 l=80n  $ 3.75x the mirror: 0.9 mA at no offset
Nm6   OUT g6  VSS VSS nmos_lvt nfin=360 l=80n  $ 90x: 0.9 mA standing, several mA peak
Rab   IB  g6  {200k*res_scale}                $ dc bias, 200 ns with Cab
Cab   y   g6  {1p*cap_scale}                  $ couples y's swing to the NMOS gate
* compensation
Rc    y   cz  {300*res_scale}                  $ moves the zero to about gm5
Cc    cz  OUT {1.5p*cap_scale}                 $ sets GBW with gm1
Cw_tail tail VSS {wire_ff*1f}
Cw_x    x    VSS {wire_ff*1f}
Cw_y    y    VSS {wire_ff*1f}
Cw_cz   cz   VSS {wire_ff*1f}
Cw_g6   g6   VSS {wire_ff*1f}
.ends ota1
