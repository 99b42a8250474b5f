# Edge timing noise: a frozen stage's load at mid-swing

**What failed.** The edge timing estimate of bench/noise_outer.py freezes one
inverting stage at the point of its edge where its output crosses VDD/2 (its
input held at its level of that moment, read from a transient) and converts its
short-circuit noise current with the node's capacitance C and the edge's slope:
the edge's current is I = C x slope. The first version copied a stage together
with the next stage (its gate load) and left the next stage's output free. At
the dc point the next stage then sat in mid-swing, and its gain multiplied its
gate-drain capacitance: the capacitance read from the holding source's ac
current came out 3 to 5 times too large.

**Measured how.** The frozen point's own current (the holding source's dc
current) against C x slope, printed as `_noise_<source>_<edge>_<stage>_hold_ratio`,
at tt_0p70v_25c: 1.00 for every output stage (a capacitor load), but 0.22 for
refbuf's input stage (C 2.99 fF), 0.27 to 0.29 for the first two stages of
outbuf, 0.45 to 0.49 for the divider's taper, and 0.65 to 0.81 for the PFD's
outputs, loaded by the pump's NAND gates in mid-swing.

**Cause.** At the real crossing the next stage has not switched yet: its
output is still near a rail and its gain is low, so its gate-drain capacitance
counts once, not times its gain.

**Fix.** The copy holds the next stage's output (for the PFD, the pump's NAND
output) at its level of the same moment in the transient. At tt every stage's
ratio is now 1.00 to 1.19, the excess being the Miller current of the moving
input, and refbuf's input-stage capacitance is 0.63 fF.
