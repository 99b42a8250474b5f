# behav_vcodiv: badly scaled behavioural nodes

Symptom: the first closed-loop runs failed at the operating point or in the
first nanoseconds, while the model alone ran cleanly.

Cause: the frequency node held hertz (5e9 V) and the phase integrator was
driven by f/ndiv amps into 1 F, so the B-source's internal node sat at 2.5e8;
with the transistor netlist beside it the matrix was badly scaled.

Fix: the frequency node is in GHz and the phase integrator is 1 nF driven by
f/ndiv in GHz as amps; edge times and phase were rechecked against the
closed-form answer (0.2 ps error after 2 us).
