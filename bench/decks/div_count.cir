* div_count.cir  Divider count, output edges, delay and supply power
* Stimulus: supplies ramp from zero in 50 ps, so the divider starts from its
* own power-up state, and a pulse clock with 15 ps edges through 50 Ohm and a kit inverter
* pair into CLK; ratio bits from ideal levels, altered per run. The divider has
* its own supply source so that the clock driver's current stays out of it.
* Load: 10 fF on DIV, as the detector, converter phases and logic inputs.
* Measured: DIV edge times against CLK edges and the divider's supply current.
Vdd    vdd   0 pwl(0 0 50p {vdd})
Vddd   vddd  0 pwl(0 0 50p {vdd})
Vclk   src   0 pulse(0 {vdd} 100p 15p 15p ${half}p ${period}p)
Rsrc   src   cin 50
Nmcp1  cmid  cin vdd  vdd pmos_lvt nfin=4 l=20n
Nmcn1  cmid  cin 0    0   nmos_lvt nfin=4 l=20n
Nmcp2  clk   cmid vdd vdd pmos_lvt nfin=8 l=20n
Nmcn2  clk   cmid 0   0   nmos_lvt nfin=8 l=20n
Vn0    n0    0 0
Vn1    n1    0 0
Vn2    n2    0 0
Vn3    n3    0 0
Vn4    n4    0 0
Xdiv   vddd 0 clk n0 n1 n2 n3 n4 div divider
Cload  div   0 10f
