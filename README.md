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

The figures below come from one run of `signoff run signoff/clvf.toml` on this machine (the
validation run of this version), by bench and row. "Schematic" is transistors with estimated wire
loads; "model" is the loop model fitted to the block runs of the same corner. Rows not met are in
`signoff/pending`.

| row (limit) | tt 0.70 V 25 C | ss 0.665 V 125 C | ff 0.735 V -40 C | source |
|---|---|---|---|---|
| ring_range_low, lowest reachable (<= 3.25 GHz) | 1.58 | 0.91 | 2.83 | schematic, `model` ring run |
| ring_range_high, highest reachable (>= 4.75 GHz) | 10.09 | 6.54 | 15.10 | schematic, `model` ring run |
| ring_band_overlap (>= 3 %) | 23.6 | 19.1 | 26.2 | schematic, `model` ring run |
| spur_pump (<= -35 dBc) | -108.7 | -110.1 | -98.2 | schematic, `model` vt_ripple run |
| spur_converter (<= -35 dBc) | -47.4 | -62.3 | -43.4 | schematic, `model` converter run |
| inner_bandwidth (15..25 MHz) | 24.1 | 18.7 | 24.2 | model |
| outer_bandwidth (0.5..1.0 MHz) | 0.73 | 0.83 | 0.70 | model |
| outer_peaking (<= 1.5 dB) | 0.83 | 0.59 | 1.22 | model |
| bandwidth_ratio (>= 15) | 32.8 | 22.4 | 34.4 | model |
| ring_noise_suppression at 1 MHz (>= 10 dB) | 30.8 | 25.0 | 35.4 | model |
| duty_low / duty_high (45..55 %, 16 seeds) | 48.4 / 52.0 | 48.0 / 52.0 | 48.1 / 51.7 | schematic, `duty` run |
| lock_typical, last 20 of 90 cycles (<= 20 ps) | 15.2 | | | schematic, `loop` settling run |
| lock_corners (<= 20 ps) | 15.2 | 608.6 | 113.1 | schematic, `loop` settling run |
| lock_cycles, faulty cycles of ten (0) | 0 | 3 | 0 | schematic, `loop` cycles run |
| model_agreement (<= 20 %) | 49.5 | 156.9 | 63.4 | model against the `loop` settling run |
| power at 4.75 GHz, output loaded (<= 20 mW) | 6.50 | | | schematic, `loop` cycles run |
| jitter (<= 4 ps) | not measured | not measured | not measured | pending: the ring's phase noise is not measured |
| cold_start (<= 20 us) | not built | not built | not built | pending: needs the logic |

