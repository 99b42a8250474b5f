# CLVF clock synthesiser

An integer-N clock synthesiser for a DRAM interface: 3.25 to 4.75 GHz in 250 MHz steps
(N = 13 to 19) from a 250 MHz reference, on the ASAP7 predictive FinFET kit at 0.7 V +-5 %,
-40 to 125 C, pre-layout. A three-stage current-starved ring with switched-capacitor bands sits
inside a wide frequency-locked loop, the closed-loop voltage-to-frequency converter (CLVF) of
*Low-Noise Monolithic Frequency Synthesizers for Wireless Transceivers* (Hafez, 2000), chapter 5.
A charge-pump PLL closes around it and trims the converter. Every analog block is a hand-written
transistor netlist in `spice/`; the loop model is in `model/`.

Sign-off needs the machine's `signoff` command (installed with the machine image, not part of
this project). Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`.

```
 REF_IN 250 MHz -> refbuf --+-----------------------------------+
                            |                                   |
                            v                                   v
                      +-----------+  UP/DN  +-------+  V_T  +----------+   +------+
           DIV -----> |    pfd    |-------->| cpump |------>| lf_outer |-->| vbuf |-- V_TB --+
            ^         +-----------+         +-------+       +----------+   +------+          |
            |                                                                                 v
            |   +-----------+        +-----------+  V_CTRL  +----------+   SUM   +-----------+
            +---|  divider  |<-------| ring_vco  |<---------| loop_int |<--------|  fv_conv  |<-- REF, DIV
                | TSPC 2/3, |  RING  | 3 stages, |          | 2 x ota, |         | C_D by DIV|
                | N = 8..31 |        | 32 bands  |--+       | zero     |         | C_F, C_T  |<-- V_X (vref)
                +-----------+        +-----------+  |       +----------+         | by REF    |
                                                    +--> outbuf --> CLK_OUT      +-----------+
 bias (V/R reference) feeds cpump, the OTAs and the buffers; ctrl_mon flags V_CTRL near its ends.
