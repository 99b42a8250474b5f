# The faster V_X buffer: no operating point for a lock-range seed at ff

**Symptom.** With vref's V_X buffer at 1.1 mA standing (commit e89aa7c: output 1800 fins on
a 450-fin sink, zero resistor 1.5 Ohm; `vx-buffer-memory.md`), the sign-off run of commit
6ec5612 (`.ci/run` on a clean clone, schematic) stopped the model bench at ff_0p735v_m40c:
the lock range's OTA1 offset-trim deck of mismatch seed 8 (`trim_offset`, OTA1 with its
SUM tied to V_X from the seed's own vref copy) found no operating point in any of its four
attempts (gmin stepping, source stepping and the transient operating point all failed,
"trouble with node ib1", vref's bias input, and a singular matrix at OTA1's offset DAC on
the last). Every row of the model bench at ff then had no value, and the sign-off failed.
At tt and ss the same bench ran (the ss model bench alone at commit 0e2a4db: lock range
23.2 mV, every met row met), and the loop bench at tt met lock_typical at 4.9 ps with
7.12 mW.

**Cause.** Not separated by a run. The seed's mismatched copy of the buffer carries the new
sizes (the lock-range bench passes the instance's `nout` and `nsink` to it); at ff with
that seed's offsets the 450-fin sink mirrored from vref's 4-fin bias diode leaves the
operating point on ib1 without a solution the ladder finds. The block runs of the fix
(vbuf and the converter at three corners, the probes) never ran the lock range's decks.

**Fix.** Held back: spice/vbuf.sp, spice/vref.sp, the vbuf bench deck and the lock-range
bench's rewrite of the buffer line are back as they were before commit e89aa7c; the probe
(`make probe`) stays. A next attempt runs the lock range at ff over all sixteen seeds before
it lands, and brings the sink's bias from a diode of its own size rather than the 4-fin one.
