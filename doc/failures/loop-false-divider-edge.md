# Transistor cycles started with a false divider edge

**Symptom.** In the cycles run (`clvf_top` wholly on transistors) the divider's
output rose within 0.1 ns of the start and again after only 13 ring edges (tt,
first probe of the loop bench: edges at 0.03, 2.74 and 6.81 ns, counts 13 and
19). The reference was placed against the 2.74 ns edge, so the converter and
the PFD took a short count as their first divider edge.

**Cause.** The divider's nets are held at 0 V for the operating point (the TSPC
loops have no dc solution ngspice finds by itself). That is no count of the
ring: released, the chain settles into some state and its first edges are
not N ring edges apart.

**Fix.** DIV is pulled to ground through 2 Ohm until the divider's first real
edge, the first one that ends a whole count of N ring edges since the one
before, and is released halfway through the low phase before it. One probe,
with DIV held and the reference low throughout, is the run itself up to a
quarter period before the reference's first edge, so the edge it finds is where
the run has it. The run then checks and prints its first edges: the first DIV
edge must follow the divider's first real edge within 0.1 ns, with no DIV edge
before it, and any false or missing edge counts as a cycle fault.
