# Converter spur at ff, second attempt: the REF packet lags the DIV one

**Symptom.** As in `spur-converter-ff.md`: V_CTRL's 250 MHz ripple on the
core with REF_IN and DIV aligned, V_T at the balance and the pump off was
1.81 mV at ff, -31.9 dBc with the largest band gain (7.03 GHz/V), against
-35 dBc. The converter bench's own wiring (`measure_converter`, fv_conv,
vref and loop_int in lock) gave -33.4 dBc at ff, -38.8 at tt and -56.6 at ss.

**Cause.** Found on the converter bench's wiring with each side's current
into SUM read apart (a zero-volt source between each side's SUM switches and
SUM in a scratch copy of the deck, the lock V_T of the sign-off build's
converter run; schematic). Over the last five cycles, with the charge
centroid of each packet after the REF edge:

| corner | DIV centroid | REF centroid | REF lag | peak DIV / REF | net current at 250 MHz |
|---|---|---|---|---|---|
| ff | 374 ps | 416 ps | 42 ps | 12.6 / 9.4 mA | 103 uA |
| tt | 596 ps | 669 ps | 72 ps | 8.0 / 5.9 mA | 176 uA |
| ss | 936 ps | 1044 ps | 108 ps | 4.6 / 3.4 mA | 227 uA |

The two packets carry the same charge (3.17 pC at ff) but the REF one is a
slower copy of the DIV one: its current peaks at 0.74 of the DIV one at every
corner and its centroid comes about 11 % of the packet's own time later.
The REF b-plate empties through a PMOS common gate and its a-plate rises
through a PMOS switch whose gate line (2035 fins) switches 9 to 15 ps (ff to
ss) after the DIV side's; the DIV side is all NMOS. For the first 250 ps after each
edge the DIV packet runs ahead: up to 250 fC leaves SUM before the REF packet
puts it back, and this dipole is where the 250 MHz content comes from
(3.9 degrees of phase between the two sides' 250 MHz currents of 1.44 and
1.47 mA at ff; the 2 % difference in their amplitudes gives only a third
as much). The integrators then decide how much reaches V_CTRL: at 250 MHz
V_1 carries 860 / 759 / 599 uV (ff / tt / ss) and V_CTRL 1522 / 855 / 122 uV,
so OTA2's stage passes 1.77 of V_1 at ff, 1.13 at tt and 0.20 at ss. The
dipole is largest at ss, but the ripple pole (112 MHz against 64 MHz at tt
and 32 MHz at ss) filters it least at ff.

Shifting the REF current earlier in the post-processing of the same runs,
by a pure delay (and scaling it to the DIV packet's charge), leaves 9 uA of
net 250 MHz current at ff for 40 ps (105 uA unshifted), 32 uA at tt for
70 ps, and falls steadily at ss up to 100 ps: the timing, not the packets'
charge, is the fault.

**Tried first: a stronger REF common gate.** Ncgr 1800 and 2000 fins with the
replica Nrp at 9 and 10 fins (ratio 200 kept): REF lag at ff 29 and 24 ps,
-35.5 and -35.9 dBc on the same deck (V_T not rebalanced), but Q_R rose by 68
and 93 fC (2.1 and 2.9 %); why it rose was not separated. By C_T's slope
(1.28 fC/mV) that moves the balance V_T at ff down by 50 to 70 mV, toward the
pump window's floor. Not kept.

**Fix.** DIV's packets are delayed as a whole: DIV's input pair (Nd1n and
Nd2p: 1 fin, 80 nm, where they were 2 and 4 fins of 20 nm; Nd2n 16 fins as
their load) is slow, so dk1 rises later and the latch, the transfer and the
transfer's end all move with it. The DIV packet keeps its length and its
charge; it now sits on the REF one, as DR-18 asks (packets coincident in
lock). A gate delay grows from ff to ss, though less than the packets' own
time: it is 38 / 51 / 71 ps (ff / tt / ss), from the DIV centroid of the same
probed runs, against lags of 42 / 72 / 108 ps. Screening at ff on the same
deck: Nd1n and Nd2p at 1 fin, 20 nm, gave 7.5 ps and -34.9 dBc; Nd2p at
60 nm, 12 ps and -36.0 dBc; both at 80 nm, 20 ps and -38.0 dBc; with Nd2n's 16
fins, 38 ps and -46.0 dBc. DIV's pin load stays under 0.35 fF (ac at 1 GHz,
ff and ss, DIV at either rail; 5 fF allowed).

With the fix, the probed runs give a REF lag of 4 / 21 / 37 ps (ff / tt / ss)
and a net 250 MHz current of 7 / 63 / 105 uA (from 103 / 176 / 227 uA).

