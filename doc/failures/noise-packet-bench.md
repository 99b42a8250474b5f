# Packet noise bench: the gate nodes' .noise and the packet runs' step

**1. .noise aborted on fv_conv.** The first gate-node deck (fv_conv alone,
REF and DIV low, every pin an ideal source, `noise v(xc.vgn) Vsum dec 10 1k
5g 1`, the latches preset by `.nodeset`) solved its `op` but stopped the
noise analysis with "Too many iterations without convergence ... noise
simulation(s) aborted"; with every node preset by `.nodeset` from that `op`
it stopped with "ac input not found". **Cause:** the input source Vsum had no
ac value (ngspice warns "Noise input source vsum has no AC value"). **Fix:**
`Vsum sum 0 dc ... ac 1` (`bench/decks/noise_packet_op.cir`); with that the
deck with the latches' nodesets alone runs.

**2. Per-device totals.** With a points-per-summary argument, ngspice's
integrated plot (`noise2`) lists `onoise_total_<device>` for each OSDI
device; at tt they read 8.1e3 for the replica Nrn where the node's whole
`onoise_total` is 4.5e-5 V, so they are not the device's integrated noise.
The spectral plot's per-device densities (`noise1`, `onoise_n.xc.nrn`, V/rtHz)
are sound: the bias path's devices' squares sum to 0.997 of the total's square
at vgn. **Fix:** the bench integrates the per-device densities itself
(`noise_packet.gate_noise`) and never reads `noise2`.

**3. Step.** A packet run (the lock deck with fv_conv_probe) at a 10 ps
maximum step stops with "Timestep too small ... trouble with node ib1" near
the first reference edges (1.03 to 2.7 ns) at 10, 9.4 and 6.6 ps (the first
three attempts of the retry schedule) at tt, and runs at 5 ps (the fourth), as
the core decks do (`core-time-step.md`); the three failed attempts doubled the
run's CPU. **Fix:** the runs ask for 5 ps, as the converter bench's lock deck.
Cost at tt: 2 + 1.5 reference cycles, 3693 time points, about 30 CPU s a run.
