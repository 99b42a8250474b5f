# Damping pump: a cold start outlasts the loop's warm-up

**Symptom.** The loop bench at ss (`make loop CORNER=ss_0p665v_125c`, the first run with the
damping pump in clvf_core) stopped in its damping pump block run: "not settled: only 4 cycles
inside the tolerance at the run's end". The bench gave I_d 26 reference cycles from PLLEN's
rise to settle and reads the last five as its idle stretch.

**Measured.** The same deck at ss with 60 cycles (schematic, `measure_dpump`'s deck, cycle
means of I_d from PLLEN's rise): 0.02, 0.13, 0.44, 1.08, 2.05, 3.21, 4.39, 5.42, 6.22, 6.78,
7.13, 7.33, 7.41 uA at cycle 13, then down to 6.50 uA at cycle 29 and 6.546 uA from cycle 40;
within 2 % of the final from cycle 23 (92 ns). At tt it settles in 68 ns (17 cycles).

**Cause.** dpbias's regulation loop (the amplifier, Np1 and C_dec on the switched
capacitors' resistance) rises with a 13 % overshoot at ss and settles in about 23 cycles; the
26-cycle window left four of the five settled cycles the settling check asks for. The same
start sits in every loop run: the operating point has no packets through the switched
capacitors, so it starts dpbias with no current, and the loop's 60 ns warm-up (15 cycles) would
end with I_d at about half its value and rising into its overshoot during the phase step,
while the model carries I_d constant.

**Fix.** The bench's settling window is 40 cycles. The bench keeps the idle stretch's means
of dpbias's slow nodes (`pg`, `pgf`, `vr`, `pd`, the amplifier's `ea_d`, `ea_s`, the tail's
`ntd`, `rt_a`), and the loop's runs preset them (`loop.damping_bias_levels`): the loop bench
runs the damping pump's block run with its presets, after the calibration, and a settling run
without it fails.
