# Settling run holds a static phase error

**Symptom.** In the loop bench's settling run at the typical corner (transistor
core, behavioural ring and divider), the divider edge error from a 0.6 ns step
rings down within about 30 reference cycles, then stays at -60 to -150 ps and
moves only a few ps a cycle; in the acquisition gear it swings slowly between
-30 and -180 ps with a period of about 40 cycles. A hundred cycles do not reach
the 20 ps of the lock row.

**Cause.** Each packet's charge depends on the summing node's voltage at the
end of its own transfer (C V_SUM), and the first packet of a misaligned pair
lifts that node before the second ends. The net charge per cycle therefore
grows with the phase error, so the inner loop holds the divider at the phase
error that cancels whatever charge V_T leaves over: about 13 ps per mV of V_T
from lock at the typical corner. The outer loop must then remove that error by
moving V_T through C1, which its 5 uA pump does at about 1 uV a cycle, so the
error decays over microseconds rather than the 40 cycles the loop model
predicts. The V_T preset, taken from the converter bench in lock, sits a few mV
from the loop's own balance point.

**Fix.** The loop bench now finds the V_T preset from the loop itself: two short
runs in lock (45 cycles, outer loop closed, V_T at the converter bench's value
and 3 mV above) settle to static errors of -119 and -148 ps at tt, and the line
through them gives 298.6 mV, 12 mV below the bench's value. From there the 0.6 ns
step rings down to 15.2 ps over the last 20 of 90 cycles at tt. At ss and ff
the settling run still swings by hundreds of ps after 90 cycles, so lock_corners
stays pending. Also tried: ending every packet's transfer at the reference's
falling edge, so both leave the summing node at the same instant (no gain over
the first ten cycles, not run further), and the acquisition gear for the first
60 cycles (no faster). The lasting cure is an auto-zeroed, faster first
integrator that holds SUM within a few mV during transfers.

**Later.** The two trim runs are gone: a preset found by trial runs of the loop
itself hides how far the converter bench's balance is from the loop's, and cost
about ten minutes a corner. The settling run now starts from the converter
bench's balance and prints how far V_T moves over the run
(`settle_vt_drift_mv`) and where it ends against that balance
(`settle_vt_gap_mv`). The lasting cure stays the converter's: a charge slope
small enough that a V_T error is a frequency error the outer loop removes, and
a converter bench on the core's own wiring that finds the balance within
0.2 mV.
