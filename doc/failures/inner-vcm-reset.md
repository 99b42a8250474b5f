# fv_conv: b-plate reset on VCM

Symptom (found on paper before simulation): out of lock the b-plates' reset
charges do not balance; at 10 % frequency error VCM must absorb about 0.2 mA,
which moves a 2 kOhm ladder node by hundreds of millivolts.

Cause: VCM is a resistor ladder with decoupling, with no buffer.

Fix: the b-plates reset to the buffered V_X (same potential, 4 mA capable).
The VCM pin of fv_conv is now unused.
