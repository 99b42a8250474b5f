# A faster V_X buffer moved V_X's level

The faster V_X buffer this note's runs used (commit e89aa7c) is held back: it left a
lock-range seed at ff without an operating point (`vx-buffer-lockrange-ff.md`).

**Symptom.** First step toward a V_X that settles within 20 ns (DR-26,
`vx-buffer-memory.md`): the V_X buffer's standing sink raised from 120 to 600
fins (0.3 to 1.5 mA), its output device left at 600 fins. In scratch ac runs of
`vbuf` alone (schematic, ideal loads: 400 pF behind the zero resistor, 420 pF
on OUT, a 0.07 mA load, an ideal 10 uA bias; the loop broken at Nm1's gate) the
loop's unity-gain frequency at ss rose from 7.9 to 44.7 MHz, and a scratch run
of the converter bench's lock deck (`inner_convlock`: fv_conv, vref, OTA1) at
ss, 16 cycles from its operating point, settled V_X within one cycle (from 20 ns
of time constant). But V_X stood 10.7 mV lower at that operating point (337.9
against 348.6 mV), and 9.1 / 2.8 / 1.3 mV lower at ss / tt / ff in the ac
runs' operating points. V_X reaches the net charge through C_T, C_bD and C_bR
(3.1 pF) against C_T's 1.7 pF for V_T, so the balance V_T would rise some
1.8 mV per mV of V_X: about 16 mV at ss, toward the top of the pump's window
(0.405 V at ss), where the nominal codes' balance already stands at 380 mV.

**Cause.** The output stage is class A and the first stage's mirror sets its
gate: the buffer balances where the output device's gate voltage at its
current equals the mirror's. At 0.3 mA in 600 fins the old buffer stood some
+12 mV off at ss (its offset was measured at a 3.3 mA load, where it is small);
five times the current in the same fins needs a larger V_SG, and the offset
moved by the difference.

**Tried, failed.** Shrinking the mirror (Nmp3/Nmp4 at 20, 24 or 30 fins, to
raise its V_SG with the output's): at ss the first stage left saturation (loop
gain -53 / -42 / +12 dB, the buffer at the rail). Doubling the tail (320 fins,
output 1200 fins, sink 600): ss loop gain 39.0 dB from 43.8, 20 MHz, V_X 8.4 mV
higher. At 0.665 V and 125 C the first stage has no headroom to give.

**Fix.** The output device's fins in proportion to its standing current, so its
current per fin (about 0.65 uA) and its V_SG stay at the mirror's balance: 1800
fins on a 450-fin sink (1.1 mA), the V_X instance's parameters (`vbuf nout
nsink`). Same ac runs: V_X within 0.55 / 0.13 / 0.06 mV of the old buffer's at
ss / tt / ff, loop bandwidth 28.2 / 141 / 282 MHz. Its phase margin at ff is
`vx-buffer-ff-margin.md`.
