# Over 20 ns after the V_X fix: SUM and OTA2's class-AB gate at ss, the loop's release in the closed probe

The faster V_X buffer this note's runs used (commit e89aa7c) is held back: it left a
lock-range seed at ff without an operating point (`vx-buffer-lockrange-ff.md`).

**Symptom.** With V_X settling in 8.6 ns (`vx-buffer-memory.md`), the open
zero-error probe at ss (`make probe CORNER=ss_0p665v_125c MODE=open
VT_MV=379.952`, schematic, 325 CPU s) still fails two nodes: SUM comes within
20 uV of its final mean 28.6 ns after the integrators' release (from 0.46 mV in
the first cycle; not settled before the fix) and OTA2's class-AB gate within
0.1 mV after 20.6 ns (44.6 before). Every other probed node is inside in the
first or second cycle; at tt and ff every node is inside in the first cycle.

**Cause.** Neither follows V_X now: V_X is 0.23 mV off in the first cycle and
0.07 mV in the third. SUM less V_X starts 0.23 mV off and decays with about
9 ns: OTA1's own recovery from the integrators' reset (before the release SUM
stands 0.73 mV above its final level, OTA1 closed on itself), at ss, where OTA1
has 34 dB of gain and a 5.5 ns SUM recovery (the model bench's sum_step run of
fa22de4). After 30 ns SUM is held some 9 uV low by v1's slow open-loop tail
(0.3 mV through OTA1's gain). OTA2's class-AB gate carries OTA2's output
current: it follows V_CTRL's slope while V_CTRL recovers from the 6.7 mV swing
that v1's release transient drives through OTA2 in the open loop (0.13 mV at
the third and fourth cycles, inside after the fifth).

**The closed probe** (`make probe CORNER=ss_0p665v_125c`, the settling deck at
zero phase error from its own balance pair, 25 cycles; schematic) shows the
same release as a loop transient: the divider's error runs to +120 ps at cycle
8 and to -242 ps at cycle 24 before the fix (fa22de4, 594 CPU s), and to
+487 ps at cycle 15 after it (e89aa7c, 628 CPU s). SUM starts +0.53 mV off its
final mean before and -0.63 mV after: before, V_X's 1.06 mV high start lifted
SUM against the release's own fall; with V_X 0.28 mV off, the release's fall is
left. SUM, both class-AB gates and V_TB (the pump moves V_T) then follow the
loop: after the fix SUM, V_TB and OTA2's gate are not settled in 100 ns and
OTA1's gate takes 45 ns; V_X takes 9.0 ns (45.0 before).

At tt the closed probe after the fix (e89aa7c, 584 CPU s) puts both class-AB
gates, the levels and V_X inside in the first cycles, but the divider walks to
+60 ps by cycle 9 and relaxes slowly (39 ps at cycle 24), and SUM (29 ns) and
V_TB (61 ns, V_T moved by the pump) follow it. At ff (747 CPU s) every node
but V_TB is inside in the first cycle; V_TB starts 0.35 mV off and takes 45 ns
while the divider drifts from -13 to -50 ps.

**Fix.** Not made in this change, which is V_X's. SUM's 20 uV within 20 ns at
ss needs OTA1 to recover from the release faster (some 3 ns from 0.5 mV) or a
release from a reset state nearer its integrating one (DR-29: the integrators'
release is a transient of its own); until then the closed probe at ss reads
the loop's release, not a memory.
