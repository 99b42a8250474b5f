# A wrong-sign cycle that was the time grid

**Symptom.** The loop bench at ff at the calibration's codes (`signoff sim`,
commit 745ed0c, igain code 7) counted one faulty cycle in its ten transistor
cycles: a correction of the wrong sign (`cycles_sign_faults` 1), which fails
`lock_cycles`. At igain code 1 the same bench had counted none.

**Cause.** The cycle's divider edge was 2.75 ps late, beyond the check's
2 ps, and the pump's net correction, UP's high time less DN's around the
reference edge, read 0.00 ps. Each width was the sum of the run's whole time
steps spent above VDD/2, so both moved in steps of the run's step, 2.31 ps
at ff: every net correction of that run read a multiple of 2.31 ps (0, 2.31,
4.62). The pulses themselves were of the right sign.

**Fix.** `loop.pulse_widths` takes each pulse from its interpolated rising
and falling crossings and cuts it to the window. Read again from that run's
own data, the cycle's correction is +1.80 ps against its 2.75 ps error, and
no cycle of the ten is faulty (corrections 30.82 to -5.02 ps against errors
31.44 to -4.50 ps, the PFD's offset about 0.6 to 0.9 ps). A unit test puts
two pulses 2.75 ps apart in width on a 2.31 ps grid.
