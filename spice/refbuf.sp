*-------------------------------------------------------------------------------
* refbuf.sp  Reference input buffer, two inverters
*-------------------------------------------------------------------------------
* Squares up the 250 MHz reference pin (50 Ohm source, 30 ps edges) and drives
* the PFD, the converter's phase logic and the logic (about 10 fF).
* IN   reference pin, 0/VDD
* OUT  buffered reference, 0/VDD, same polarity as IN
.subckt refbuf VDD VSS IN OUT

* input stage
* 2 P fins against 2 N fins: P is 20 % weaker, so the trip point sits just below VDD/2
Nmp1 mid IN VDD VDD pmos_lvt nfin=2 l=20n  $ small gate load on the 50 Ohm pin
Nmn1 mid IN VSS VSS nmos_lvt nfin=2 l=20n  $ paired with Nmp1
Cw_mid mid VSS {wire_ff*1f}

* output stage
Nmp2 OUT mid VDD VDD pmos_lvt nfin=5 l=20n  $ 5:4 ratio evens rise and fall into 10 fF
Nmn2 OUT mid VSS VSS nmos_lvt nfin=4 l=20n  $ about 12 ps edges into 10 fF

.ends refbuf
