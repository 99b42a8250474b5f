*-------------------------------------------------------------------------------
* os_cmp.sp  Clocked comparator for OTA1's offset trim
*-------------------------------------------------------------------------------
* A StrongARM latch evaluates while CLK is high and precharges while it is
* low; an SR latch holds each decision until the next rising edge. Two input
* pairs steer the latch's source nodes d1 and d2: an NMOS pair pulls them
* down, a PMOS pair feeds current back into them (the INN device into d2),
* and a small equal pull-down on each starts the fall when the NMOS pair is
* off. So it decides with both inputs anywhere from 0.1 V to VDD - 0.1 V. It
* reads OTA1's railed output against VCM in offset mode, so its own offset
* barely matters.
* CLK       0/VDD clock, decides on the rising edge (REF, 250 MHz)
* INP, INN  0.1..VDD-0.1 V, gate load only
* OUT       0/VDD: 1 after a rising edge when INP > INN, held to the next
*-------------------------------------------------------------------------------
.subckt os_cmp VDD VSS CLK INP INN OUT

Nck1  clkb CLK  VDD VDD pmos_lvt nfin=1 l=20n  $ clock inverter
Nck2  clkb CLK  VSS VSS nmos_lvt nfin=1 l=20n  $ clock inverter

* StrongARM: o1 falls when INP is above INN
Nt1   tl   CLK  VSS VSS nmos_lvt nfin=2 l=20n  $ tail, on while CLK is high
Ni1   d1   INP  tl  VSS nmos_slvt nfin=2 l=40n $ input: low threshold for 0.1 V inputs
Ni2   d2   INN  tl  VSS nmos_slvt nfin=2 l=40n $ matched to Ni1
Np0   tp   clkb VDD VDD pmos_lvt nfin=2 l=20n  $ PMOS tail, on while CLK is high
Np1   d1   INP  tp  VDD pmos_slvt nfin=2 l=40n $ PMOS input: works where the NMOS pair is off
Np2   d2   INN  tp  VDD pmos_slvt nfin=2 l=40n $ matched to Np1
Nz1   d1   CLK  VSS VSS nmos_lvt nfin=1 l=40n  $ equal pull-down: starts the fall at low inputs
Nz2   d2   CLK  VSS VSS nmos_lvt nfin=1 l=40n  $ matched to Nz1
Nl1   o1   o2   d1  VSS nmos_lvt nfin=1 l=20n  $ latch
Nl2   o2   o1   d2  VSS nmos_lvt nfin=1 l=20n  $ latch
Nl3   o1   o2   VDD VDD pmos_lvt nfin=1 l=20n  $ latch
Nl4   o2   o1   VDD VDD pmos_lvt nfin=1 l=20n  $ latch
Nr1   o1   CLK  VDD VDD pmos_lvt nfin=1 l=20n  $ precharge
Nr2   o2   CLK  VDD VDD pmos_lvt nfin=1 l=20n  $ precharge
Nr3   d1   CLK  VDD VDD pmos_lvt nfin=1 l=20n  $ precharge
Nr4   d2   CLK  VDD VDD pmos_lvt nfin=1 l=20n  $ precharge

* isolating inverters: equal loads on o1 and o2 whatever the held state
Nb1   s1   o1   VDD VDD pmos_lvt nfin=1 l=20n  $ isolating inverter
Nb2   s1   o1   VSS VSS nmos_lvt nfin=1 l=20n  $ isolating inverter
Nb3   s2   o2   VDD VDD pmos_lvt nfin=1 l=20n  $ isolating inverter
Nb4   s2   o2   VSS VSS nmos_lvt nfin=1 l=20n  $ isolating inverter

* NOR latch, set by s1 high and cleared by s2 high; both low in precharge
Ns1   q    s2   sa  VDD pmos_lvt nfin=1 l=20n  $ NOR pull-up
Ns2   sa   qb   VDD VDD pmos_lvt nfin=1 l=20n  $ NOR pull-up
Ns3   q    s2   VSS VSS nmos_lvt nfin=1 l=20n  $ NOR pull-down
Ns4   q    qb   VSS VSS nmos_lvt nfin=1 l=20n  $ NOR pull-down
Ns5   qb   s1   sb  VDD pmos_lvt nfin=1 l=20n  $ NOR pull-up
Ns6   sb   q    VDD VDD pmos_lvt nfin=1 l=20n  $ NOR pull-up
Ns7   qb   s1   VSS VSS nmos_lvt nfin=1 l=20n  $ NOR pull-down
Ns8   qb   q    VSS VSS nmos_lvt nfin=1 l=20n  $ NOR pull-down
No1   OUT  qb   VDD VDD pmos_lvt nfin=1 l=20n  $ output inverter
No2   OUT  qb   VSS VSS nmos_lvt nfin=1 l=20n  $ output inverter

* wire loads
Cw_tl tl VSS {wire_ff*1f}
Cw_tp tp VSS {wire_ff*1f}
Cw_clkb clkb VSS {wire_ff*1f}
Cw_d1 d1 VSS {wire_ff*1f}
Cw_d2 d2 VSS {wire_ff*1f}
Cw_o1 o1 VSS {wire_ff*1f}
Cw_o2 o2 VSS {wire_ff*1f}
Cw_s1 s1 VSS {wire_ff*1f}
Cw_s2 s2 VSS {wire_ff*1f}
Cw_q q VSS {wire_ff*1f}
Cw_qb qb VSS {wire_ff*1f}
Cw_sa sa VSS {wire_ff*1f}
Cw_sb sb VSS {wire_ff*1f}
.ends os_cmp
