# Lock figure paired each reference edge with the nearest divider edge

**Symptom.** A divider that stops, or runs at twice the rate, still gave a lock
error of a few ps: the nearest divider edge to each reference edge is always
close when there are too many of them, and a stopped divider's last edges were
simply cut off with the run's end.

**Cause.** The error was the distance to the nearest divider edge, with no
check of how many divider edges each reference period holds.

**Fix.** `measure.edge_errors` gives each reference edge an interval reaching
halfway to its neighbours and raises unless every interval holds exactly one
divider edge; the settling run, the cycles run and the whole-loop run fail when
it raises. Unit tests cover a stopped, a slow, a doubled and a slipped divider
and the sign (positive = divider late).
