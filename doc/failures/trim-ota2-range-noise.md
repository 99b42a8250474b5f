# OTA2 short of gain at the top of V_CTRL and of noise at ss

**Symptom.** The integrator OTA shared by both integrators, run as OTA2 from
10 uA, gave a gain of 36 at 0.55 V and 3.29 nV/rtHz at 1 MHz at tt, and at ss
(0.665 V, 125 C) its output stopped at 0.501 V, short of VDD - 0.15 V
(`trim_ota2_dc` and `trim_ota2_noise` runs, transistors). In loop_int it is fed
20 uA, where DR-15 found a gain of 1.4 at 0.45 V.

**Cause.** The output PMOS ran at 3 uA a fin and left saturation 0.16 V below
VDD at ss; the white floor (4.2 nV/rtHz at ss) is set by a 0.5 mA tail whose
device sits at 90 mV, below its own saturation.

**What was tried** (tt / ss, transistors, 2 pF load):
- Tail 1.1 mA, pair 264 fins 40 nm, output PMOS 400 fins at 1.5 uA a fin: gain
  142 / 26, noise 2.24 / 3.49 nV/rtHz (flicker at 1 MHz over a 2.96 floor at ss).
- A 160 nm mirror against an 80 nm output PMOS: a systematic offset that
  pinned the output at 0.42 to 0.59 V at ss.
- Pair 1000 fins at 40 nm: 3.57 nV/rtHz at ss, worse than 560 fins.

**Fix.** Tail 225x IB (about 1.1 mA with 90 mV across it), pair 560 fins at
80 nm (flicker), mirror 320 fins, output PMOS 600 fins and NMOS 360 fins at
80 nm, Rc near 1/gm5 (60 Ohm, so the gain has no plateau above GBW), Cc 3 pF.
Gain over 0.15 V..VDD - 0.15 V, GBW, noise over 1-25 MHz: tt 131, 707 MHz,
1.87 nV/rtHz; ss 26.4, 362 MHz, 2.87 nV/rtHz; ff 459, 1290 MHz, 1.36 nV/rtHz;
1.5 to 2.1 mW. Fed 20 uA the same OTA falls to a gain of 4 at 0.50 V at ss, so
it must be fed 10 uA.
