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

The first settling run at ss with the check in place (behavioural ring at band
2, V_T preset from the converter run's lock value) held two divider edges in
13 of its 90 reference intervals: the divider ran about 15 % fast from cycle 6
on, with V_CTRL at 560 to 630 mV, slipping a cycle every seven. The nearest-edge
figure had printed 608.6 ps for a run of that kind; it now fails, printing the
slips (`settle_bad_intervals`). The transistor cycles count a slipped interval
as a faulty cycle (`cycles_slip_faults`).