```

## 1. Results

The figures below come from the sign-off run of this version: `.ci/run` on a clean clone of
commit e48277c on this machine (8 cores, 110 minutes), which ran `signoff run
signoff/clvf.toml` whole. The later commits change documents, `signoff/pending` and
the way the ring noise run writes its decks (their text is unchanged; that run at tt, run again,
gave the same figures). That
run's verdict was SIGNOFF FAIL because lock_typical, which had been met, failed and was not in
the pending list; the list now holds exactly the rows that failed in it.
"Schematic" is transistors with estimated wire loads; "model" is the loop model fitted to the
block runs of the same bench at the same corner, its rows measured by phase injection. Rows not
met are in `signoff/pending`.

| row (limit) | tt 0.70 V 25 C | ss 0.665 V 125 C | ff 0.735 V -40 C | source |
|---|---|---|---|---|
| ring_range_low, lowest reachable (<= 3.25 GHz) | 1.58 | 0.91 | 2.83 | schematic, `model` ring run |
| ring_range_high, highest reachable (>= 4.75 GHz) | 10.09 | 6.54 | 15.10 | schematic, `model` ring run |
| ring_band_overlap (>= 3 %) | 23.6 | 19.1 | 26.2 | schematic, `model` ring run |
| converter_slope, own row (<= 2.5 fC/ns) | 2.61 | 2.19 | 3.00 | schematic, `model` nine-shift staircase |
| lock_range, own row (>= 20 mV) | 76.8 | 34.2 | 92.1 | schematic, `model` lock-range run, 16 seeds |
| spur_pump (<= -35 dBc) | -111.3 | -114.0 | -83.9 | schematic, `model` spur run on the core |
| spur_converter (<= -35 dBc) | -47.9 | -47.0 | -43.4 | schematic, `model` spur run on the core |
| inner_bandwidth (15..25 MHz) | 22.9 | 15.3 | 24.3 | model, by injection |
| outer_bandwidth (0.5..1.0 MHz) | 0.88 | 0.83 | 0.92 | model, by injection |
| outer_peaking (<= 1.5 dB) | 2.68 | 2.05 | 3.78 | model, by injection |
| bandwidth_ratio (>= 15) | 26.2 | 18.4 | 26.4 | model, by injection |
| ring_noise_suppression at 1 MHz (>= 10 dB) | 30.9 | 24.8 | 35.7 | model, by injection |
| duty_low / duty_high (45..55 %, 16 seeds) | 48.4 / 52.0 | 48.0 / 52.0 | 48.1 / 51.7 | schematic, `duty` run |
| lock_typical, last 20 of 90 cycles (<= 20 ps) | 35.3 | | | schematic, `loop` settling run |
| lock_corners (<= 20 ps) | 35.3 | 73.5 | 49.6 | schematic, `loop` settling run |
| lock_cycles, faulty cycles of ten (0) | 0 | 0 | 0 | schematic, `loop` cycles run |
| model_agreement (<= 20 %) | 9.8 | 102.6 | 9.7 | model against the `loop` settling run |
| power at 4.75 GHz, output loaded (<= 20 mW) | 5.42 | | | schematic, `loop` cycles run |
| jitter (<= 4 ps) | not measured | not measured | not measured | pending: of the noise inputs only the ring's is estimated |
| cold_start (<= 20 us) | not built | not built | not built | pending: needs the logic |

The ring's phase noise at 1 MHz, an estimate from its simulated impulse sensitivity and device
noise (schematic, `model` ring noise run of the same sign-off run): -87.7 / -84.9 / -90.8
dBc/Hz at tt / ss / ff, 1/f^3 corner 0.36 / 0.23 / 0.53 MHz.

Since that run the shift staircase goes up and back down (section 5). Run alone at tt at the
sign-off run's balance V_T of 354.4 mV (schematic), it gives `conv_k_fc_per_ns` 2.99 fC/ns with
the two readings of a shift at most 0.93 fC apart, where the one-direction staircase of the
sign-off run's code gives 2.61 fC/ns at the same V_T. At ss, at 364.8 mV, it gives 2.16 fC/ns
(readings at most 0.69 fC apart) against 2.19 fC/ns in the sign-off run. The row stays pending.
The run takes 69 reference cycles and 2151 CPU seconds at tt, where the one-direction run took
51 cycles and 1569 seconds. The three rows of the project's own added since (section 5) read 0
at tt, ss and ff (`div_count_faults` with the divider clocked at 11.2, 7.2 and 16.7 GHz,
`pfd_gain_faults`, `bias_start_faults`; schematic, each block run alone). Over the V_CTRL range
that OTA2 reaches, 0.15 to 0.515 V at ss, the ring's range rows read 0.91 GHz, 6.48 GHz and
18.7 % there (schematic, the ring and ota2 block runs alone); at tt that range is 0.15 to 0.55 V
and the rows are unchanged.

The model's bandwidth, peaking, ratio and suppression rows are measured on the edge model by
phase injection; the model now follows the transistor settling run within 10 % at tt and ff,
but not at ss (`model_agreement`), so they are not yet evidence of the loop's dynamics there.
At tt the settling run's error is down to -2 ps at cycle 48 and then walks away at about 1 ps
a cycle, which the model does not do (`doc/failures/loop-tt-drift-div-delay.md`); at ss the
error swings to -792 ps, where the model swings to -251 ps (`doc/failures/loop-settle-start-state.md`).

Other figures of the same run, at tt / ss / ff (schematic): the calibration's codes in the loop
bench at tt band 8, igain 2, level 8, C_F 17, ostrim 32 and tap 7 (the `cal_` lines of the
loop bench's log); balance V_T at those codes 345.6 / 359.2 / 364.3 mV, V_T's drift over the
settling run -0.23 / -0.70 / -0.43 mV; the shift staircase's balance at nominal codes 354.4 /
364.8 / 336.3 mV.

The spur rows from the model bench's spur run, its two benches (commit 3649873, schematic;
`spur.measure_spur` called alone with the same commit's ring run for the largest band gain,
6.75 / 7.03 GHz/V, and V_CTRL at 4.75 GHz; V_T at the core's balance at nominal codes, at ff
336.28 mV from the balance run of `make spur-core`, at tt 354.40 mV from the sign-off run of
e48277c, whose circuits this commit keeps), at tt / ff: spur_converter -47.7 / -45.1 dBc
(V_CTRL's 250 MHz ripple 304 / 397 uV) and spur_pump -106.8 / -83.3 dBc. The pump's figure is
the numerical floor at both corners (0.34 / 4.89 uV), since V_T's ripple (13.2 / 4.8 uV at
250 MHz in the pump bench) moved V_CTRL's phasor by only 0.27 / 0.08 uV. V_T's ripple above
its 32nd harmonic (8 GHz), 1.5 / 5.0 uV rms, is not replayed; the 12 uV rms replayed at ff,
the lower harmonics among them, moved V_CTRL by that 0.08 uV. The core's three runs
at the same inputs (`spur.measure_pump_spur` at tt, `make spur-core` at ff): spur_converter
-47.9 / -43.4 dBc (299 / 481 uV), spur_pump -111.7 / -83.9 dBc, also from the floor (0.19 /
4.55 uV); V_T's ripple in the core's pump-on run is 13.9 uV at tt. The two benches cost 937 /
909 CPU seconds (the pump bench 168 / 143) against the core runs' 1093 / 1137, all measured on
this machine under the same load. The plot shows the ff run's pump bench and converter bench
(`tools/plot_spur.py`).

![Spur run at ff](doc/plots/spur_ff.png)

Since that run the settling run starts at the integrators' release with a zero-error warm-up
before its phase step, and the model runs from the same release. Its first run at tt
(schematic, the loop bench's settling run alone on this machine at commit 871d4e3 with 80
cycles): `lock_error_ps` 26.4, `model_error_pct` 7.1 % (edge 5.5 %, V_T 7.1 %), V_T's drift
-0.15 mV, the warm-up's mean V_T 0.16 mV above the balance (15.6 ps through the pump's
proportional path). The error follows the model to -15 ps at cycle 63 and then walks with SUM,
which follows OTA1's 200 ns class-AB bias, while the common gates' biases drift over the whole
run (`doc/failures/loop-warmup-memories.md`). The same run on the circuits without slow
memory (the other branch's OTA and common-gate biases, merged; the earlier codes, the balance
run again: 348.1 mV) gives 13.2 ps with no walk, the warm-up still 0.16 mV over the balance.

The settling run closes `clvf_core` on transistors around a behavioural oscillator and divider
fitted to the ring bench at the same corner; the cycles run is `clvf_top` wholly on transistors.
The plot shows that run at tt against the model (`doc/plots/lock_transient_tt.png`,
written by `tools/plot_lock.py` from the loop bench's folder); the ring's bands at tt are in
`doc/plots/ring_tuning_tt.png` (written by `plot_tuning` in `bench/ring_div.py`).

![Settling run at tt](doc/plots/lock_transient_tt.png)

### 1.1 No slow memory in the charge path (after the sign-off run)

The OTAs' class-AB bias and the converter's common-gate biases were made fast (section 2);
the sign-off figures above predate it. Block runs of the new circuits (schematic, single
block functions at each corner; "was" is the same run on the commit before):

| figure | tt | ss | ff |
|---|---|---|---|
| OTA2 GBW, MHz (>= 300) | 651 (was 692) | 327 (351) | 1209 (1278) |
| OTA2 noise max 1-25 MHz, nV/rtHz (<= 3) | 1.70 (1.87) | 2.75 (2.87) | 1.21 (1.36) |
| OTA2 gain over V_CTRL's range, min (>= 20) | 131 | 27.5 (26.4) | 450 |
| OTA1 GBW in its load, MHz | 204 (190) | 101.0 (97.3) | 363 (330) |
| OTA1 noise at 10 MHz, nV/rtHz | 6.29 (6.36) | 6.74 (6.22) | 6.55 (6.64) |
| OTA1 trim step / range, mV | 1.87 / 56.8 | 1.99 / 56.6 (same) | 1.55 / 47.6 |
| OTA1 + OTA2 power, mW | 1.39 + 1.88 (1.00 + 1.80) | 1.25 + 1.60 | 1.51 + 2.16 |

At ss (`inner.measure_converter`, `inner.measure_cf_trim`, `lockrange.measure_level_ratio`):
Q_D 3.933 pC (3.912), Q_F 3.472 (3.476), Q_T 0.411 (0.411), converter plus bias 1.28 mW
(0.77), spur on OTA1 -61.4 dBc (-59.1); C_F trim 0.3454 % a code, +-5.21 % (0.3457, +-5.21);
DIV level step -3.72 % a code (-4.52, `doc/failures/conv-level-step-gate-kick.md`). At ff the
converter's spur on OTA1 is -51.0 dBc (row -35) and at tt -50.3 dBc, Q_D 3.618 pC; at ff each of
the converter bench's decks solved its operating point only on its second retry (the core's
shift deck solves at once). Lock range at ss on seeds 8 and 11 (`lockrange.measure_lockrange`):
24.7 and 52.0 mV over the row's 20 mV (16 seeds not run); seed 8's OTA1 offset lies beyond its
trim (`doc/failures/ota1-trim-reach-class-ab-mirrors.md`).

OTA1 below its class-AB corner is weaker: at ss its SUM step bench reads a recovery of 5.51 ns
(4.75) and SUM 1.24 mV off 24 ns on (0.72 mV), and `inner.measure_loop_int` fits C_I1 at
66.4 pF (58.8) (`doc/failures/ota1-low-band-gm.md`). Power at tt: OTA1 +0.38 mW, OTA2 +0.08,
converter +0.67 (1.48 against 0.81 mW), about 6.55 mW for the IP against the 5.42 above.

`tools/settle_probe.py` runs the loop's settling deck at zero phase error with the nodes that set
a packet or SUM's level probed, and prints each one's settling time to 0.1 mV (20 uV for SUM)
of its final per-cycle mean. At ss, closed loop (25 cycles, V_T at the balance), before / after:
OTA1's gate 56 / 32 ns, OTA2's 72 / 52 ns, DIV and REF gates 0 and 4 / 8 and 8 ns (the old ones
drift under 0.1 mV in 100 ns: their 0.15-1.2 us are too slow to show), V_X 40 / 44 ns, SUM 56 /
72 ns; the divider's error still swings to +62 / +121 ps and -260 / -242 ps
(`doc/plots/settle_probe_ss.png`): the swing comes from the integrators' release and the
loop's own settling, which move SUM by 0.75 mV in both. With the inner loop open (`open`, the
shift deck at zero shift) every converter bias and level node settles in the first cycle
after the release; V_X does not (56.6 ns, `doc/failures/vx-buffer-memory.md`), and SUM and
both OTA gates follow it.

![Zero-error settling probe at ss](doc/plots/settle_probe_ss.png)

## 2. How it works

Each divider rising edge starts a packet that removes charge from the first integrator's summing
node SUM; each reference rising edge starts one that adds charge. Every packet capacitor's
b-plate resets to the buffered V_X and reaches SUM through a common-gate device of its own
(NMOS on the divider's side, PMOS on the reference's), which stops the plate at a fixed level,
V_L (about 0.3 VDD, from a 16-tap string through the level trim L3..L0) or V_H (about 0.7 VDD).
Both plates of C_D and C_F start every transfer from V_X, so V_X cancels from their packets:

    Q_D = C_D V_L          Q_R = C_F (VDD - V_H) + C_T (V_TB + V_X - V_H)

(less the b-plates' own capacitance times their swing, a few pF a volt), and the double
integrator with its zero drives the ring until, in lock,

    f_div / f_ref = Q_R / Q_D

with C_D = 20 pF, C_F plus a 5-bit trim about code 16 and C_T about 0.085 C_D, so the packets
are fractions of VDD like the V_T0 taps and the pump's window, and V_X's buffer offset reaches
the ratio only through C_T and the b-plates. Because the divider's packet is timed by its own
edge, a divider edge moved by dt leaves a charge pulse lasting dt (the inner loop's phase
detector), while the net charge per reference cycle barely moves with dt: the charge slope k
that the shift bench measures. With the first converter, whose b-plates ended on SUM itself, k
was 170 fC/ns, and the inner loop held 10 to 13 ps of static phase error per mV of V_T. The
outer loop's PFD and pump move V_T, and through it the ratio.

No node that sets a packet or SUM's level holds a slow memory (review row DR-26): SUM's level
is divider phase (0.31 ps per uV on its 240 pF), so a bias that drifts 0.1 mV over hundreds
of ns walks the loop 30 ps off. Both OTAs' class-AB gates (`g6`) sit on a diode of their own
through a few kOhm, ac-coupled to the PMOS gate by 0.5 to 1 pF (2.3 to 2.5 ns at tt, 3.3 to
3.6 ns at ss, where the old 200 kOhm and 1 pF took 200 ns), and the converter's common gates
sit on 40 uA replicas at 1/10 of their size behind stiff level dividers (1.4 kOhm strings,
1.5 pF on each gate: about 2.5 ns, where 2 uA replicas on 10 pF took 0.15 to 1.2 us).

OTA1 is its own cell (`ota1`) with its non-inverting input on the buffered V_X and a 6-bit
offset DAC. In offset-calibration mode (OSEN) SUM is tied to V_X, OTA1 runs open loop and the
clocked comparator `os_cmp` reads its output against VCM on every reference edge (OSC). OTA2
(`ota`) is sized for the 10 uA it is fed. `vref` gives V_X, VCM and sixteen V_T0 taps over
+-50 mV. The codes the start-up logic will pick, step for step, come from
`model/calibration.py`: OTA1's offset code, the band, the integrator gain, the DIV level
(from a ratio count at level 8 and C_F code 16), the C_F code (from a second count) and the
V_T0 tap.

## 3. Blocks

One block a file in `spice/`, supplies first. Leaf blocks are listed in `signoff/clvf.toml`;
`loop_int`, `vref`, `clvf_core` and `clvf_top` instantiate them. Codes are 0/VDD static levels
from the logic, bit 0 first.

| block | ports after VDD VSS | function |
|---|---|---|
| ring_vco | VCTRL B0..B4 OUT | three-stage current-starved ring, 5-bit band capacitors |
| divider | CLK N0..N4 DIV | four TSPC 2/3 cells with range extension, N = 8..31 |
| fv_conv | REF DIV VX VTB SUM CF0..CF4 L0..L3 | common-gate packets, C_D by DIV, C_F and C_T by REF, C_F trim (code 16 nominal), DIV level trim (code 8 nominal); DIV's input pair slowed so the DIV packet sits on the slower REF one |
| ota1 | INP INN OUT IB OS0..OS5 | first integrator's amplifier, offset DAC of about 1.9 mV a code (code 32 nominal) |
| ota | INP INN OUT IB | second integrator's amplifier |
| os_cmp | CLK INP INN OUT | clocked comparator, OUT = 1 after a CLK rising edge when INP > INN |
| vbuf | IN OUT IB | unity-gain buffer for V_X and V_T, needs 200 pF or more on OUT |
| loop_int | SUM VX VCM REF IG0..IG3 FLLEN F0 F1 OSEN OS0..OS5 VCTRL OSC IB | double integrator, zero, 4-bit gain trim, force levels, offset-calibration mode |
| pfd | REF DIV UP UPB DN DNB | three-state PFD with a delayed reset |
| cpump | UP UPB DN DNB IB PLLEN GEAR OUT | cascoded current-steering pump, 5 uA, x4 in the gear |
| lf_outer | IN PRE GEAR VT0 | R 8 kOhm (R/2 in the gear), C1 500 pF, C2 1 pF, preset to V_T0 |
| ctrl_mon | CLK VCTRL LO HI | clocked comparators at 10 % of either end of V_CTRL's range |
| bias | EN IBCP IBOTA IBBUF IBREF IBMON | V/R current reference with start-up |
| vref | VX VCM VT0 T0..T3 IB | buffered V_X, VCM and sixteen V_T0 taps, V_X + (k - 7.5) VDD / 105 |
| refbuf | IN OUT | reference pin buffer |
| outbuf | IN OUT | AC-coupled self-biased inverter chain into 30 fF |
| clvf_core | see file | every block but ring, divider and output buffer, wired; V_T on pin VT, V_TB with 200 pF and a series zero |
| clvf_inner | see file | clvf_core less the PFD, pump, outer filter and control monitor, generated from it by `tools/gen_core_inner.py` for the shift staircase |
| clvf_top | see file | the analog top |

## 4. Running it

On a fresh machine with the image's tools (ngspice, the ASAP7 kit under `PDK_ROOT`, `signoff`),
the first command runs the unit tests and the second the typical-corner loop bench (preset runs,
settling run, transistor cycles and the model's block runs):

    make setup test
    make setup loop

`make model`, `make duty` and `make loop` run one command bench at `CORNER` (default
`tt_0p70v_25c`) outside sign-off, leaving their decks and logs in `build/bench/`.
`make loop-full` is the whole transistor loop from a phase step, which takes far longer than CI
allows. `make spur-core` makes both spur rows on the whole core (the ring run, the core's balance
and three core runs), outside CI. `make signoff` runs the whole sign-off, as `.ci/run` does after the unit tests; it runs
the three corners' benches side by side. It does not come under the 30 minutes CI aims at:
the sign-off run of this version took 110 minutes on 8 cores (768 CPU minutes). Profiled at tt,
the three benches take 222 CPU minutes; the loop bench's settling run alone is one serial
ngspice process of 31 CPU minutes, since no deck that holds the core runs with a step above
3.5 ps (`doc/failures/core-time-step.md`) and the core costs some 18 ms a step, so no number of
cores brings the sign-off under 30 minutes (`doc/failures/ci-time.md`, `ci_time` in
`signoff/pending`). On a machine of 2 cores the same run would take several hours.

`make loop-full` was run once at tt, on the common-gate converter before C_T was reduced
(commit d36b558): after 123 minutes of ngspice it failed, because reference interval 2 held no
divider edge: the whole transistor loop slipped a cycle while pulling in the 0.6 ns step. The
lock check now refuses such a run rather than pairing the nearest edges.

## 5. Benches

`bench/clvf_bench.py` is every analog command bench. `model` measures each block at the corner
through signoff's header and netlist, side by side as far as one run's options need another's
figures (`bench/blocks.py`, `schedule`), runs the calibration from them (OTA1's offset at every
code among them) and prints its codes, then runs the core's balance, nine-shift staircase and
spur runs at those codes and fits the loop model at them: tau_2 at the picked integrator gain,
the ring's gain at the picked band. A calibration that cannot run fails the bench. Its longest
chain (ring, converter, calibration, balance, then the staircase beside the spur runs) starts
each run as soon as its inputs exist; the other runs share four workers, the calibration's
inputs and the lock range first. `loop` makes
its own preset runs: the calibration's block runs in two chains side by side (ring, loop_int,
OTA1's offset at every code and the V_T0 taps; the converter, the C_F trim's ratios and the
level trim's ratios), the codes `model/calibration.py` picks from them, and the converter's
balance V_T on the core at those codes. It then runs the loop: a settling run of `clvf_core`
on transistors around a behavioural oscillator and divider fitted to the ring bench at that
corner (N = 19, the band and codes the calibration picked, V_CTRL preset from the ring's
tuning and loaded with the ring's own input capacitance from a ring run at that band and
V_CTRL, V_T preset at the balance), and ten
reference cycles of `clvf_top` wholly on transistors, with DIV held until the divider's first
real edge. Beside them it makes the block runs the model needs. `duty` runs the ring into the
output buffer over sixteen fixed-seed threshold-mismatch samples. `model` and `duty` run at a
lower scheduling priority (niceness 10) than the loop bench, whose settling run is the longest
single chain of runs.

The shift run drives the core itself (its own converter, integrators, V_T buffer and wiring)
with the inner loop open and V_T forced on the VT pin: the balance runs `clvf_core` whole, the
staircase `clvf_inner`, the same netlist less the outer loop's blocks, which take no part with
the pump off and V_T forced. At tt the loop bench's five-shift staircase gave 2.921 fC/ns on
`clvf_core` and 2.919 fC/ns on `clvf_inner`, every shift's charge within 0.03 fC, for 1077 and
850 CPU seconds (schematic, V_T 354.4 mV, the benches of commit 342dcf2 and the circuits before the fast biases). Two runs at zero shift, 4 mV of V_T apart,
give the balance V_T, which presets the settling run: nothing in the loop's presets comes from a
run of the loop itself. At that V_T one staircase run then steps the divider's delay from -1 to
+1 ns and back down (nine shifts in the model bench, five in the loop bench), in the middle of the
divider's low phase, between guard shifts one step beyond either end. After each step it drops
two cycles and reads the net charge into SUM over the third, in the quiet part of the cycle so
that no packet is split between two cycles. Every shift is thus entered once by a step up and
once by a step down of the same size, at times symmetric about the turn, and its charge is the
mean of its two readings, which cancels a drift linear in time and the step's residue; the
largest difference of the two is printed as `conv_stair_updown_max_fc`. The first shift is read
11 cycles after the integrators' release. The least-squares slope of the means is
`conv_k_fc_per_ns` (own row, at most 2.5 fC/ns). Read in one direction, a drift of 0.014 fC a
cycle at tt had taken 0.2 to 0.4 fC/ns off the slope (`doc/failures/shift-staircase-drift.md`).

The lock-range run puts fixed-seed threshold mismatch on the converter, OTA1, vref and both
buffers, runs each seed's calibration as the logic will (OTA1's offset SAR, a ratio count at
level 8 and C_F 16, the level step, a second count, the C_F code), and prints the worst margin
of lock V_T inside the pump's window (own row, at least 20 mV). A seed's lock V_T is first
predicted from its second count's net charge moved by the C_F table's ratio change at the
picked code (the calibration's own assumption), through C_T; the seeds whose predicted margin
lies within 6 mV of the worst are then run at their picked codes until the worst margin is a
run's, and every seed once a run misses its prediction by more
(`doc/failures/lockrange-predicted-lock-vt.md`: at ss that is every seed). The packet scale that turns
net charge into ratio and V_T is made once a bench and shared by the level trim and the lock
range; its run at level 8 and C_F 16 is the level table's point at code 8.

The spur rows come from two smaller benches, as the specification defines them (`bench/spur.py`).
The detector-and-pump bench (`outer.measure_vt_ripple`) runs refbuf, the PFD, the pump, the outer
filter and the V_T buffer, V_TB carrying the core's 200 pF and the converter's own sampling
(fv_conv with V_X and SUM held), in lock at the converter's balance V_T. V_T does not reach the
ring directly: its ripple reaches V_CTRL only through the buffer, C_T and both integrators. So the
converter bench (`bench/decks/spur_conv.cir`: refbuf, vref, fv_conv, loop_int and the V_T buffer
on the core's wiring, REF and DIV aligned at 250 MHz) runs three times with V_T forced: constant
(V_CTRL's 250 MHz ripple there is `spur_fv_dbc`), carrying the pump bench's periodic V_T ripple
(32 harmonics, timed from the same reference edges; the run fails unless its V_T ripple is the
pump bench's within 2 %), and constant at a 5 % shorter step. The difference of V_CTRL's phasors
between the first two is the pump's path, printed as `spur_pfdcp_dbc` from the larger of it and
the third run's difference from the first (the numerical floor; `spur_pump_resolved` says which).
Each is multiplied by the ring's largest band gain. V_T's ripple in the pump bench holds the
sampling's kick back through the buffer as well as the pump's pulses, so that share is counted
with the pump. `make spur-core CORNER=...` makes the same two rows on the whole `clvf_core`
(pump on, off, and off at the shorter step), outside CI.

Three rows of the project's own check that the blocks work at all, at every corner: the
divider's count at every N from 13 to 19 when clocked at 1.1 times the ring's top band
(`div_count_faults`, the ratios it miscounts), the PFD and pump's gain (`pfd_gain_faults`, the
phase errors of +-5, +-20 and +-100 ps whose net charge has the wrong sign, and neighbouring
errors whose charge does not rise), and the bias's start (`bias_start_faults`, the outputs under
half their nominal current or not settled within 2 % 1 us after the enable); each must be 0.
The ring's range and overlap rows are read at the ends of the part of V_CTRL's range (0.15 V to
VDD - 0.15 V) where OTA2 keeps a gain of 20 (`ota2_vctrl_low_v`, `ota2_vctrl_high_v`), so the
model bench runs OTA2's bench before the ring's, which measures every band again at an end its
0.15 V and 0.55 V table does not hold. An ngspice error other than a stalled step fails a ring
or divider run at once rather than being retried. The loop bench's power is the time integral
of the supply current over whole reference periods.

The ring noise run (`bench/ring_noise.py`) estimates the ring's phase noise on its 4.75 GHz band
from its simulated impulse sensitivity (32 charge kicks in one transient, beside the same run
unkicked) and its devices' simulated noise (`.noise` of the ring opened at stage 1 and held at
ten instants of one period), in the form of Hajimiri and Lee, "A general theory of phase noise
in electrical oscillators" (IEEE JSSC, 1998); Gamma's mean is checked against the frequency
shift a dc current gives. It prints `ring_l1mhz_dbc_hz` and `ring_flicker_corner_mhz`, two of
the model's noise inputs; the jitter row waits for the others (`signoff/pending`).

The settling run is one continuous run (`bench/loop.py`, `WARMUP_S`, `STEP_S`,
`AFTER_STEP_CYCLES`): the integrators are released at its start from the presets (SUM, V_X and
V_TB at the balance runs' lock levels, the OTAs at their reset state, the converter's latches
idle), the divider runs on the reference's edges for a warm-up of 60 ns (three times the 20 ns
that every node setting a packet or SUM's level is to settle within), then the behavioural
divider's phase steps 0.6 ns late in the middle of its low phase, and the run goes on until
at least 20 cycles past the model's settling time (within 10 ps, half the row's limit), which every
run checks. The
loop model runs from the same release with the same presets, warm-up and step.
The lock figure pairs every reference edge with the divider edge in its interval and fails the
run when an interval holds other than one; it is the largest error of the last 20 cycles. The
settling run prints V_T's drift, the gap from the balance to its own mean V_T over the warm-up
(`settle_vt_gap_mv`) and the divider offset that gap holds through the pump's proportional
path, T dV / (I_cp R) with the pump's current and filter R of the `pfd_pump` and `lf_outer`
runs (`settle_pump_offset_ps`), beside its lock error. `model_error_pct` is the larger of the
model's worst per-cycle edge-error difference over the phase step and its worst V_T difference
over V_T's excursion, over the whole run from the release. The model's bandwidth, peaking, ratio and suppression rows are measured on the edge model by
phase injection, but that model does not yet agree with the transistors (`model_agreement`), so
they are not yet evidence of the loop's dynamics.

Long transients are run in segments that each start from the whole node state of the one before,
because these device models can stop a run with "timestep too small" at a point that a slightly
different step avoids. Every transient starts the latches of the converter, the PFD and the
comparators in their power-up state while its operating point is solved, and puts 10 GOhm on
the few nodes held only by leakage, which is what makes the operating point solve at ff
(`doc/failures/ff-operating-point.md`). No deck that holds the core runs with a step above
3.5 ps: longer steps fail at the clock edges, where Newton's first iterates of these device
models overshoot (`doc/failures/core-time-step.md`), so the core costs some 20 ms a step.

Every bench prints the CPU time of its ngspice processes by run group (`cpu_s_<group>`, user
plus system seconds, counted by `bench/spice.py` as each process ends), their sum
(`cpu_s_ngspice`) and its own Python time (`cpu_s_python`).

## 6. Documents

- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them.
- `doc/failures/`: each design failure met, with its cause and fix.
- `signoff/pending`: every row, cell and fault that is not met or not built yet.
