# Outer peaking over the limit: the charge slope's unstable pole

**Symptom.** The sign-off run of commit 5533d00 gave an outer peaking of 3.50 / 2.68 /
4.58 dB at tt / ss / ff against the 1.5 dB limit, with outer bandwidths of 0.88 / 0.86 /
0.90 MHz (model, by injection on the edge model fitted to that run's block figures). The
filter was R 7 kOhm, C1 300 pF and C2 5 pF on a 5 uA pump. Its damping,
zeta = R C1 omega_n / 2, was 1.38 / 1.61 / 1.11, which alone peaks about 1 dB, and the
s-domain phase margin was 63 / 65 / 59 degrees.

**Cause.** The converter's net charge per cycle falls as the divider lags (k < 0). That is
a phase path with positive feedback beside the inner loop's frequency path, so with V_T held
the inner loop has a slow real pole in the right half-plane at a = |k| / K', where
K' = C_D V_X. The shift bench's cubic gives a local slope at lock of 3.51 / 2.85 /
3.84 fC/ns (least squares over +-1 ns: 2.61 / 2.09 / 2.94), so a is 154 / 116 / 193 kHz. The
outer loop must hold this pole. Within its band the inner loop passes V_T as s / (s - a), and
with Z = R + 1 / (s C1) the outer transfer is

    H(s) = (omega_c s + omega_n^2) / (s^2 + (omega_c - a) s + omega_n^2)
    omega_c = I_cp R K_oeq / N,   omega_n^2 = I_cp K_oeq / (N C1)

The pole takes a from the damping term of the denominator but not from the numerator. Between
the zero and the crossover, |H| therefore stays near omega_c / (omega_c - a) however large C1
is. Because the -3 dB bandwidth follows omega_c, a bandwidth under 1.0 MHz leaves a floor of
1.5 to 2.5 dB. The phase margin does not show this because it counts no unstable open-loop
pole. C_T samples V_T half a reference period before its packet, which costs 0.7 degrees at
1 MHz and plays no part.

The s-domain model with the local slope agrees with the injected figures to within 0.1 dB
(ff: 4.55 against 4.58 dB), so it was used to sweep R from 4 to 24 kOhm, C1 from 0.15 to
2 nF and C2 from 0.3 to 15 pF at all three corners. The pump current needs no sweep of its
own, because it enters only through I_cp R and I_cp / C1. With every outer bandwidth at or
below 1.0 MHz, the lowest worst-corner peaking is 2.57 dB, at ff (R 9.1 kOhm, C1 2 nF, C2
0.3 pF). A 1.3 MHz bandwidth would still leave 1.86 dB. No filter or pump current meets the
row with this converter.

**Fix, partial.** The filter was given more damping and a smaller C2: R 8 kOhm (two 4 kOhm
halves), C1 500 pF and C2 1 pF, with the pump unchanged at 5 uA. The zero moves from 76 to
40 kHz and C2's pole from 4.6 to 20 MHz. C1 grows by 200 pF, to about 0.05 mm2 at
10 fF/um2. The preset switches grow from 16 to 28 fins a side and keep C1's preset time
constant at 100 / 175 / 54 ns (103 / 180 / 56 ns before). The gear switch is unchanged and
the gear R is R/2 x 1.05 / 1.06 / 1.05.

The table compares the loop rows before and after at tt / ss / ff. They come from the model
(edge model by injection), fitted to the sign-off run's block figures with the lf_outer
figures of the new cell substituted.

| row (limit) | before | after |
|---|---|---|
| outer_bandwidth (0.5..1.0 MHz) | 0.881 / 0.861 / 0.905 | 0.874 / 0.828 / 0.901 |
| outer_peaking (<= 1.5 dB) | 3.50 / 2.68 / 4.58 | 2.64 / 1.95 / 3.50 |
| bandwidth_ratio (>= 15) | 26.0 / 17.7 / 26.9 | 26.2 / 18.4 / 27.0 |
| ring_noise_suppression at 1 MHz (>= 10 dB) | 29.7 / 23.3 / 34.8 | 30.9 / 24.9 / 35.8 |
| outer peaking, s-domain (dB) | 2.69 / 2.06 / 3.59 | 1.96 / 1.49 / 2.61 |

The inner loop's rows do not move. R's thermal noise rises by 14 % in power. Because the
peaking is lower, the filter's jitter share in the s-domain model stays at 1.37 / 1.81 /
1.05 ps (1.38 / 1.79 / 1.07 ps before, 10 kHz to 100 MHz), and the converter's kT/C share
falls from 3.32 / 3.91 / 3.08 to 2.89 / 3.41 / 2.70 ps. Both are estimates from device noise
and the model's transfers, and not measurements. The smaller C2 raises the V_T ripple at
250 MHz from 0.27 / 0.26 / 0.87 to 1.42 / 1.20 / 4.29 uV in the `vt_ripple` run
(-94.4 / -96.9 / -84.4 dBc through the largest band gain). On the core, the spur run gives
spur_pump -116.6 dBc at tt and -92.0 dBc at ff (-118.9 and -92.0 dBc before). At both
corners the pump's part of V_CTRL's ripple (0.11 and 0.64 uV) stays under twice the run's
numerical floor, so both figures are bounds set by the floor, 57 dB or more under the
limit.

The lower zero slows the tail of a V_T error, which the pump must move C1 to remove. In the
edge model, a 1 mV error now settles to 5 ps in 8.8 / 14.0 / 5.1 us (4.3 / 7.2 / 2.5 us
before), and in the acquisition gear a 3.5 mV error settles to 50 ps in 2.4 / 3.7 / 1.5 us
(1.5 / 2.1 / 1.0 us). The peak error is lower than before, and a 0.6 ns phase step settles
to 5 ps sooner (0.16 / 0.21 / 0.11 us against 0.18 / 0.50 / 0.12 us). LOCK is a count that
1 mV of V_T (0.4 ns a microsecond) does not move, so the tail does not delay it. Smaller
changes trade less peaking for less of this cost. R 8 kOhm with C1 300 pF and C2 1 pF gives
2.86 / 2.16 / 3.80 dB, but a ratio of 17.8 at ss and an outer bandwidth of 0.94 MHz at ff.
With C1 400 pF it gives 2.73 / 2.05 / 3.61 dB (edge model, same figures).

**What the row needs.** The converter's slope must come down as well. With the new filter,
the edge model at ff, which is the worst corner at every slope, meets 1.5 dB with the
charge table scaled to 0.36 of today's (a local slope of 1.4 fC/ns) and 1.2 dB at 0.25 of
it (1.0 fC/ns). The old filter needed 0.13 (0.5 fC/ns) for 1.5 dB, and at k = 0 it gave
1.14 dB at ff against 0.59 dB for the new one. The two smaller changes above need 0.25
(C1 300 pF) and 0.31 (C1 400 pF) for 1.5 dB. A slope of the other sign damps the loop
instead.

**Runs.** Schematic (transistors) on this cell, outside sign-off:
`outer.measure_lf_outer` at each corner (lf_r_kohm 8.000 / 9.600 / 6.400, lf_c1_pf
500.0 / 600.0 / 400.0, lf_c2_pf 1.000 / 1.200 / 0.800), `outer.measure_vt_ripple` at
each corner, and `spur.measure_pump_spur` (clvf_core, pump on and off) at tt and ff, its three
runs one after another. The preset's time constant and the gear R come from a transient of
lf_outer alone with PRE high and from the ac fit with GEAR high. Model: the edge model's
rows (`report.rows`) with the sign-off run's other block figures and the shift bench's
charge table read back from its staircase run. The model does not yet agree with the
transistor settling run (`model_agreement`), so these rows are not yet evidence of the
loop's dynamics.

**The loop on the new filter.** The loop bench at tt and ss (`signoff sim signoff/clvf.toml
loop`, schematic, on this filter with every other cell as in the sign-off run of commit
5533d00): the settling run's last 20 of 90 cycles 18.5 ps at tt and 40.0 ps at ss (19.1 and
69.2 ps on the old filter), model_agreement 24.2 % and 82.0 % (44.6 and 86.6 %), ten
transistor cycles without a fault at both. The filter stays; the peaking row stays pending
(second attempt) until the converter's slope comes down.

