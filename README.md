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
 Damping pump: a second pfd on REF and DIV drives a cpump into SUM, its current from dpbias.
```

## 1. Results

Latest sign-off run: `.ci/run` of commit 78eabbf on a clean clone on this machine (8 cores)
passed in 55 minutes, the sign-off 53.9 of them and 382.6 CPU minutes (section 1.2), SIGNOFF
OPEN with every failed row in `signoff/pending`: 22 of 32 items passed, and the rows that
failed are `jitter`, `model_agreement` (ss), `converter_slope` and the rows whose bench is not
built (`cold_start`, the logic bench's and the flow's). This version adds the damping pump
(section 2) and the jitter estimate by source. "Schematic" is transistors with estimated wire
loads; "model" is the loop model fitted to the block runs of the same bench at the same corner,
at the band and integrator gain code the calibration picks there (8 / 2 / 20 and 8 / 11 / 7 at
tt / ss / ff), its rows measured by phase injection.

| row (limit) | tt 0.70 V 25 C | ss 0.665 V 125 C | ff 0.735 V -40 C | source |
|---|---|---|---|---|
| ring_range_low, lowest reachable (<= 3.25 GHz) | 1.58 | 0.91 | 2.83 | schematic, `model` ring run |
| ring_range_high, highest reachable (>= 4.75 GHz) | 10.09 | 6.48 | 15.28 | schematic, `model` ring run |
| ring_band_overlap (>= 3 %) | 23.6 | 18.7 | 26.8 | schematic, `model` ring run |
| converter_slope, own row (<= 2.5 fC/ns) | 2.83 | 2.55 | 3.34 | schematic, `model` nine-shift staircase on `clvf_inner` |
| net_signed_slope, own row (-0.40..+0.86 per us) | +0.65 | +0.78 | +0.41 | model: the staircase's local slope at zero shift and the `dpump` run's current, over Q_D |
| lock_range, own row (>= 20 mV) | 77.1 | 23.3 | 88.6 | schematic, `model` lock-range run, 16 seeds |
| spur_pump (<= -35 dBc) | -93.2 | -94.7 | -85.9 | schematic, `model` detector-and-pump bench, a bound |
| spur_converter (<= -35 dBc) | -45.8 | -58.0 | -46.0 | schematic, `model` converter bench's spur run |
| inner_bandwidth (15..25 MHz) | 23.1 | 16.8 | 22.8 | model, by injection |
| outer_bandwidth (0.5..1.0 MHz) | 0.630 | 0.583 | 0.686 | model, by injection |
| outer_peaking (<= 1.5 dB) | 0.00 | 0.01 | 0.00 | model, by injection |
| bandwidth_ratio (>= 15) | 36.7 | 28.8 | 33.3 | model, by injection |
| ring_noise_suppression at 1 MHz (>= 10 dB) | 32.2 | 27.9 | 36.3 | model, by injection |
| duty_low / duty_high (45..55 %, 16 seeds) | 48.4 / 52.0 | 48.0 / 52.0 | 48.1 / 51.7 | schematic, `duty` run |
| lock_typical, last 20 cycles (<= 20 ps) | 5.0 | | | schematic, `loop` settling run |
| lock_corners, last 20 cycles (<= 20 ps) | 5.0 | 13.3 | 1.0 | schematic, `loop` settling run of 110 / 124 / 110 cycles |
| lock_cycles, faulty cycles of ten (0) | 0 | 0 | 0 | schematic, `loop` cycles run |
| model_agreement (<= 20 %) | 9.3 | 73.7 | 2.4 | model against the `loop` settling run |
| power at 4.75 GHz, output loaded (<= 20 mW) | 6.60 | | | schematic, `loop` cycles run |
| jitter, 10 kHz..100 MHz (<= 4 ps) | 14.0 | 21.9 | 12.5 | model estimate from simulated sensitivities and device noise (below) |
| cold_start (<= 20 us) | not built | not built | not built | pending: needs the logic bench |

`divider_count`, `pfd_gain` and `bias_start` read 0 at every corner. The settling run's length
came from the fitted model: its settling within 10 ps took 35 / 84 / 26 cycles after the step,
so the run went 110 / 124 / 110 cycles. Before the damping pump (sign-off run of commit 797564c)
the lock error was 5.5 / 64.2 / 10.0 ps and the outer peaking 2.68 / 2.33 / 3.40 dB. The damping
pump's run gives 5.90 / 6.54 / 4.99 uA (UP and DN 0.4 / 3.5 / 0.1 % apart), 0.65 / 0.66 / 0.64 %
of f_ref Q_D against the converter run's packet, 46 / 41 / 54 uW. At ss the transistors'
release leaves -185 ps of phase at the step, which the model run from the same release lacks,
so the model's agreement misses there (`model_agreement`, `no_slow_memory` pending), and the
model's loop rows are evidence of the dynamics at tt and ff only.

**Jitter by source** (model estimate from simulated sensitivities and device noise, the same
run; ps rms at 4.75 GHz, 10 kHz to 100 MHz; `doc/failures/jitter-estimate-as-built.md`):

| source | tt | ss | ff |
|---|---|---|---|
| OTA1's offset DAC and R_os | 9.27 | 12.00 | 8.64 |
| OTA1's own devices | 4.63 | 10.85 | 3.21 |
| V_X buffer (OTA1's reference, packet path) | 5.05 | 9.98 | 3.72 |
| DIV level / REF level | 5.02 / 4.57 | 6.84 / 5.46 | 4.75 / 4.50 |
| kT/C of the packets | 3.47 | 4.46 | 3.19 |
| R_2 string and gain mux / R_z / OTA2 | 1.35 / 0.64 / 0.56 | 2.75 / 1.26 / 1.51 | 1.00 / 0.46 / 0.36 |
| ring | 0.97 | 2.24 | 0.59 |
| outer filter's R / V_T buffer / pump / damping pump | 1.15 / 0.51 / 0.28 / 0.10 | 1.56 / 0.61 / 0.40 / 0.14 | 0.88 / 0.56 / 0.21 / 0.10 |
| V_X folded / VCM | 0.72 / 0.15 | 0.40 / 0.21 | 1.07 / 0.15 |
| refbuf / divider / output buffer / PFD edges | 0.06 / 0.03 / 0.02 / 0.02 | 0.11 / 0.07 / 0.03 / 0.03 | 0.04 / 0.02 / 0.01 / 0.01 |
| total | 14.0 | 21.9 | 12.5 |

OTA1's input noise at 1 MHz, its devices and offset DAC together, is 10.8 / 10.7 / 9.2 nV/rtHz,
and the front end's in-band gain 2 pi N (C_S + C_I1) / Q_D 7.9 / 9.0 / 7.3 krad/V: the front
end is what the converter's redesign for noise must change. The plot shows the sources at ss,
the worst corner (`doc/plots/phase_noise_by_source_ss.png`, written by `tools/plot_noise.py`
from that run's model bench folder).

![Phase noise by source at ss](doc/plots/phase_noise_by_source_ss.png)

**Jitter transfer from the reference pin** (for the datasheet, no row; model, the PFD's REF and
the converter's REF packets stepped together): -3 dB at 22.9 / 16.6 / 22.8 MHz with 2.5 / 8.6 /
2.6 dB of peaking at tt / ss / ff. The reference reaches the output through the inner loop, whose
converter compares REF and DIV cycle by cycle, so the pin's jitter passes up to the inner
bandwidth, and at ss with the inner loop's own peaking (`inner_margin`).

**Against the thesis.** *Low-Noise Monolithic Frequency Synthesizers for Wireless
Transceivers*, section 5.8, reports up to 20 dB less ring phase noise inside a loop bandwidth of
about 800 kHz, and section 5.6 an equivalent CLV/F gain of about 40 MHz/V. Here the inner loop's
17 to 23 MHz bandwidth suppresses the ring by 27.9 to 36.3 dB at 1 MHz (model, above), and the
converter's equivalent gain from V_T, N f_ref C_T / Q_D, is 2.00 / 2.00 / 1.91 GHz/V at N = 19
(105 MHz/V at the divider's output), because V_T's window is a few hundred mV where the thesis's
F/V swings the whole supply. A comparison, not a row.

The ring's phase noise at 1 MHz, an estimate from its simulated impulse sensitivity and device
noise (schematic, `model` ring noise run of the same sign-off run): -87.7 / -84.9 / -90.8
dBc/Hz at tt / ss / ff, 1/f^3 corner 0.36 / 0.23 / 0.53 MHz.

Other figures of the same run, at tt / ss / ff (schematic): the calibration's codes band 8 / 2 /
20, igain 8 / 11 / 7, level 8 at all three, C_F 17 / 20 / 13, ostrim 32 / 36 / 32 and tap 8 /
11 / 8; balance V_T at those codes 348.1 / 359.5 / 364.6 mV, V_T's drift over the settling run
0.07 / -0.05 / 0.03 mV. The loop's own balance over the settling run's last 20 cycles stands
0.032 / 0.238 / 0.023 mV from the balance deck's (`settle_balance_gap_mv`); forced-V_T runs at
ss put it on the same side (`make forced-vt`, section 4), and the ss lock error is not booked to it.

The settling run closes `clvf_core` on transistors around a behavioural oscillator and divider
fitted to the ring bench at the same corner; the cycles run is `clvf_top` wholly on transistors.
The plot shows the settling run at ss, the worst corner, against the model
(`doc/plots/lock_transient_ss.png`, written by `tools/plot_lock.py` from that run's loop bench
folder): the release's -185 ps before the step, which the model lacks, and both within 20 ps
over the last 20 cycles; the ring's bands at tt are in `doc/plots/ring_tuning_tt.png` (written by
`plot_tuning` in `bench/ring_div.py`).

![Settling run at ss](doc/plots/lock_transient_ss.png)

### 1.1 The third revision's trial

The review of the run of commit d96eb9a (`doc/design_review.rst`, section 4) asked for fast
bias nodes in the charge path, a settling run from the integrators' release, the model fitted
at the calibration's codes, a staircase up and back down, three rows of the project's own, spur
rows from a pump bench and a converter bench, and a cheaper sign-off. All of them were built and
run once together, as commit a92eb0c, and held back, because with them `inner_bandwidth` and
`bandwidth_ratio` missed at the calibration's codes (13.9 / 11.2 MHz and 15.6 / 13.0 at tt / ss)
and the ff benches lost their operating point.

This version holds the fast biases (both OTAs' class-AB gates on a diode of their own through a
few kOhm, the common gates on 40 uA replicas behind stiff levels), the settling run from the
release, the spur rows from the two block benches and the model at the calibration's band and
integrator gain code. The bandwidths at those codes came back with two repairs
(`doc/failures/inner-bw-ss-fast-bias.md`): loop_int's C_I1 is read without OTA1's lag, which
the model holds as its own pole, and the calibration aims at the tt ring's gain as its counts
measure it (5.37 GHz/V), not at its local slope (3.6 GHz/V), so tt picks code 8. The fast OTA1
costs gain below 45 MHz (`doc/failures/ota1-low-band-gm.md`): at ss the calibration then picks
code 11, where the inner loop keeps 25 degrees of phase margin (`inner_margin`). Since that
run the model bench's balance and staircase run at the picked trims too, the staircase goes up
and back down, and three rows of the project's own check the divider, the PFD and the bias
(section 5).

### 1.2 Sign-off time

CI cuts a run off at 120 minutes and aims at 30; the architecture allows the sign-off 400 CPU
minutes, and CI is to end within 75 minutes on 8 cores. `.ci/run` of commit 78eabbf on a clean
clone on this machine (8 cores) took 55 minutes, the sign-off 53.9 of them and 382.6 CPU
minutes. The loop benches ended 36.7 / 39.7 / 52.4 minutes into the sign-off at tt / ss / ff,
the model benches 46.2 / 46.0 / 54.0. The 30 minutes CI aims at is not reached (`ci_time` in
`signoff/pending`). Against the run of commit 797564c (49.0 minutes, 346.8 CPU minutes) the
damping pump's and the noise benches' runs add some 10 CPU minutes to the model benches, the
loop benches run the damping pump's bench with their presets, and the settling run at ss goes
124 cycles, the model's settling time and 25 more, where it went 110.

CPU minutes of that run (user plus system time of every ngspice process, the benches' `cpu_s_*`
lines, `tools/cpu_table.py`):

| bench | tt | ss | ff | all |
|---|---|---|---|---|
| loop | 52.2 | 54.2 | 76.5 | 182.8 |
| model | 57.8 | 59.4 | 80.3 | 197.5 |
| duty | 0.7 | 0.7 | 0.8 | 2.2 |
| all | 110.7 | 114.3 | 157.6 | 382.6 |

The largest groups over the three corners: the settling run 86.1, the lock range 79.5, the loop
bench's balance and staircase 39.9, the model bench's staircase 35.1, the cycles run 27.7 and
the model bench's balance 23.6; the noise benches take 7.3 and the damping pump's 2.3 (model
bench) and about 2 (loop bench).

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

The net charge per cycle falls as the divider lags (the converter's signed slope k < 0 at
lock), which puts a slow right-half-plane pole |k| / Q_D in the inner loop and left the outer
loop a peaking floor of 2.3 to 3.4 dB that no filter under 1 MHz removes
(`doc/failures/outer-peaking-damping.md`). The damping pump supplies the other sign: a cpump
into SUM on a detector of its own on REF and DIV, in the normal gear with the outer loop
closed only (off during the calibration's counts, which it would phase-lock). Its charge per
cycle is I_d times the divider's offset, a slope that adds to k, so the net signed slope
(k + I_d) / Q_D is what the project's own row `net_signed_slope` holds between -0.40 and
+0.86 per us. I_d comes from `dpbias`, a switched-capacitor copy of the packet
(I_d = 1/2 f_ref C_rep V_X, 0.6 % of f_ref Q_D), so it follows the packet's capacitors and
supply over corners where a copy of the V/R bias would not.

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
| cpump | UP UPB DN DNB IB PLLEN GEAR OUT | cascoded current-steering pump, 5 uA, x4 in the gear; a second instance is the damping pump into SUM |
| dpbias | REF VX PLLEN GEAR DPEN IBD | the damping pump's current, a switched-capacitor copy of the packet, I_d = 1/2 f_ref C_rep V_X (0.6 % of f_ref Q_D), and its enable DPEN = PLLEN and not GEAR |
| lf_outer | IN PRE GEAR VT0 | R 8 kOhm (R/2 in the gear), C1 500 pF, C2 1 pF, preset to V_T0 |
| ctrl_mon | CLK VCTRL LO HI | clocked comparators at 10 % of either end of V_CTRL's range |
| bias | EN IBCP IBOTA IBBUF IBREF IBMON | V/R current reference with start-up |
| vref | VX VCM VT0 T0..T3 IB | buffered V_X, VCM and sixteen V_T0 taps, V_X + (k - 7.5) VDD / 105 |
| refbuf | IN OUT | reference pin buffer |
| outbuf | IN OUT | AC-coupled self-biased inverter chain into 30 fF |
| clvf_core | see file | every block but ring, divider and output buffer, wired; V_T on pin VT, V_TB with 200 pF and a series zero; the damping pump (its own pfd, dpbias, a cpump into SUM) |
| clvf_inner | see file | clvf_core less the PFD, pump, outer filter, control monitor and damping pump, generated from it by `tools/gen_core_inner.py` for the shift staircase |
| clvf_top | see file | the analog top |

## 4. Running it

On a fresh machine with the image's tools (ngspice, the ASAP7 kit under `PDK_ROOT`, `signoff`,
Icarus Verilog and Yosys), the first command runs the unit tests, the logic's cocotb tests on
Icarus and its synthesis check (section 7), and the second the typical-corner loop bench
(preset runs, settling run, transistor cycles and the model's block runs):

    make setup test
    make setup loop

`make model`, `make duty` and `make loop` run one command bench at `CORNER` (default
`tt_0p70v_25c`) outside sign-off, leaving their decks and logs in `build/bench/`.
`make loop-full` is the whole transistor loop from a phase step, which takes far longer than CI
allows. `make signoff` runs the whole sign-off, as `.ci/run` does after the tests; it runs the
three corners' benches side by side. The sign-off run of commit 78eabbf took 53.9 minutes on
8 cores (382.6 CPU minutes, section 1.2), not the 30 CI aims at: the loop bench's settling run
at ff alone is one serial chain of about 34 CPU minutes, since no deck that holds the core runs
with a step above 3.5 ps (`doc/failures/core-time-step.md`). On a machine of 2 cores the same
run would take about three and a half hours.

`make probe CORNER=... [MODE=open VT_MV=...]` runs the zero-error settling probe
(`tools/settle_probe.py`, outside CI): the settling deck at zero phase error from the
integrators' release (or, with `MODE=open`, the shift deck with V_T forced and the inner loop
open), every node that sets a packet or SUM's level probed, each node's time to settle within
0.1 mV of its final cycle mean (20 uV for SUM) printed, and a node over 20 ns failing the run.
On the circuits as built, the open probe at ss gives V_X 56.6 ns (schematic, commit fa22de4's
circuits) and every other converter bias and level node the first cycle. A faster V_X buffer
(1.1 mA standing, commit e89aa7c) brought V_X to 8.6 ns at ss and the first cycle at tt and ff,
but stopped the lock range's offset-trim deck of one seed at ff in the sign-off run of commit
6ec5612, so it is held back (`doc/failures/vx-buffer-memory.md`, `vx-buffer-lockrange-ff.md`;
plot of the trial `doc/plots/settle_probe_ss.png`, written by `tools/plot_settle_probe.py`).

`make forced-vt CORNER=... GAP_MV=...` (`tools/forced_vt.py`, outside CI) runs the settling
deck twice with the outer loop open and the VT pin held, at the balance deck's V_T and that
plus GAP_MV, from the loop bench's presets (its run folder's `figures.pkl`), and fits the inner
loop's own balance from both (charge per cycle against V_T and the divider's error). At ss on
this version (the gap printed by `make loop` there, +0.238 mV; 1190 and 1182 CPU seconds,
schematic) it puts the loop's balance +0.51 mV above the deck's (+0.58 mV with C_T's slope held
at the deck's): the same sign as the printed gap, its size not pinned, because the forced runs
hold 380 to 440 ps of error and the step back to zero error rides on the charge slope.

`make loop-full` was run once at tt, on the common-gate converter before C_T was reduced
(commit d36b558): after 123 minutes of ngspice it failed, because reference interval 2 held no
divider edge: the whole transistor loop slipped a cycle while pulling in the 0.6 ns step. The
lock check now refuses such a run rather than pairing the nearest edges.

## 5. Benches

`bench/clvf_bench.py` is every analog command bench. `model` measures each block at the corner
through signoff's header and netlist, side by side as far as one run's options need another's
figures (`bench/blocks.py`, `schedule`), fits the loop model and prints its rows. `loop` makes
its own preset runs: the calibration's block runs in two chains side by side (ring, loop_int,
OTA1's offset at every code and the V_T0 taps; the converter, the C_F trim's ratios and the
level trim's ratios), the codes `model/calibration.py` picks from them, and the converter's
balance V_T on the core at those codes. It then runs the loop: a settling run of `clvf_core`
on transistors around a behavioural oscillator and divider fitted to the ring bench at that
corner (N = 19, the band and codes the calibration picked, V_CTRL preset from the ring's
tuning, V_T preset at the balance), in one continuous run from the integrators' release: 60 ns
at zero phase error, then the divider's phase stepped 0.6 ns late, then at least 95 cycles;
the model runs from the same release with the same presets. The run's length follows the model
fitted at the corner: once the block runs it needs are in, which run beside the settling run's
first segments, the model's settling time after the step within 10 ps sets the length to 25
cycles past it (`loop.run_length`), and a run that ends fewer than 20 cycles past it fails. Ten reference cycles of `clvf_top` wholly on transistors follow,
with DIV held until the divider's first real edge. Beside them it makes the block runs the
model needs. The model bench runs the calibration too (OTA1's offset at every code among its
block runs) and fits the model at the band and integrator gain code it picks (`blocks.at_codes`);
its core balance and staircase run after the calibration, at the codes it picked (C_F, level,
tap and OTA1's trim among them), as the loop bench's do, and the converter's spur is a run of its
own after the ring's, so the balance does not wait for it. Both benches' calibrations take the
converter run's lock V_T at C_F 16 and level 8 as their balance input. A calibration that cannot
run fails the bench. Run alone at tt (`signoff sim` of the model bench, commit a0f9623,
schematic), the model bench's balance at the picked codes read 348.082 mV, the loop bench's
figure at the same codes in the sign-off run of commit 1b39406, where the nominal trims had
given 356.9 mV; its staircase's slope moved from 2.856 to 2.859 fC/ns and the model rows by at
most 0.15 % (outer bandwidth 0.878 MHz, peaking 2.70 dB, ratio 26.36); 2941 CPU seconds. The calibration aims the inner loop's gain at the tt ring's count gain
(5.37 GHz/V at band 8) and the tt converter's V_X, so it picks code 8 at tt
(`doc/failures/inner-bw-ss-fast-bias.md`). `duty` runs the ring into the
output buffer over sixteen fixed-seed threshold-mismatch samples. The model bench's ngspice
processes run at a lower scheduling priority than the loop bench's, whose settling run is the
longest single chain of runs: its balance and staircase, its own longest serial chain, at
niceness 5, its other runs at 10; the duty bench, a CPU minute a corner, at 0.

The shift run drives the core itself (its own converter, integrators, V_T buffer and wiring)
with the inner loop open and V_T forced on the VT pin: the balance runs `clvf_core` whole, the
staircase `clvf_inner`, the same netlist less the PFD, pump, outer filter and control monitor,
which take no part with the pump off and V_T forced (generated from `clvf_core` by
`tools/gen_core_inner.py`; a unit test keeps the two equal). The loop bench's five-shift
staircase, run up and back down at tt at 354.4 mV on both, gave 2.921 fC/ns on `clvf_core` and
2.919 fC/ns on `clvf_inner`, every shift's charge within 0.03 fC, for 1077 and 850 CPU seconds
(schematic, the benches of commit 342dcf2). Two runs at zero shift, 4 mV of V_T apart,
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
`conv_k_fc_per_ns` (own row, at most 2.5 fC/ns). Read in one direction, a drift of the net
charge in time had passed for slope (`doc/failures/shift-staircase-drift.md`): at ss, run alone at
the balance of 379.95 mV (schematic, block runs of commit cb19c45), the nine-shift staircase up
and down gives 2.37 fC/ns with a shift's readings at most 0.80 fC apart, where the one-direction
staircase gives 2.58 fC/ns at the same V_T; 545 CPU seconds against 410.

Three rows of the project's own check that the blocks work at all, at every corner: the
divider's count at every N from 13 to 19 when clocked at 1.1 times the ring's top band
(`div_count_faults`, the ratios it miscounts), the PFD and pump's gain (`pfd_gain_faults`, the
phase errors of +-5, +-20 and +-100 ps whose net charge has the wrong sign, and neighbouring
errors whose charge does not rise), and the bias's start (`bias_start_faults`, the outputs under
half their nominal current or not settled within 2 % 1 us after the enable); each must be 0.
Run alone (schematic, commit cb19c45), all three read 0 at tt, ss and ff, the divider clocked at
11.16, 7.24 and 16.68 GHz. The ring's range and overlap rows are read at the ends of the part of
V_CTRL's range (0.15 V to VDD - 0.15 V) where OTA2 keeps a gain of 20 (`ota2_vctrl_low_v`,
`ota2_vctrl_high_v`), so the model bench runs OTA2's bench before the ring's, which measures
every band again at an end its 0.15 V and 0.55 V table does not hold: 0.15 to 0.515 V at ss
(0.913 GHz, 6.48 GHz and 18.7 % there) and 0.15 to 0.585 V at ff (2.83 GHz, 15.28 GHz,
26.8 %), the same runs. An ngspice error other than a stalled step fails a ring or divider run
at once rather than being retried.

The lock-range run puts fixed-seed threshold mismatch on the converter, OTA1, vref and both
buffers, runs each seed's calibration as the logic will (OTA1's offset SAR, a ratio count at
level 8 and C_F 16, the level step, a second count, the C_F code), and prints the worst margin
of lock V_T inside the pump's window (own row, at least 20 mV). A seed's lock V_T is first
predicted from its second count's net charge moved by the C_F table's ratio change at the
picked code (the calibration's own assumption), through C_T; the seeds whose predicted margin
lies within 6 mV of the worst are then run at their picked codes until the worst margin is a
run's (`doc/failures/lockrange-predicted-lock-vt.md`). The C_F table's step is scaled to the
seed first: by VDD - V_X of the seed over that of the sample without mismatch (a C_F code moves a
plate that swings from V_X to VDD), and by the level step the seed's two counts measured over
the level table's, as the calibration scales its own C_F step
(`doc/failures/trim-source-stepping.md`). The packet scale that turns
net charge into ratio and V_T is made once a bench and shared by the level trim and the lock
range; its run at level 8 and C_F 16 is the level table's point at code 8. The converter's
decks refuse an operating point that only source stepping solved: it starts the common gates'
biases away from their levels, and a lock-range count so started read 33 mV of lock V_T low.

The two spur rows come from a block bench each, with its real load, as the specification
defines them. `spur_converter`: the converter bench's spur run (`fv_conv`, `vref` and
`loop_int` in lock, REF and DIV aligned, V_TB from a V_T buffer at the lock V_T), V_CTRL loaded
by the ring's control input (20 fF), the window monitor clocked by REF and the wire; its 250 MHz
ripple times the largest band gain. `spur_pump`: the detector-and-pump bench (`refbuf`, `pfd`,
`cpump` and `lf_outer` in lock), V_T loaded by the V_T buffer with its output network and the
wire; V_T's 250 MHz ripple times the largest band gain. That is a bound: V_T reaches V_CTRL only
through the converter, which samples it once a reference cycle. The core's own spur runs (the
pump enabled and disabled on `clvf_core`, the difference of V_CTRL's phasors) are the make
target `spur-core`, recorded in section 1.

The ring noise run (`bench/ring_noise.py`) estimates the ring's phase noise on its 4.75 GHz band
from its simulated impulse sensitivity (32 charge kicks in one transient, beside the same run
unkicked) and its devices' simulated noise (`.noise` of the ring opened at stage 1 and held at
ten instants of one period), in the form of Hajimiri and Lee, "A general theory of phase noise
in electrical oscillators" (IEEE JSSC, 1998); Gamma's mean is checked against the frequency
shift a dc current gives. It prints `ring_l1mhz_dbc_hz` and `ring_flicker_corner_mhz`, the
ring's input to the jitter estimate.

The jitter estimate (`model/noise.py`) takes every other source from three noise benches of the
model bench, each a short function of the block run that feeds it, at the calibration's codes
and the corner's own operating points; no `.noise` deck uses KLU. `noise_front`
(`bench/noise_front.py`): `.noise` of OTA1 in its real load, by device, referred to its input
(its own devices, and its offset DAC with R_os), of the V_X buffer at its output (OTA1's
reference and, with the packets' sensitivity to V_X, the packet path; its part above f_ref / 2
folded by the once-a-cycle packets), of VCM and of the second integrator at the picked gain
code referred to v1 (OTA2, R_2's string and the gain mux, R_z). `noise_packet`
(`bench/noise_packet.py`): the converter in lock at the calibration's codes, the net charge per
cycle at +-5 mV on each common gate's gate node and on V_X, `.noise` of each gate node, sampled
once a cycle, times that sensitivity, and kT/C of every packet capacitor. `noise_outer`
(`bench/noise_outer.py`): the V_T buffer as C_T samples it, the outer filter's R, the pump and
the damping pump gated by their on-time in lock, and refbuf, PFD, divider and output buffer as
edge noise: each stage frozen at its crossing, its noise current over C times the edge's slope
(`doc/failures/noise-outer-stage-miller.md`). Each density enters the model at the circuit's
own injection point with the circuit's own gain (OTA1's input through the front end's
2 pi N (C_S + C_I1) / Q_D, C_S read from the sum-step bench; a current into SUM; v1; V_T; the
filter's R; the pump's current; the edges' times) and is carried to the output through the
loop transfers; the sources' squares add, 10 kHz to 100 MHz, into `jitter_ps` and one
`jitter_<source>_ps` each, with OTA1's input noise at 1 MHz beside its share
(`jitter_ota1_input_nv_rthz`). It is an estimate from simulated sensitivities and device noise,
not a noiseless run's jitter, and a source whose block run is missing fails it.
`tools/plot_noise.py` draws the sources from a model bench's `figures.pkl`.

The damping pump's bench (`bench/dpump.py`) runs dpbias into the damping pump with REF at
250 MHz, V_X ideal and SUM held: the pump disabled (PLLEN = 0) with UP and then DN on, the
enable's rise and I_d's settling, an idle stretch (I_d, its ripple, the standing power), UP and
DN on in the normal gear, then the acquisition gear with UP and DN on; it prints I_d, the UP and
DN currents into SUM, their mismatch, the worst leak with the pump off, the settling time and
I_d's share of f_ref Q_D against the converter run's packet, and checks DPEN in each state. The
model takes the damping current from it; the loop bench runs it with its presets, because its
idle means of dpbias's slow nodes preset the loop's runs
(`doc/failures/dpump-cold-start.md`).

The lock figure pairs every reference edge with the divider edge in its interval and fails the
run when an interval holds other than one; the settling run prints V_T's drift and its gap to
the balance. `model_error_pct` is the larger of the model's worst per-cycle edge-error
difference over the start error and its worst V_T difference over V_T's excursion, on the same
run. The model's bandwidth, peaking, ratio and suppression rows are measured on the edge model by
phase injection; that model agrees with the transistors at tt and ff (9.3 and 2.4 %) but not at
ss (73.7 %, `model_agreement`), so there they are not yet evidence of the loop's dynamics.

Long transients are run in segments that each start from the whole node state of the one before,
because these device models can stop a run with "timestep too small" at a point that a slightly
different step avoids. A segment that stalls more than 1 ns into its own time keeps its run to
the stall and goes on from its last time point at the next attempt's step; only an earlier stall
runs the segment again from its start. Every transient starts the latches of the converter, the PFD and the
comparators in their power-up state while its operating point is solved, and puts 10 GOhm on
the few nodes held only by leakage, which is what makes the operating point solve at ff
(`doc/failures/ff-operating-point.md`). No deck that holds the core runs with a step above
3.5 ps: longer steps fail at the clock edges, where Newton's first iterates of these device
models overshoot (`doc/failures/core-time-step.md`), so the core costs some 20 ms a step.

Every bench prints the CPU time of its ngspice processes by run group (`cpu_s_<group>`, user
plus system seconds, counted by `bench/spice.py` as each process ends), their sum
(`cpu_s_ngspice`) and its own Python time (`cpu_s_python`); `tools/cpu_table.py` turns a
sign-off run's logs into a table of CPU minutes.

## 6. Documents

- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them.
- `doc/failures/`: each design failure met, with its cause and fix. The notes
  `conv-level-step-gate-kick.md`, `lockrange-predicted-lock-vt.md` and `shift-staircase-drift.md`
  describe parts of the trial of commit a92eb0c that this version does not hold (section 1.1);
  its fast biases and warm-started settling run (`ota-class-ab-fast-bias.md`,
  `ota1-low-band-gm.md`, `ota1-trim-reach-class-ab-mirrors.md`, `loop-warmup-memories.md`,
  `vx-buffer-memory.md`) are in this version. The damping pump's notes are
  `outer-peaking-damping.md` (why, and the loop with it), `dpump-cold-start.md` and
  `dpump-time-step.md`; the jitter estimate of the circuits as built, the front end's starting
  figure, is `jitter-estimate-as-built.md`.
- `doc/plots/`: the ring's tuning at tt, the settling run at ss against the model, output phase
  noise by source at ss (model estimate), and the zero-error probe's trial at ss; each names its
  generator in section 1 or 4.
- `signoff/pending`: every row, cell and fault that is not met or not built yet.

## 7. Logic

`rtl/` holds the IP's control logic, synthesisable SystemVerilog, one module a file, top
`clvf_ctrl`. It runs on the buffered reference clock (250 MHz, 4 ns) except the divider-side
halves of `div_counter` (a gray-coded count of divider edges, synchronised by two reference-clock
flops, so any sample is a true count and a window's two ends share the same latency) and
`ref_watchdog` (on div_clk: the fifth divider edge with no reference edge clears LOCK and pll_en
and sets STATUS.REF_LOST; the sequencer resumes at the outer-loop close). The calibration mirrors
`model/calibration.py` step by step in integer arithmetic; where the logic cannot see what the
model reads, it says so in the module's header: the band search and gain counts are divider
edges (ring cycles in units of N), igain holds V_X/VDD at the tt figures' 0.355/0.7 and uses the
nominal gains of loop_int's R_2 string (1.07 a code), and the vtrim tap is predicted from the two
ratio counts with the nominal steps (0.4 /V of ratio, taps VDD/105) rather than from the
corner's measured trim steps, so it lies within one tap of the model's pick (40 of 61 equal in
`tests/logic/test_trim_calc.py`).

Register map (APB3, zero wait states, byte addresses; PSLVERR refuses and changes nothing):

| address | name | access | fields (reset value) |
|---|---|---|---|
| 0x00 | CTRL | RW | [0] EN (0); [12:8] N (16). N outside 13..19 is refused with the whole write; an accepted change of N while enabled clears LOCK, opens both loops and restarts the band search |
| 0x04 | STATUS | RO, W1C [16] | [0] LOCK, [1] CAL_DONE, [2] BUSY, [6:4] ERR (0 none, 1 band 0 too slow, 2 band 31 too fast, 3 igain cannot bring the loop gain within +-15 %, 4 no gain), [12:8] STATE, [16] REF_LOST (all 0) |
| 0x08 | BAND | RO | [4:0] band (16), [15:8] last band-search count (0), [27:16] gain count difference D (0) |
| 0x0C | CAL | RO | [5:0] ostrim (32), [11:8] igain (8), [15:12] level (8), [20:16] C_F (16), [27:24] vtrim (8) |
| 0x10 | COUNT | RO | [11:0] level count C1 (0), [27:16] ratio count C2 (0) |
| 0x14 | ID | RO | 0x434C5601 |

Any other address, an unaligned one, and a write to BAND, CAL, COUNT or ID is refused.

Start-up sequence, in reference cycles of 4 ns (`rtl/sequencer.sv`):

| step | what the logic drives | cycles |
|---|---|---|
| bias | EN on, PRE holds V_T at tap 8 | 250 (1 us) |
| OTA1 offset trim | OSEN; 6-bit SAR on OSC, 20 cycles a bit, bit kept while OSC = 0 | 120 |
| band search | FLLEN 0, V_CTRL mid; 5 steps of 8 settling + 64 counted, keep while >= 64 divider edges; band 0 counted once more when the search ends there | about 370 (+73) |
| gain calibration | force low then high, 32 settling + 256 counted each; igain from D in 16 cycles | about 600 |
| inner loop close | FLLEN 1 | 125 |
| level count | 500 counted at level 8, C_F 16 (2 us); one division | about 535 |
| ratio count | 32 settling, 500 counted at the new level; C_F and vtrim, two divisions | about 610 |
| tap preset | PRE on the picked tap | 32 |
| outer loop, acquisition gear | PLLEN, GEAR, PRE off | 750 (3 us) |
| normal gear | GEAR off; lock detector: LOCK after 4 windows of 64 within one count | 256 to 320 |

Enable to LOCK is 14.8 us around the behavioural stand-in (`tests/logic/analog.py`), whose outer
loop settles faster than the transistors'; the cold-start row is the model's, and is not measured
here. The band, igain and the converter's trims are chosen once, at start-up, and held, so with
slow or fast transistors a change of temperature across -40 to 125 C, or with fast transistors at
125 C a change of supply, after start-up can take the band out of reach or V_CTRL out of the lock
window; LOCK then falls and stays low, with no STATUS error, until CTRL.EN is cleared and set
again.

`make logic-test` runs the cocotb tests on Icarus with a fixed seed (24 tests in 8 modules:
igain codes against `calibration.igain_code` for every count from 1 to 400; level, C_F and vtrim
against the model's trim functions; band search against ring tables with known answers and
unreachable targets; the offset SAR against `ostrim_code`; the lock detector acquiring, holding
through a one-count wiggle and dropping on a two-count move, a slip, ctrl_lo and ctrl_hi; the
registers' reset values, N = 0, 12, 13, 19, 20, 31 and refused addresses; the reset test, which
prints `reset_unknowns`; and start to LOCK around the stand-in: ring gain +-30 %, N changed while
locked and during gain calibration, reset mid-calibration, the reference stopped for 5 us, and
calibrations that cannot succeed). `make logic-synth` runs yosys's generic synthesis and fails on
any latch.