Other figures of the same run, at tt / ss / ff: untrimmed converter error `clvf_error_pct`
1.60 / 2.30 / 1.12 %, V_X sag under the packets 15.7 / 23.3 / 15.3 mV, pump up/down mismatch over
its window 2.31 / 2.44 / 1.76 %, ring gain at 4.75 GHz 4.35 / 4.20 / 4.36 GHz/V, OTA bandwidth
into 20 pF 248 / 125 / 438 MHz and its input noise at 10 MHz 2.87 / 4.20 / 2.17 nV/rtHz (all
schematic, `model` bench). The ss OTA misses the 3 nV/rtHz and 300 MHz targets of the plan. In
the ten transistor cycles at tt the pump's UP and DN are high for 3.2 % and 3.9 % of each
reference period (the PFD's reset pulse and the 30 ps lead), recomputed from that run's
waveforms by the cycle check that now prints them.

The settling run closes `clvf_core` on transistors around a behavioural oscillator and divider
fitted to the ring bench at the same corner; the cycles run is `clvf_top` wholly on transistors.
The plot shows the settling run at tt against the model (`doc/plots/lock_transient_tt.png`,
written by `tools/plot_lock.py` from the loop bench's folder); the ring's bands at tt are in
`doc/plots/ring_tuning_tt.png` (written by `plot_tuning` in `bench/ring_div.py`).

![Settling run at tt](doc/plots/lock_transient_tt.png)

## 2. How it works

Each divider rising edge starts a packet that removes C_D V_X from the first integrator's summing
node; each reference rising edge starts packets that add C_F V_X + C_T V_TB. The double
integrator with a zero drives the ring until the packets balance, so in lock

    f_div / f_ref = C_F / C_D + (C_T / C_D) (V_TB / V_X)

with C_D = 20 pF, C_F = 0.86 C_D, C_T = 0.14 C_D and V_X = VDD / 2. Because the divider's
packet is timed by its own edge, a divider edge moved by dt leaves a charge pulse lasting dt, and
the inner loop corrects the ring's timing within its bandwidth. The outer loop's PFD and pump
move V_T, and through it the converter's ratio, with K_oeq = N f_ref C_T / (C_D V_X), about
N x 100 MHz/V.

## 3. Blocks

One block a file in `spice/`, supplies first. Leaf blocks are listed in `signoff/clvf.toml`;
`loop_int`, `vref`, `clvf_core` and `clvf_top` instantiate them.

| block | ports after VDD VSS | function |
|---|---|---|
| ring_vco | VCTRL B0..B4 OUT | three-stage current-starved ring, 5-bit band capacitors |
| divider | CLK N0..N4 DIV | four TSPC 2/3 cells with range extension, N = 8..31 |
| fv_conv | REF DIV VX VTB VCM SUM | switched-capacitor packets, C_D by DIV, C_F and C_T by REF |
| ota | INP INN OUT IB | two-stage integrator amplifier |
| vbuf | IN OUT IB | unity-gain buffer for V_X and V_T, needs 200 pF or more on OUT |
| loop_int | SUM VCM IG0..IG3 FLLEN F0 F1 VCTRL IB | double integrator, zero, 4-bit gain trim, force levels |
| pfd | REF DIV UP UPB DN DNB | three-state PFD with a delayed reset |
| cpump | UP UPB DN DNB IB PLLEN GEAR OUT | cascoded current-steering pump, 5 uA, x4 in the gear |
| lf_outer | IN PRE GEAR VT0 | R 7 kOhm (R/2 in the gear), C1 300 pF, C2 5 pF, preset to V_T0 |
| ctrl_mon | CLK VCTRL LO HI | clocked comparators at 10 % of either end of V_CTRL's range |
| bias | EN IBCP IBOTA IBBUF IBREF IBMON | V/R current reference with start-up |
| vref | VX VCM VT0 T0..T2 IB | buffered V_X, VCM and eight V_T0 taps |
| refbuf | IN OUT | reference pin buffer |
| outbuf | IN OUT | AC-coupled self-biased inverter chain into 30 fF |
| clvf_core | see file | every block but ring, divider and output buffer, wired |
| clvf_top | see file | the analog top |

## 4. Running it

On a fresh machine with the image's tools (ngspice, the ASAP7 kit under `PDK_ROOT`, `signoff`),
the first command runs the unit tests and the second the main job, the typical-corner loop bench
(block runs, settling run, transistor cycles, about 30 minutes):

    make setup test
    make setup loop

`make model`, `make duty` and `make loop` run one command bench at `CORNER` (default
`tt_0p70v_25c`) outside sign-off, leaving their decks and logs in `build/bench/`.
`make loop-full` is the whole transistor loop from a phase step, which takes far longer than CI
allows. `make signoff` runs the whole sign-off, as `.ci/run` does after the unit tests; it runs
the three corners' benches side by side and takes 45 to 60 minutes on 8 cores, which is over the
30 minutes CI aims at, because the settling run alone is some 20 minutes of ngspice.

## 5. Benches

`bench/clvf_bench.py` is every analog command bench. `model` measures each block at the corner
through signoff's header and netlist, fits the loop model and prints its rows. `loop` does the
same, then runs the loop: a settling run of `clvf_core` on transistors around a behavioural
oscillator and divider fitted to the ring bench at that corner (N = 19, the band that holds
4.75 GHz, V_CTRL and V_T preset, the divider started 0.6 ns late), and ten reference cycles of
`clvf_top` wholly on transistors, started near lock, which check the divider's count and the
sign of the pump's correction in every cycle. `duty` runs the ring into the output buffer over
sixteen fixed-seed threshold-mismatch samples.

The settling run's V_T preset comes from the loop itself: two 45-cycle runs in lock, at the
converter bench's lock value of V_T and 3 mV above it, settle to static edge errors, and the line
through them gives the preset (`doc/failures/loop-static-phase-offset.md`). The ten transistor
cycles start from the presets with the reference placed 30 ps ahead of the divider's first edge.

Long transients are run in segments that each start from the whole node state of the one before,
because these device models can stop a run with "timestep too small" at a point that a slightly
different step avoids (`doc/failures/`).

## 6. Documents

- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them.
- `doc/failures/`: each design failure met, with its cause and fix.
- `signoff/pending`: every row, cell and fault that is not met or not built yet.
