# vref: "timestep too small" on the V_X buffer under packets

Symptom: transient benches with vref and unbalanced packets stop with
"timestep too small, trouble with node ib1" (the buffer's bias node); with an
ideal V_X source the same deck runs.

Cause: not found. Plain trap rings on the stiff V_X node (0.5 Ohm zero
resistor in series with 400 pF); gear and tighter tolerances fail the same way.

Fix so far: 20 pF directly on V_X, and trap with xmu = 0.4 in the inner
benches, which runs at tt. At ff_0p735v_m40c the packet bench still stops
2.1 ns in, so this note stays open.
