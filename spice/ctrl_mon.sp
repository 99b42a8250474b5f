*-------------------------------------------------------------------------------
* ctrl_mon.sp  V_CTRL window monitor, two clocked comparators
*-------------------------------------------------------------------------------
* A ladder off VDD sets 19/70 and 51/70 of VDD (0.19 V and 0.51 V at 0.70 V;
* 0.1805 V and 0.4845 V at 0.665 V; 0.1995 V and 0.5355 V at 0.735 V). Each
* comparator is a StrongARM latch, PMOS input for the low threshold and NMOS
* input for the high one, evaluating while CLK is high; an SR latch holds each
* decision through the precharge half.
* CLK    reference clock, 0/VDD
* VCTRL  ring control voltage, gate load only
* LO     high while V_CTRL < 19/70 VDD, 0/VDD
* HI     high while V_CTRL > 51/70 VDD, 0/VDD
.subckt ctrl_mon VDD VSS CLK VCTRL LO HI

*-------------------------------------------------------------------------------
* threshold ladder: 19 + 32 + 19 units of 2.5 kOhm, 4 uA
*-------------------------------------------------------------------------------
Rld1 VDD vth_hi {47.5k*res_scale}
Rld2 vth_hi vth_lo {80k*res_scale}
Rld3 vth_lo VSS {47.5k*res_scale}
* the taps are 30 kOhm nodes: without these the latches' kickback moves
* each threshold by 30 to 40 mV
Cld_hi vth_hi VSS {300f*cap_scale}
Cld_lo vth_lo VSS {300f*cap_scale}

Nck1 clkb CLK VDD VDD pmos_lvt nfin=1 l=20n     $ clock inverter
Nck2 clkb CLK VSS VSS nmos_lvt nfin=1 l=20n     $ clock inverter

*-------------------------------------------------------------------------------
* high comparator, NMOS StrongARM: hn_o1 falls when V_CTRL is above vth_hi
*-------------------------------------------------------------------------------
Nht1 hn_t CLK VSS VSS nmos_lvt nfin=2 l=20n     $ tail, on while CLK is high
* 40 nm input pair: lower offset and flicker, speed is not needed at 250 MHz
Nhi1 hn_d1 VCTRL hn_t VSS nmos_lvt nfin=2 l=40n $ input, V_CTRL
Nhi2 hn_d2 vth_hi hn_t VSS nmos_lvt nfin=2 l=40n $ input, threshold
Nhl1 hn_o1 hn_o2 hn_d1 VSS nmos_lvt nfin=1 l=20n $ latch
Nhl2 hn_o2 hn_o1 hn_d2 VSS nmos_lvt nfin=1 l=20n $ latch
Nhl3 hn_o1 hn_o2 VDD VDD pmos_lvt nfin=1 l=20n  $ latch
Nhl4 hn_o2 hn_o1 VDD VDD pmos_lvt nfin=1 l=20n  $ latch
Nhr1 hn_o1 CLK VDD VDD pmos_lvt nfin=1 l=20n    $ precharge
Nhr2 hn_o2 CLK VDD VDD pmos_lvt nfin=1 l=20n    $ precharge
Nhr3 hn_d1 CLK VDD VDD pmos_lvt nfin=1 l=20n    $ precharge
Nhr4 hn_d2 CLK VDD VDD pmos_lvt nfin=1 l=20n    $ precharge

* inverters isolate the latch: its input load depends on its state, which
* otherwise shifts each threshold toward the present output by about 10 mV
Nhb1 hn_s1 hn_o1 VDD VDD pmos_lvt nfin=1 l=20n  $ isolating inverter
Nhb2 hn_s1 hn_o1 VSS VSS nmos_lvt nfin=1 l=20n  $ isolating inverter
Nhb3 hn_s2 hn_o2 VDD VDD pmos_lvt nfin=1 l=20n  $ isolating inverter
Nhb4 hn_s2 hn_o2 VSS VSS nmos_lvt nfin=1 l=20n  $ isolating inverter

* NOR latch, set by hn_s1 high and cleared by hn_s2 high
Nhs1 hq hn_s2 hs_a VDD pmos_lvt nfin=1 l=20n    $ NOR pull-up
Nhs2 hs_a hqb VDD VDD pmos_lvt nfin=1 l=20n     $ NOR pull-up
Nhs3 hq hn_s2 VSS VSS nmos_lvt nfin=1 l=20n     $ NOR pull-down
Nhs4 hq hqb VSS VSS nmos_lvt nfin=1 l=20n       $ NOR pull-down
Nhs5 hqb hn_s1 hs_b VDD pmos_lvt nfin=1 l=20n   $ NOR pull-up
Nhs6 hs_b hq VDD VDD pmos_lvt nfin=1 l=20n      $ NOR pull-up
Nhs7 hqb hn_s1 VSS VSS nmos_lvt nfin=1 l=20n    $ NOR pull-down
Nhs8 hqb hq VSS VSS nmos_lvt nfin=1 l=20n       $ NOR pull-down
Nho1 HI hqb VDD VDD pmos_lvt nfin=1 l=20n       $ output inverter
Nho2 HI hqb VSS VSS nmos_lvt nfin=1 l=20n       $ output inverter

