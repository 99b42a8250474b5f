# OTA1 weaker below its class-AB corner: slower release of SUM

**Symptom.** With the fast class-AB bias (corner near 45 MHz), the SUM step
bench at ss_0p665v_125c (`inner.measure_sum_step`, schematic, loop_int with
the converter's clocks held) reads a recovery time constant of 5.51 ns
(4.75 before) and SUM 1.24 mV below its level before the step 24 ns on
(+0.72 mV before); SUM falls from 330.9 to 326.7 mV between 1 and 30 ns and is
still moving, with v1 falling 40 mV (18 mV before). `inner.measure_loop_int`
at ss fits C_I1 at 66.4 pF (58.8 before); tau_2 25.1 ns (24.3), tau_z 90.4 ns
(88.1), ripple pole 30.6 MHz (31.9), igain step 6.58 % (6.65).

**Cause.** Below the coupling's corner the NMOS output device no longer adds
its gm, so OTA1's output stage has the PMOS's alone from dc to some 45 MHz
(the old network gave both from 0.8 MHz). OTA1's transconductance in the
inner loop's band is lower, so the integrator's apparent C_I1 rises and SUM's
slow mode after the integrators' release (the bench's reset lasts 2 ns of
C_I1's 20 ns) is slower and larger.

**Left.** Not changed: a higher standing current (1.8 mA) would give back the
low-band gm at some 0.3 mW, and a dc-coupled (floating) class-AB control
would keep both devices at every frequency with no memory at all; both need
the OTA1 block runs, the lock range (the standing current's spread over
mismatch limits the trim's reach, `ota1-trim-reach-class-ab-mirrors.md`) and
the settling runs again.
