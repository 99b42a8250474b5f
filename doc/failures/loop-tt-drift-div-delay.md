# Lock at tt over 20 ps after the DIV input delay: a slow drift from cycle 48

**Symptom.** The loop bench's settling run at tt (schematic, `clvf_core`
around the behavioural oscillator and divider, 90 cycles from a 585 ps start)
gave 18.5 ps over the last 20 cycles on the new outer filter with the
converter as it was (`signoff sim` of the loop bench at tt), and 35.3 ps in
the sign-off run of commit e48277c, which adds the converter's slowed DIV
input pair (`spur-converter-ff-2.md`). Row lock_typical fails (limit 20 ps).

**What the run shows.** The error is down to -2.0 ps at cycle 48, then walks
away at about 1 ps a cycle: -7.6 ps at cycle 60, -19.0 at 72, -30.5 at 84,
while V_T falls 0.17 mV from cycle 48 to 84 (V_T's drift over the run -0.23
mV). The model of the same run (model_error_pct 9.8 %, met at tt for the
first time) follows the swing to cycle 48 within 30 ps and then holds at
+5 ps: the walk is not in the model. At ss the run swings to -792 ps
(model -251 ps) and ends at 73.5 ps, against 40.0 ps before the DIV delay.

**Cause.** Not separated by a run. Two candidates: the drift of SUM after the
integrators' release, which the model lacks (`loop-settle-start-state.md`),
now slow enough to reach the last 20 cycles; and the steeper local charge
slope at the lock point that the DIV delay gives (between neighbouring
shifts 5.4 against 4.7 fC/ns at ff in the converter's staircase runs), which
lets a V_T offset of a fraction of a mV move the lock point by tens of ps.

**Fix.** Not made in this version: the DIV delay stays because it brings the
converter's spur under its limit at every corner. Next: a settling run of the
same deck with the integrators released some cycles before the phase step,
to separate the release drift from the slope; if the slope is the cause, the
REF packet's shape matched to the DIV one (its peak current is 0.74 of it
today) rather than the DIV packet delayed as a whole.
