# Transient runs stall at coarse time steps

**Symptom.** Ring and divider runs stopped at random times with a time step
near 1e-23 s ("timestep too small"), most often with print steps above 5 ps.
About half the ring points failed at 50 steps a period. The node named in the
message was often a bench node (`cin`, `cmid`) rather than a block node.

**Cause.** Not isolated. The stall does not move with the integration method,
tolerances, gate current or the wiring capacitance in a consistent way, and it
follows the exact trajectory of the run, so a slightly different step avoids
it. A discontinuity in the device model's evaluation is the likely source.

**Fix.** The benches cap the print step at 5 ps for the ring and 10 ps for the
divider, and rerun any point whose run stops short with 0.7 and then 0.5 times
the step (the last attempt also with `chgtol=1e-16`). A point that fails all
three attempts raises, so a real failure still stops the bench.
