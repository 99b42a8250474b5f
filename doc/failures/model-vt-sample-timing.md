# Edge model's outer bandwidth 5 % below the s-domain model

**Symptom.** The edge-by-edge model gave an outer -3 dB bandwidth of 0.682 MHz against
0.716 MHz from the s-domain model at the nominal parameters, and its gain fell further below
the s-domain gain with frequency (-2.8 % at 0.7 MHz, -5 % at 1.5 MHz).

**Cause.** The edge model sampled V_T onto C_T at the REF edge, just before the pump pulse
of the same edge. Each pulse's step on C2 was therefore seen one cycle late, which acts as a
series resistance of about -T_ref / (2 C2) = -400 Ohm against R = 7 kOhm in the filter's
proportional path. The converter samples V_T half a reference period away from the pump
pulses, so the model did not describe the circuit.

**Fix.** The edge model samples V_T half a reference period before each REF packet, midway
between pump pulses, and the s-domain V_T path carries the matching delay
exp(-s T_ref / 2). The two models now agree within 0.4 % on the outer bandwidth and
0.2 % on the inner bandwidth (`tests/unit/test_model_timedomain.py`).