**New figures** (schematic; the ring's band gain and V_CTRL preset from the
sign-off build's ring run, the ring being unchanged):

| figure | run | tt | ss | ff |
|---|---|---|---|---|
| converter spur, old (dBc) | sign-off build, `measure_converter` | -38.8 | -56.6 | -33.4 |
| converter spur, new (dBc) | `measure_converter` | -45.2 | -55.7 | -46.0 |
| core spur, old (dBc) | sign-off build, `measure_pump_spur` | -40.4 | -45.8 | -31.9 |
| core spur, new (dBc) | `measure_pump_spur` at the new balance (ss: its pump-off run alone, at the old balance) | -47.9 | -47.0 | -43.4 |
| core ripple at 250 MHz, old / new (uV) | `measure_pump_spur`, pump off | 710 / 299 | 431 / 376 | 1813 / 483 |
| pump spur, old / new (dBc) | `measure_pump_spur`, from the numerical floor (pump not resolved) | -118.9 / -111.7 | | -92.0 / -83.9 |
| numerical floor, old / new (uV) | `measure_pump_spur`, pump off at 2 and 1.9 ps | 0.08 / 0.19 | | 1.79 / 4.55 |
| balance V_T, old / new (mV) | `measure_balance`, nominal codes | 354.26 / 354.40 | | 335.80 / 336.51 |
| charge of the balance pair, old / new (fC) | `measure_balance`, V_T 344.75 and 348.75 mV (tt), 361.99 and 365.99 mV (ff) | -14.53, -8.41 / -14.75, -8.63 | | 33.54, 38.66 / 33.27, 38.49 |
| Q_D, Q_F, Q_T, old / new (pC) | `measure_converter` packet run | 3.636, 3.295, 0.343 / 3.635, 3.295, 0.343 | 3.912, 3.476, 0.411 / 3.912, 3.476, 0.411 | 3.166, 2.915, 0.295 / 3.166, 2.915, 0.295 |
| untrimmed ratio error, old / new (%) | `measure_converter` | -0.14 / -0.15 | -0.87 / -0.87 | 1.23 / 1.22 |
| charge slope k, old / new (fC/ns) | `measure_shift` staircase at the balance | 2.61 / 2.61 | | 2.94 / 3.00 |
| largest slope between neighbours, old / new (fC/ns) | `measure_shift` | 4.03 / 4.35 | | 4.69 / 5.44 |
| charge at zero shift, old / new (fC) | `measure_shift` | 0.20 / 0.36 | | 0.43 / 0.91 |

With the wire loads doubled (0.3 fF a net) at ff: the converter bench gives
-48.4 dBc, and the core spur run's pump-off half, V_T at the balance found
with nominal wiring, -45.0 dBc (398 uV). Neither was run before the change.

At ss the converter spur moves from -56.6 to -55.7 dBc: the probed runs'
net 250 MHz current halves (227 to 105 uA) and V_1's ripple with it (599 to
305 uV), but V_CTRL's does not follow (122 to 138 uV). What else reaches
V_CTRL at 250 MHz there was not separated; it stays 20 dB inside the limit.

The delay moves the DIV packets 38 to 71 ps later in lock, as a divider
shift of that size would: the sign-off build's shift run has at most
4.7 fC/ns between neighbouring shifts at ff, so the charge at the lock point
should move by about 0.3 fC or less. The balance pairs moved by -0.22 fC at
tt and by -0.17 and -0.27 fC at ff. At ff the balance itself moved by
0.7 mV because C_T's slope read 2 % higher (1.281 to 1.306 fC/mV) over the
26 mV from the pair to the balance; the two runs of each ff pair ended on
different retries (step and shunt), old and new alike.

The shift staircase keeps k: 2.61 fC/ns at tt before and after (both runs on
their first attempt; the nine charges 0.08 to 0.26 fC above the old ones),
2.94 and 3.00 fC/ns at ff, where the old run ended on its second retry
(shunt 300 GOhm, trtol 30) and the new one on its first (shunt 1 TOhm), both
at 2.45 ps. At ff the new charges sit 0.5 to 1.0 fC above the old ones at
every shift (the 0.7 mV between the balance and the lock point is 0.9 fC),
and the slope between neighbours peaks at 5.4 against 4.7 fC/ns. The
converter_slope row was over its 2.5 fC/ns limit at tt and ff before this
change and still is.

**Not simulated.** The slower DIV input adds timing noise to the DIV
packets; by hand (kT/C of a femtofarad node over an edge of a few V/ns) it
is a fraction of a picosecond, far below the converter's share of the jitter
budget.

**Sign-off run of commit e48277c** (schematic, spur run on the core): spur_converter -47.9 /
-47.0 / -43.4 dBc at tt / ss / ff, met at every corner. The same run's settling run at tt rose
from 18.5 to 35.3 ps over its last 20 cycles (`loop-tt-drift-div-delay.md`).
