*-------------------------------------------------------------------------------
* ota1.sp  First integrator OTA with offset trim
*-------------------------------------------------------------------------------
* Integrator amplifier of the inner loop filter. NMOS pair with a PMOS mirror,
* push-pull second stage (the NMOS gate is ac-coupled to the PMOS gate and
* biased from a diode of its own through 4 kOhm: 2.5 ns at tt, 3.6 at ss, so
* no slow memory moves the offset and SUM's level after a change of load),
* Miller capacitor with a nulling resistor. The coupling's corner near 45 MHz
* leaves the output pole to the PMOS below it, hence 1.35 mA standing. The push-pull stage lets the first integrator absorb a whole
* 7 pC packet within the transfer phase when DIV and REF are not aligned.
* Offset trim: INP reaches the pair through R_os, and a current DAC drives
* (code - 32) steps of 3.75 uA through it, 2 mV a step on the pair's input.
* INP, INN  inputs around VDD/2 (0.33..0.35 V); INP is the buffered V_X
* OUT       output, 0.15..0.55 V at 0.665 V
* IB        10 uA sourced into the block at 0.25..0.45 V
* OS0..OS5  0/VDD offset trim code o: input offset moved by (o - 32) * 2 mV
*-------------------------------------------------------------------------------
.subckt ota1 VDD VSS INP INN OUT IB OS0 OS1 OS2 OS3 OS4 OS5
* bias
Nmb   IB  IB  VSS VSS nmos_lvt nfin=4   l=80n  $ 2.5 uA a fin: diode near 0.38 V
Nmt   tail IB VSS VSS nmos_lvt nfin=200 l=80n  $ 50x: 500 uA tail
* input pair, inverting input on the mirror side
Nm1   x   INN tail VSS nmos_slvt nfin=120 l=40n $ 2 uA a fin: gm/Id 18, low VGS for tail headroom
Nm2   y   inpt tail VSS nmos_slvt nfin=120 l=40n $ matched to Nm1
Nmp3  x   x   VDD VDD pmos_lvt nfin=80 l=80n   $ mirror load, long for gain and flicker
Nmp4  y   x   VDD VDD pmos_lvt nfin=80 l=80n   $ matched to Nmp3
* second stage
Nmp5  OUT y   VDD VDD pmos_lvt nfin=450 l=80n  $ 5.6x the mirror: 1.35 mA at no offset, gm for C_I1 and C_S's pole
Nm6   OUT g6  VSS VSS nmos_lvt nfin=540 l=80n  $ 13.5x Nm6b: 1.35 mA standing, several mA peak
Rab   gb  g6  {4k*res_scale}                  $ dc bias: 3.6 ns with Cab at ss (2.5 at tt), no slow memory
Cab   y   g6  {0.5p*cap_scale}                $ couples y's swing to the NMOS gate above 45 MHz; more loads y: GBW and noise
* compensation
Rc    y   cz  {300*res_scale}                  $ moves the zero to about gm5
Cc    cz  OUT {1.5p*cap_scale}                 $ sets GBW with gm1
* offset trim DAC
Ros   INP  inpt {525*res_scale}                $ 1.97 mV a step of 3.75 uA: 2.9 nV/rtHz, filtered by Cos
Cos   INP  inpt {50p*cap_scale}                $ 6 MHz: R_os's noise off the loop band's top
Nmk   inpt IB VSS VSS nmos_lvt nfin=48 l=80n   $ 12x IB: 120 uA sink, the DAC's middle (32 steps)
Nmq   pd  IB  VSS VSS nmos_lvt nfin=4  l=80n   $ 10 uA into the PMOS reference
Npd   pd  pd  VDD VDD pmos_lvt nfin=8  l=80n   $ 1.25 uA a fin
Np0   s0  pd  VDD VDD pmos_lvt nfin=3  l=80n   $ 3.75 uA: one step
Np1   s1  pd  VDD VDD pmos_lvt nfin=6  l=80n    $ 6 fins: 2^1 steps, binary weighted
Np2   s2  pd  VDD VDD pmos_lvt nfin=12 l=80n    $ 12 fins: 2^2 steps, binary weighted
Np3   s3  pd  VDD VDD pmos_lvt nfin=24 l=80n    $ 24 fins: 2^3 steps, binary weighted
Np4   s4  pd  VDD VDD pmos_lvt nfin=48 l=80n    $ 48 fins: 2^4 steps, binary weighted
Np5   s5  pd  VDD VDD pmos_lvt nfin=96 l=80n    $ 96 fins: 2^5 steps, binary weighted
Ni0p  ob0 OS0 VDD VDD pmos_lvt nfin=2 l=20n     $ 2 fins: inverts a static code bit
Ni0n  ob0 OS0 VSS VSS nmos_lvt nfin=2 l=20n     $ paired with the PMOS
Ni1p  ob1 OS1 VDD VDD pmos_lvt nfin=2 l=20n     $ 2 fins: inverts a static code bit
Ni1n  ob1 OS1 VSS VSS nmos_lvt nfin=2 l=20n     $ paired with the PMOS
Ni2p  ob2 OS2 VDD VDD pmos_lvt nfin=2 l=20n     $ 2 fins: inverts a static code bit
Ni2n  ob2 OS2 VSS VSS nmos_lvt nfin=2 l=20n     $ paired with the PMOS
Ni3p  ob3 OS3 VDD VDD pmos_lvt nfin=2 l=20n     $ 2 fins: inverts a static code bit
Ni3n  ob3 OS3 VSS VSS nmos_lvt nfin=2 l=20n     $ paired with the PMOS
Ni4p  ob4 OS4 VDD VDD pmos_lvt nfin=2 l=20n     $ 2 fins: inverts a static code bit
Ni4n  ob4 OS4 VSS VSS nmos_lvt nfin=2 l=20n     $ paired with the PMOS
Ni5p  ob5 OS5 VDD VDD pmos_lvt nfin=2 l=20n     $ 2 fins: inverts a static code bit
Ni5n  ob5 OS5 VSS VSS nmos_lvt nfin=2 l=20n     $ paired with the PMOS
Nw0   inpt ob0 s0 VDD pmos_lvt nfin=2  l=20n   $ step on when its bit is set
Nw1   inpt ob1 s1 VDD pmos_lvt nfin=2  l=20n    $ 2 fins: grows with its step: a small drop keeps the source saturated
Nw2   inpt ob2 s2 VDD pmos_lvt nfin=4  l=20n    $ 4 fins: grows with its step: a small drop keeps the source saturated
Nw3   inpt ob3 s3 VDD pmos_lvt nfin=8  l=20n    $ 8 fins: grows with its step: a small drop keeps the source saturated
Nw4   inpt ob4 s4 VDD pmos_lvt nfin=16 l=20n    $ 16 fins: grows with its step: a small drop keeps the source saturated
Nw5   inpt ob5 s5 VDD pmos_lvt nfin=32 l=20n    $ 32 fins: grows with its step: a small drop keeps the source saturated
* class-AB gate bias, after the devices above so that a mismatch sample's
* draws for them stay as they were
Nab   gb  pd  VDD VDD pmos_lvt nfin=80 l=80n   $ 10x Npd: 100 uA into the gate's bias diode
Nm6b  gb  gb  VSS VSS nmos_lvt nfin=40 l=80n   $ Nm6/13.5 at 2.5 uA a fin: sets the 1.35 mA standing
Cw_inpt inpt VSS {wire_ff*1f}
Cw_pd   pd   VSS {wire_ff*1f}
Cw_s0   s0   VSS {wire_ff*1f}
Cw_s1   s1   VSS {wire_ff*1f}
Cw_s2   s2   VSS {wire_ff*1f}
Cw_s3   s3   VSS {wire_ff*1f}
Cw_s4   s4   VSS {wire_ff*1f}
Cw_s5   s5   VSS {wire_ff*1f}
Cw_ob0  ob0  VSS {wire_ff*1f}
Cw_ob1  ob1  VSS {wire_ff*1f}
Cw_ob2  ob2  VSS {wire_ff*1f}
Cw_ob3  ob3  VSS {wire_ff*1f}
Cw_ob4  ob4  VSS {wire_ff*1f}
Cw_ob5  ob5  VSS {wire_ff*1f}
Cw_tail tail VSS {wire_ff*1f}
Cw_x    x    VSS {wire_ff*1f}
Cw_y    y    VSS {wire_ff*1f}
Cw_cz   cz   VSS {wire_ff*1f}
Cw_g6   g6   VSS {wire_ff*1f}
Cw_gb   gb   VSS {wire_ff*1f}
.ends ota1
