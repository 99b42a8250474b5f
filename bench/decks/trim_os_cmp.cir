* trim_os_cmp: decisions of the offset comparator over input level and difference
* CLK at 250 MHz, 0/VDD, a tanh of a sine (24 ps edges, no breakpoints), its
* first rising edge at $first. INP and INN are cm +- d/2, moved during each
* precharge half with 100 ps ramps: $inp and $inn. The supply ramps from zero
* (the run starts from uic); OUT carries 2 fF.
Vdd   VDD 0 pwl(0 0 0.3n {vdd})
Vcmp  vcmp 0 pwl(0 0 0.3n {vdd})
Bck   clk 0 V = {vdd/2}*(1+tanh(58.3*sin(2*pi*250e6*(time-$first))))
Vinp  inp 0 pwl($inp)
Vinn  inn 0 pwl($inn)
Xc    vcmp 0 clk inp inn out os_cmp
Cout  out 0 2f
