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

**Fix.** Not fixed. Tried: ending every packet's transfer at the reference's
falling edge, so both leave the summing node at the same instant (no gain over
the first ten cycles, not run further), and the acquisition gear for the first
60 cycles. The candidates are an auto-zeroed, faster first integrator that
holds SUM within a few mV during transfers, and a V_T preset found by the loop
itself. The lock row stays pending with its best figure.
