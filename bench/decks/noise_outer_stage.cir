* noise_outer_stage: one inverting stage of a clock block, frozen at a point of its edge
* A copy of the stage with the devices it drives; its input held at $v_in V (its
* level when the stage's output crossed VDD/2 in the edge's transient), the
* next stage's output held at its own level of that moment, the output held at
* VDD/2 by Vhold and loaded as in that transient. Hm turns Vhold's current into
* v(m) at 1 V/A: the output noise of v(m) is the short-circuit noise current
* into the output node; Vhold's ac current gives the node's capacitance.
$cell
Vdd VDD 0 {vdd}
Vin sin 0 $v_in
Vhold sout 0 {vdd/2} ac 1
Hm m 0 Vhold 1
Xst VDD 0 sin sout$held_ports noise_stage
$held_sources
$load