*-------------------------------------------------------------------------------
* low comparator, PMOS StrongARM: lp_o1 rises when V_CTRL is below vth_lo
*-------------------------------------------------------------------------------
Nlt1 lp_t clkb VDD VDD pmos_lvt nfin=2 l=20n    $ tail, on while CLK is high
Nli1 lp_d1 VCTRL lp_t VDD pmos_lvt nfin=2 l=40n $ input, V_CTRL
Nli2 lp_d2 vth_lo lp_t VDD pmos_lvt nfin=2 l=40n $ input, threshold
Nll1 lp_o1 lp_o2 lp_d1 VDD pmos_lvt nfin=1 l=20n $ latch
Nll2 lp_o2 lp_o1 lp_d2 VDD pmos_lvt nfin=1 l=20n $ latch
Nll3 lp_o1 lp_o2 VSS VSS nmos_lvt nfin=1 l=20n  $ latch
Nll4 lp_o2 lp_o1 VSS VSS nmos_lvt nfin=1 l=20n  $ latch
Nlr1 lp_o1 clkb VSS VSS nmos_lvt nfin=1 l=20n   $ precharge low
Nlr2 lp_o2 clkb VSS VSS nmos_lvt nfin=1 l=20n   $ precharge low
Nlr3 lp_d1 clkb VSS VSS nmos_lvt nfin=1 l=20n   $ precharge low
Nlr4 lp_d2 clkb VSS VSS nmos_lvt nfin=1 l=20n   $ precharge low

Nlb1 lp_s1 lp_o1 VDD VDD pmos_lvt nfin=1 l=20n  $ isolating inverter
Nlb2 lp_s1 lp_o1 VSS VSS nmos_lvt nfin=1 l=20n  $ isolating inverter
Nlb3 lp_s2 lp_o2 VDD VDD pmos_lvt nfin=1 l=20n  $ isolating inverter
Nlb4 lp_s2 lp_o2 VSS VSS nmos_lvt nfin=1 l=20n  $ isolating inverter

* NAND latch, set by lp_s1 low and cleared by lp_s2 low
Nls1 lq lp_s1 VDD VDD pmos_lvt nfin=1 l=20n     $ NAND pull-up
Nls2 lq lqb VDD VDD pmos_lvt nfin=1 l=20n       $ NAND pull-up
Nls3 lq lp_s1 ls_a VSS nmos_lvt nfin=1 l=20n    $ NAND pull-down
Nls4 ls_a lqb VSS VSS nmos_lvt nfin=1 l=20n     $ NAND pull-down
Nls5 lqb lp_s2 VDD VDD pmos_lvt nfin=1 l=20n    $ NAND pull-up
Nls6 lqb lq VDD VDD pmos_lvt nfin=1 l=20n       $ NAND pull-up
Nls7 lqb lp_s2 ls_b VSS nmos_lvt nfin=1 l=20n   $ NAND pull-down
Nls8 ls_b lq VSS VSS nmos_lvt nfin=1 l=20n      $ NAND pull-down
Nlo1 LO lqb VDD VDD pmos_lvt nfin=1 l=20n       $ output inverter
Nlo2 LO lqb VSS VSS nmos_lvt nfin=1 l=20n       $ output inverter

*-------------------------------------------------------------------------------
* wire loads
*-------------------------------------------------------------------------------
Cw_vth_hi vth_hi VSS {wire_ff*1f}
Cw_vth_lo vth_lo VSS {wire_ff*1f}
Cw_clkb clkb VSS {wire_ff*1f}
Cw_hn_t hn_t VSS {wire_ff*1f}
Cw_hn_d1 hn_d1 VSS {wire_ff*1f}
Cw_hn_d2 hn_d2 VSS {wire_ff*1f}
Cw_hn_o1 hn_o1 VSS {wire_ff*1f}
Cw_hn_o2 hn_o2 VSS {wire_ff*1f}
Cw_hn_s1 hn_s1 VSS {wire_ff*1f}
Cw_hn_s2 hn_s2 VSS {wire_ff*1f}
Cw_hq hq VSS {wire_ff*1f}
Cw_hqb hqb VSS {wire_ff*1f}
Cw_hs_a hs_a VSS {wire_ff*1f}
Cw_hs_b hs_b VSS {wire_ff*1f}
Cw_lp_t lp_t VSS {wire_ff*1f}
Cw_lp_d1 lp_d1 VSS {wire_ff*1f}
Cw_lp_d2 lp_d2 VSS {wire_ff*1f}
Cw_lp_o1 lp_o1 VSS {wire_ff*1f}
Cw_lp_o2 lp_o2 VSS {wire_ff*1f}
Cw_lp_s1 lp_s1 VSS {wire_ff*1f}
Cw_lp_s2 lp_s2 VSS {wire_ff*1f}
Cw_lq lq VSS {wire_ff*1f}
Cw_lqb lqb VSS {wire_ff*1f}
Cw_ls_a ls_a VSS {wire_ff*1f}
Cw_ls_b ls_b VSS {wire_ff*1f}

.ends ctrl_mon
