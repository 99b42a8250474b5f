# OTA1's bandwidth fell with a fast class-AB bias

**Symptom.** With OTA1's class-AB gate (`g6`) biased through 1.5 kOhm from a
diode of its own and coupled to the PMOS gate by 1 pF (about 2 ns, against the
200 ns of 200 kOhm and 1 pF that made the slow memory), OTA1 in its real load
(`inner.measure_ota1`, ss_0p665v_125c, schematic) gave 73.9 MHz of GBW against
97.3 MHz before, and 6.95 against 6.22 nV/rtHz at 10 MHz. A 3 pF, 0.5 kOhm
network with a 300 uA diode (the same time constant) gave 73.9 MHz and
8.4 nV/rtHz.

**Cause.** The coupling network is a high-pass from y to g6: with its corner
near 50 to 80 MHz instead of 0.8 MHz, the NMOS output device adds its gm only
above the corner, so below it the output pole on C_I1 and C_S (34 pF) is the
PMOS's alone. Below the corner g6 also carries the bias network's own noise,
and a low-impedance network loads y through the coupling capacitor, which
costs both bandwidth and noise.

**Fix.** The output stage stands at 1.35 mA (450 and 540 fins, from 300 and
360), and the network is a 100 uA diode through 4 kOhm with 0.5 pF: 3.6 ns at
ss, 2.5 ns at tt. Same run: 101.0 MHz, 74 degrees, 6.74 nV/rtHz at ss;
204 MHz and 6.29 nV/rtHz at tt (190 MHz, 6.36 before); 363 MHz and
6.55 nV/rtHz at ff (330 MHz, 6.64 before). The offset trim is unchanged
(1.99 mV a code, +-56.6 mV at ss). The noise at ss stays 8 % above the old
circuit's: a bias network fast enough to settle within 20 ns passes its own
noise at 10 MHz, which the 200 ns network filtered.
