# Fast first integrator: charge slope k unchanged

**Symptom.** With the first converter's packets (b-plates straight onto SUM),
the shift bench (`measure_shift`, clvf_core at tt, V_T forced at the balance,
DIV shifted by -1 and +1 ns) gives -117 and +288 fC a cycle: k = 203 fC/ns,
against 167 fC/ns for the first loop and a limit of 2.5 fC/ns. SUM swings
28 mV peak to peak a cycle with the edges aligned.

**What was tried.** The plan's direction: OTA1 at four times its devices and
current (2 mA tail, 3.6 mA second stage, about 4 mW with its trim DAC), Miller
capacitor doubled to keep it stable, the 240 pF reservoir on SUM cut to
20 pF, and transfers lengthened from 1.5 to 2.4 ns (delay-line resistors
28 to 45 kOhm), so each packet ends as late as the reset allows.

**Cause.** Every packet still takes C V_SUM at the end of its own transfer,
so k is 2 C_D times the slope of SUM's disturbance at the other packet's end.
Without the reservoir a 7 pC packet moves SUM by some 100 mV at once;
OTA1, limited by its second pole at this load, recovers in about 1 ns, which
is not short against the 1 ns shift: the disturbance left at the other end
falls from tens of mV to a few mV across the shift range, and at 40 pF per
volt that is still hundreds of fC. k of 2.5 fC/ns needs SUM settled to about
60 uV at every transfer's end, a recovery time constant near 0.15 ns, a
transconductance of about 0.3 S at SUM: not a current this IP can spend.

**Changed next.** The packets were isolated from SUM instead: each side's
b-plate reaches SUM through its own common-gate device
(`conv-common-gate.md`).

Run: `measure_shift` at tt, two shift points and the two balance runs, 16
cycles (4 skipped), 3.5 ps step; schematic (transistors).
