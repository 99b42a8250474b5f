# Common-gate converter, long devices and separate levels: k at the limit

**Symptom.** The shift bench (`measure_shift`, clvf_core at tt, nine shifts
from -1 to +1 ns, V_T forced 0.8 mV from the balance of 360.1 mV) gives
3.98, 4.03, 4.09, 3.95, 3.95, 2.37, 0.77, 0.01 and -0.89 fC a cycle:
k = 2.65 fC/ns against the 2.5 fC/ns limit, 6.4 fC/ns between 0 and
+0.25 ns. The late side carries all of it (4.8 fC over 1 ns); the early side
is flat to 0.1 fC. At ss (-1, 0, +1 ns, balance 347.8 mV) the charges are
-8.34, -8.70 and -12.68 fC: k = 2.17 fC/ns, 4.0 fC/ns on the late side. At
ff the core's operating point fails at V_T = 374 mV on every retry, so the
balance pair is missing; at 370 mV (about 5 mV above the balance by C_T's
slope) the charges at -1, 0 and +1 ns are +14.29, +12.18 and +7.74 fC:
k = 3.3 fC/ns, over the limit, 4.4 fC/ns on the late side and 2.1 on the
early one. This is the committed converter: k at tt 2.65, ss 2.17, ff 3.3
fC/ns against 170 fC/ns for the first one; the limit is missed at tt and ff.

**What was changed from attempt B** (`conv-common-gate.md`). The common
gates are 40 nm long (1400 fins, replicas of 7 fins), which raises their
gm/gds in weak inversion at 0.14 V from about 28 to about 36. V_X carries a
local 400 pF reservoir inside the converter. A first run with these two
changes gave +0.19, +0.21 and -4.68 fC a cycle at -1, 0 and +1 ns: k =
2.4 fC/ns, flat on the early side but 4.9 fC/ns between 0 and +1 ns.
Working through the charges shows that V_X is a weak path: in reset both of
C_D's plates sit on V_X, so the DIV packet is C_D V_L whatever V_X does, and
all of V_X's large draws are the REF side's own. The next suspect was the bias
string: both levels V_L and V_H hung on one divider, so the REF common gate's
gate kick (about 50 fC on 4 pF at each REF plate step) could reach the DIV
side's level. Each level now has its own divider with 10 pF, and each gate
bias 10 pF. That did not move the late side (4.9 fC/ns before, 4.8 fC/ns
after, 0 to +1 ns): the bias string was not the path.

**Cause of what remains.** Not isolated by a run. The slope sits where the
DIV packet ends after the REF packet: the REF transfer gate opens, and SUM
moves, while the DIV common gate is still in its tail; the 1.6 fC between 0
and +0.25 ns is what a common gate of gm/gds 35 passes of a 3 mV step of SUM
on 20 pF. Candidates
for a fourth attempt: a regulated (gain-boosted) common gate on each side,
or a longer transfer so that each tail has ended before the other side's
gate opens.

**Mismatch.** The ratio now depends on each side's b-plate end level, not on
SUM: 1 mV between the two sides' levels moves the ratio by 0.53 %. With
15 mV sigma on every transistor, the common gate and its replica on each side
give about 30 mV sigma between the sides, 16 % of ratio, far beyond the C_F
trim's +-6 %. OTA1's offset, which the offset calibration trims, reaches the
ratio only through the common gates' output conductance (an estimate: a
21 mV offset as some 0.6 mV of level, 0.3 % of ratio). The calibration must
measure the converter's ratio instead: with OSEN high the DIV phase generator
could be clocked from REF, so both sides fire every reference cycle, OTA1
integrates their difference at V_T = V_X, os_cmp reads its sign and the SAR
walks a DAC on the DIV side's level V_L (2 mV a step, 1 % of ratio) before the
C_F trim is set. That changes the agreed meaning of the offset code and is
not built; the offset DAC sits on OTA1's input as agreed.

Runs: `measure_shift` at each corner named above, 16 cycles or more, 3.5 ps
step, net charge into SUM (on C_I1 and C_S) after the integrators' release;
schematic (transistors).