**Sign-off run of commit e48277c** (this filter and the converter's delayed DIV input; model by
injection): outer peaking 2.68 / 2.05 / 3.78 dB at tt / ss / ff, outer bandwidth 0.88 / 0.83 /
0.92 MHz, ratio 26.2 / 18.4 / 26.4. The peaking at ff is 0.28 dB above the estimate from the
old run's figures: the DIV delay steepened the converter's local charge slope at lock.

**Fix: the damping pump.** A second pump (a cpump instance, `Xdp` in clvf_core) puts a current
I_d into SUM while REF and DIV differ, from a detector of its own on REF and DIV (`Xdpfd`), in
the normal gear with the outer loop closed only. Its charge per cycle, I_d times the divider's
offset, is a charge slope like the converter's, so it adds to k inside the inner loop: the slow
pole moves from |k| / Q_D to (|k| - I_d) / Q_D and past zero. (Raising the filter's R instead
moves only the outer loop's proportional path, which is the sweep above.) Each 1 % of
f_ref Q_D adds +2.5 per us to the net slope, which the net signed-slope row holds between -0.40
and +0.86 per us, so I_d is a switched-capacitor copy of the packet (`spice/dpbias.sp`,
I_d = 1/2 f_ref C_rep V_X, 0.6 % of f_ref Q_D at 3.9 pC) and follows the converter's
capacitors and supply over corners, where a copy of the V/R bias sized for ss would carry
9.9 uA at ff, past the window. A detector of its own keeps the main PFD's load, and with it
the reset pulse and pump matching its bench measured, as they are.

The model at ff, fitted to the block runs of `make model CORNER=ff_0p735v_m40c` on this
version (schematic block runs; the share set in the model, everything else as fitted; edge
model by injection beside the s-domain):

| damping share of f_ref Q_D | net slope (per us) | outer peaking, edge / s-domain (dB) | outer bandwidth, edge (MHz) |
|---|---|---|---|
| 0 | -1.19 | 3.43 / 2.98 | 0.896 |
| 0.30 % | -0.44 | 1.50 / 1.19 | 0.814 |
| 0.45 % | -0.06 | 0.71 / 0.45 | 0.763 |
| 0.60 % | +0.31 | 0.06 / 0.00 | 0.702 |
| 0.75 % | +0.69 | 0.00 / 0.00 | 0.631 |
| 0.90 % | +1.06 | 0.00 / 0.00 | 0.545 |

As built, the dpump block run at ff gives 5.00 uA, 0.64 % of the converter run's
f_ref Q_D (3.14 pC): net slope +0.41 per us, outer peaking 0 dB, outer bandwidth 0.686 MHz,
ratio 33.3, ring suppression at 1 MHz 36.3 dB (model by injection).

**The loop with the damping pump** (`make loop` and `make model` at each corner on commit
3c347c2, schematic; model rows by injection; the sign-off run of commit 78eabbf, on the same
circuits, printed the same figures): outer peaking 0.00 / 0.01 / 0.00 dB at tt / ss / ff,
outer bandwidth 0.630 / 0.583 / 0.686 MHz, net signed slope +0.65 / +0.78 / +0.41 per us
(damping share 0.65 / 0.66 / 0.64 % of f_ref Q_D); the settling run's lock error 5.0 / 13.3 /
1.0 ps over its last 20 cycles (64.2 ps at ss before), the model's agreement 9.3 / 73.7 / 2.4 %.
The net slope at ss stands 0.08 per us under the window's top: a share 8 % lower would widen
that to about 0.2 per us at the cost of the ss settling the pump buys (the review's runs:
18.6 ps at 0.6 % against 12.8 ps at 0.7 %), so the share stays as built.
