# Bias bench stopped at the enable edge ("timestep too small")

**Symptom.** `measure_bias` failed at every corner when EN crossed mid-supply, with
ngspice reporting a time step of 1e-22 s at the enable inverter's output.

**Cause.** A shut-down NMOS on the amplifier's tail-diode node: while EN was low, that node
had no current and the switch was its only conductance, at exactly zero drain-source
voltage. As the switch turned off the node was left with almost no conductance and the
Newton iterations did not converge.

**Fix.** The switch was removed. With EN low the PMOS that pulls the mirror gate to VDD
already turns off the copy that feeds the tail diode, so the tail carries no current.
