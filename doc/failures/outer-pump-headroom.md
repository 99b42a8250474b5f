# Pump up current fell 4.5 % at the top of the V_T window

**Symptom.** With 2-fin mirrors and cascodes on both sides, the DC sweep of `cpump` gave an
up/down mismatch of 4.5 % at OUT = 0.44 V (tt) and 8.7 % at ss_0p665v_125c, against the 3 %
limit over 0.26 V to VDD - 0.26 V.

**Cause.** At 2.5 uA a fin the PMOS mirror and cascode sit in moderate inversion and need
more than the 0.1 V drain voltage that the resistor-biased cascode leaves them, so the up
current kept falling as OUT rose (output resistance near 250 kOhm instead of tens of MOhm).

**Fix.** Deeper weak inversion at the same current: 4-fin mirrors on both sides and 6-fin
PMOS cascodes, with the same IB*R = 0.1 V drain bias. Worst mismatch is now 1.0 % (tt),
1.9 % (ss) and 0.6 % (ff) before the switch change below, and is measured by
`measure_pfd_pump` as `cp_mismatch_max_pct`.
