.. ------------------------------------------------------------------------------
.. design_review.rst  Review findings against the plan and their cover
.. ------------------------------------------------------------------------------

==================================
CLVF clock synthesiser: design review
==================================

1. Findings
===========

The plan was reviewed before circuit work by working concrete cases through it
at the worst corner. The table below lists each fault that was shown, its
severity, the fix taken into the design and the test or run that covers it.
Rows whose bench is not built yet stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - V_X taken from a resistive divider sags to about 0.08 V under the
       converter's packets (about 1 mA into a 1.2 kOhm source), so K_oeq rises
       4.4 times and lock needs V_T below the pump's floor.
     - serious
     - V_X is driven by a ``vbuf`` into at least 200 pF of decoupling, and the
       V_T0 taps follow the buffered V_X.
     - ``model`` bench prints ``vx_sag_mv`` under the real packets at every
       corner; ``loop`` locks.
   * - DR-2
     - C_T samples V_T every cycle, a 4.8 kOhm load on a node fed by a few uA,
       so V_T collapses and the outer loop loses its integrator.
     - serious
     - V_T reaches the converter through its own ``vbuf``.
     - ``loop`` prints ``lock_error_ps`` through the V_T buffer, and the pump's
       duty in lock (``cycles_up_duty_pct``, ``cycles_dn_duty_pct``) with its
       correction sign in every transistor cycle; ``spur_pump`` row.
   * - DR-3
     - Converter kT/C noise at C_D = 6 pF gives 3.3 to 4.4 ps after the outer
       loop, over the jitter row with the other sources added.
     - serious
     - C_D = 20 pF, C_F and C_T scaled with it, K_oeq unchanged.
     - ``model`` row ``jitter`` with ``jitter_conv_ps`` and the other sources
       (pending until the ring's noise is measured).
   * - DR-4
     - With a fixed pump current the outer bandwidth reaches 1.17 MHz at ss and
       the peaking 1.69 dB at ff.
     - serious
     - I_cp from a V/R reference on the filter's resistor type, so I_cp R holds;
       R 7 kOhm, C1 300 pF, C2 = C1/60, I_cp 5 uA; since then R 8 kOhm, C1
       500 pF, C2 1 pF, which damp the slow pole the converter's charge slope
       gives (``doc/failures/outer-peaking-damping.md``).
     - ``model`` rows ``outer_bandwidth`` and ``outer_peaking`` at every corner
       (peaking pending: no filter meets it with today's slope).
   * - DR-5
     - The OTAs' lags push the inner bandwidth to 24 to 27 MHz, over its limit
       at +10 % gain, and two short counts resolve the gain to only 7 %.
     - serious
     - Crossover 11 MHz, zero 2.75 MHz, ripple pole above 60 MHz; 256-cycle
       counts and a 4-bit gain trim in steps of 8 % at most.
     - ``model`` rows ``inner_bandwidth`` and ``bandwidth_ratio``; the gain
       calibration case of the logic bench (pending).
   * - DR-6
     - Pulling a 3 % untrimmed error through the pump takes 19 to 21 us at ss,
       against 20 us.
     - serious
     - Untrimmed error held to 1 % with a V_T0 tap chosen by one count, and an
       acquisition gear (I_cp x 4, R / 2).
     - ``model`` prints ``clvf_error_pct``; ``cold_start`` row (pending on the
       logic).
   * - DR-7
     - At 0.665 V and 125 C a 0.2 to 0.5 V pump window leaves the up side
       0.165 V, and the mismatch exceeds 10 %.
     - moderate
     - Window 0.26 V to VDD - 0.26 V, which still spans the +-2.8 % trim.
     - ``model`` prints ``cp_mismatch_max_pct`` at every corner; ``spur_pump``.
   * - DR-8
     - If the reference stops, logic clocked by it freezes with LOCK set while
       the pump drives V_T to a rail.
     - serious
     - A watchdog on the divider clock clears LOCK and the pump enable after 4
       divider edges without a reference edge.
     - Logic bench case with the reference stopped for 5 us (pending).
   * - DR-9
     - The outer filter resistor's noise at 14 kOhm and 3 uA is 1.7 to 1.9 ps at
       ss, over its share.
     - moderate
     - The DR-4 rescale to 7 kOhm and 5 uA.
     - ``model`` prints ``jitter_filter_ps`` (pending with the jitter row).
   * - DR-10
     - A whole transistor loop at ss needs 30 minutes or more of CPU for one run.
     - moderate
     - In CI the settling run uses a behavioural oscillator and divider fitted at
       the corner, followed by ten reference cycles wholly on transistors; the
       whole transistor loop is the make target ``loop-full``.
     - CI time; the recorded result of ``make loop-full``.

2. Second review
================

A second reading of the plan found the cases below. Each was checked against
the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - Divider packets timed by the reference land in the same window as the
       reference packets whatever the divider edge's timing, so the inner loop
       sees only whole slipped cycles and suppresses nothing of the ring's
       timing noise.
     - serious
     - The C_D packet is timed by the divider's own rising edge and C_F and C_T
       by the reference's, into a continuous-time integrator, so an edge moved
       by dt leaves a charge pulse lasting dt.
     - ``model`` bench's shift run on ``clvf_core``: the charge pulse into
       SUM grows by the DIV packet per ns of shift (``conv_phase_gain_pc``),
       while the net charge per cycle moves by ``conv_k_fc_per_ns``. Timing
       the packets by their own edges let the summing node's swing make a
       charge that grew with the phase error in the first converter
       (``doc/failures/loop-static-phase-offset.md``); the common-gate
       packets cut that slope from 170 to about 2.5 fC/ns.
   * - R2-2
     - An OTA offset v_os at the summing node adds (C_D + C_F + C_T) v_os per
       cycle, an error of 2 v_os / V_X (9 % for 15 mV), far outside the
       pump's 2.8 % window.
     - serious
     - OTA1 has a 6-bit offset DAC set through the comparator ``os_cmp`` and
       the converter a 5-bit C_F ratio trim. With the common-gate packets
       OTA1's offset barely reaches the ratio any more, but the common
       gates' own levels and the V_X buffer's offset do, by far more than
       the C_F trim covers; a level trim is designed, not built.
     - Lock-range run over 16 seeds (own row ``lock_range``, pending); the
       ``model`` bench prints ``clvf_error_pct``.
   * - R2-3
     - The lock detector's 2-count miss in 64-cycle windows needs about 3 %
       error, so a dead pump with the inner loop 1 % off keeps LOCK set.
     - serious
     - The lock detector keeps a running divider-minus-reference count that is
       never cleared between windows, and drops LOCK when it moves by two.
     - Logic bench case with the pump disabled (pending with the logic).
   * - R2-4
     - A new N written during band search leaves the upper band bits set for the
       old N, so the search cannot reach 4.75 GHz and LOCK never asserts.
     - serious
     - Every accepted change of N, in any enabled state, clears LOCK, opens both
       loops and restarts the band search.
     - Logic bench case writing N during each calibration state (pending with
       the logic).

3. Review of the first closed loop
==================================

The first closed loop (the transistor core around a behavioural ring and
divider, and ten cycles wholly on transistors) was read as a design review
reads it: its netlists, its benches' code and logs, and its settling waveforms
at every corner. The plan was then revised and read once more against the
specification. The rows below carry the same numbers as the plan's own record.
Rows whose bench belongs to later work name that bench and stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-11
     - Each packet's charge depends on the summing node's voltage at the end of
       its own transfer, and with 240 pF on that node and OTA1 recovering in
       about 4.5 ns the node still moves when the other packet ends. The inner
       loop then holds 10 to 13 ps of static phase error per mV of V_T away
       from balance, so the pump trims V_T with a 20 to 25 us time constant.
     - serious
     - The net charge per reference cycle must not move with the divider's
       timing: slope k at most 2.5 fC/ns within 1 ns of lock at every corner.
       Model rows are measured in an edge-by-edge model that carries the
       measured k.
     - ``model`` bench, shift run (``conv_k_fc_per_ns``, own row
       ``converter_slope``); ``model_agreement`` on the settling run's
       divider error and V_T.
   * - DR-12
     - The V_T0 taps spanned only 0.28 % of ratio while the untrimmed ratio
       error is 1.1 to 2.3 %, so lock sat 21 to 44 mV below the lowest tap.
     - serious
     - Sixteen taps over 50 mV either side of V_X, picked by the calibration.
     - ``vref`` bench (``vref_tap_step_mv``); the settling run starts from
       the tap the calibration function picks; ``cold_start`` (later work).
   * - DR-13
     - OTA1's input pair and the V_X buffer move the ratio by 2 v_os / V_X,
       12 % at one sigma, against the pump window's 2.9 %.
     - serious
     - OTA1 gets an offset DAC set through a comparator before the inner loop
       closes, and the converter a C_F ratio trim. The lock-range runs then
       showed V_X moving lock V_T 23 times its own move and the common gates'
       levels 0.36 pC a sigma, so C_F's a-plate now swings from V_X to VDD (V_X
       cancels from C_D's and C_F's packets) and a 4-bit DIV level trim, set
       from a ratio count before the C_F trim, takes up the levels' mismatch
       (``doc/failures/trim-lockrange-levels.md``).
     - Lock-range bench over 16 fixed seeds at every corner (own row
       ``lock_range``, margin at least 20 mV); ``level_trim`` run of the
       ``model`` and ``loop`` benches.
   * - DR-14
     - The V_T buffer drove V_TB with no decoupling, with 6 to 21 degrees of
       phase margin, while the converter benches added 200 pF the core lacked.
     - moderate
     - V_TB carries 200 pF and a series zero inside the core, and the
       converter benches instantiate the core's own wiring.
     - Shift run and pump spur run, both on ``clvf_core``.
   * - DR-15
     - OTA2 kept a gain of only 1.4 at a 0.45 V output at ss, so the
       monitor's high threshold could not be reached; OTA1 missed its 300 MHz
       and 3 nV/rtHz targets at ss.
     - moderate
     - OTA2 sized for its own current and range; OTA1 its own cell.
     - ``model`` bench prints ``ota2_gain_min`` over the control range and
       each OTA's bandwidth and noise at every corner.
   * - DR-16
     - The lock error paired each reference edge with the nearest divider
       edge, so a stopped or doubled divider printed a few ps; the cycles run
       started with a false divider edge; the pump spur multiplied V_T's
       ripple by the ring's gain, a path that does not exist; the model typed
       in the PFD reset, R, C1, C2 and ideal currents, and left out the
       240 pF on the summing node.
     - serious
     - Every reference interval must hold exactly one divider edge or the
       run fails; the divider is held until its first real edge; the pump
       spur is measured through pump, filter, V_T buffer, packets,
       integrators and V_CTRL; every model input comes from a bench.
     - Unit tests with a stopped and a doubled divider; pump spur run on the
       core; ``model`` bench figures for the PFD reset and the filter.
   * - DR-17
     - White noise on the summing node enters at 2 C_D per volt, like kT/C,
       and the V_X buffer's noise at 1.86 / V_X, which the jitter budget
       left out.
     - serious
     - OTA1's reference input is the buffered V_X, so V_X's noise and offset
       reach the ratio only through C_T / C_D; C_D may rise toward 40 pF.
     - ``jitter_conv_ps`` and ``jitter_ota1_ps`` with the jitter row (later
       work, pending).
   * - DR-18
     - Timing the reference packets from the reference's falling edge leaves
       a whole packet on the first integrator for half of every cycle, a -9
       to -26 dBc spur.
     - serious
     - The packets stay coincident in lock.
     - ``spur_converter`` row, measured on the core's wiring.
   * - DR-19
     - Holding the summing node within about 1 mV allows k = 40 fC/ns, which
       is DR-11 again.
     - serious
     - The 2.5 fC/ns bound is stated as a row, and OTA1 is budgeted for the
       packets' current with power kept under 20 mW.
     - Shift run (``conv_k_fc_per_ns``); ``power`` row.
   * - DR-20
     - At 0.665 V the pump window is 0.26 to 0.405 V; with a 20 mV margin
       V_T may sit only 52.5 mV from V_X, less than the untrimmed error
       needs, and the taps only preset V_T.
     - serious
     - The C_F trim (6 % either way, at most 0.4 % a step), set by the
       calibration through the real V_T buffer, places lock mid-window after
       OTA1's offset is trimmed to 1 mV.
     - Lock-range bench (own row); logic bench case with the worst seed
       (later work).
   * - DR-21
     - With k small a V_T preset error is a frequency error that only the
       outer loop removes: 3.7 to 5.3 us after a 1 mV error, far beyond a
       settling run's length.
     - serious
     - The shift run on the core's own converter, integrator and wiring must
       find the balance V_T within 0.2 mV of the loop's, and the settling run
       starts there; the model carries the slow tail.
     - Settling run prints ``settle_vt_gap_mv`` and ``settle_vt_drift_mv``;
       ``model_agreement`` on V_T.
   * - DR-22
     - A 0.5 us trim count resolves only 0.8 % of ratio, not the 0.2 % the
       tap choice needs.
     - moderate
     - A 2 us count.
     - ``cold_start`` row (later work).
   * - DR-23
     - A C_F trim wide enough for OTA1's offset at four sigma would need 48 %
       of ratio, with no port, register, step or time.
     - moderate
     - OTA1's offset is trimmed separately through its own comparator and
       DAC; the C_F trim covers only the untrimmed ratio error and buffer
       residues; ports and codes are named (``OS0``..``OS5``,
       ``CF0``..``CF4``, ``T0``..``T3``).
     - Lock-range bench; logic bench (later work).

4. Review of the corners' work
==============================

The corners' work (the level-trim converter with its delayed DIV input, the
second outer filter, the ring's noise run and the sign-off run of commit
e48277c) was read for the loop's dynamics and noise, for the benches'
measurements and for the sign-off's CPU time; one simulation checked the
converter's levels for noise. The plan was revised and read again against the
specification. Rows that the converter's redesign or the jitter estimate cover
name their bench and stand in ``signoff/pending`` until those are built. The
fixes of DR-26, DR-29, DR-31 to DR-33, DR-35 and DR-41 were built and run once
(the trial of commit a92eb0c, README section 1.1) and held back, because with
them ``inner_bandwidth`` and ``bandwidth_ratio`` missed at the calibration's
codes and the ff benches stopped. Those of DR-26 (in part), DR-29, DR-31 and
DR-41 are in this version, with the calibration's gain target moved and
loop_int's C_I1 read without OTA1's lag (DR-42,
``doc/failures/inner-bw-ss-fast-bias.md``); the others stand in
``signoff/pending`` under their own keys.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-24
     - The two packets are stopped at two different levels (DIV's at V_L by
       NMOS common gates, REF's at V_H by PMOS ones, each with its own replica
       and tap string), so neither level's noise cancels in the ratio. Each
       level tunes the output by about 22 GHz/V; ``.noise`` of the two gate
       bias nodes gives 14 to 20 nV/rtHz, 8.3 to 8.5 ps of output jitter from
       the two, against 4 ps for the whole synthesiser.
     - serious
     - Ratiometric packets: both set by one level, through devices of one
       kind, at the same instant; whatever sets one packet alone stays under
       0.5 nV/rtHz from 0.1 to 20 MHz.
     - Converter redesign: block ``.noise`` of every node that sets a packet
       at every corner, the jitter estimate by source and the ``jitter`` row
       (pending).
   * - DR-25
     - The net charge per cycle falls as the divider lags (signed local slope
       -2.9 to -3.8 fC/ns at lock), a right-half-plane pole of 116 to 193 kHz
       in the inner loop; no outer filter under 1 MHz brings the peaking
       under 2.57 dB at ff.
     - serious
     - Signed slope of the damping sign at every corner, by regulated common
       gates or a damping pump on UP/DN into SUM in the normal gear.
     - Converter redesign: a signed-slope row of the project's own beside
       ``converter_slope``; ``outer_peaking`` and ``outer_bandwidth`` (pending).
   * - DR-26
     - Both OTAs' class-AB bias (200 ns) and the common gates' bias (0.15 to
       1.2 us) hold slow memories; SUM drifts 0.5 to 0.64 mV after release
       (0.31 ps of phase a uV), which the model lacks, so the settling run at
       ss swings to -792 ps where the model swings to -251 ps.
     - serious
     - Every node that sets a packet or SUM's level settles within 20 ns.
       Tried: both OTAs' class-AB gates biased from a diode of their own
       through a few kOhm (2.5 to 3.6 ns), the common gates on 40 uA replicas
       behind 1.4 kOhm level dividers (about 2.5 ns); V_X still took 56.6 ns
       at ss and the converter decks at ff lost their operating point.
     - ``make probe`` (``tools/settle_probe.py``): the zero-error settling
       deck with every such node probed, a node over 20 ns failing it. On
       the circuits as built V_X takes 56.6 ns at ss (``no_slow_memory``
       pending). A faster V_X buffer (commit e89aa7c) reached 8.6 ns at ss,
       leaving SUM (28.6 ns) and OTA2's class-AB gate (20.6 ns) through
       OTA1's recovery from the integrators' reset, but stopped a lock-range
       seed's operating point at ff and is held back
       (``doc/failures/vx-buffer-lockrange-ff.md``, ``sum-release-ss.md``);
       ``lock_typical``, ``lock_corners``, ``model_agreement``.
   * - DR-27
     - At ss, 0.665 V and 125 C the DIV common gate ends its transfer with
       3.9 kT/q at level code 8 and 2.4 kT/q at code 13, which mismatch seeds
       pick; slope and SUM sensitivity rise three to five times for them.
     - serious
     - Every common gate keeps at least 5 kT/q at the end of its transfer at
       ss at the highest trim code that mismatch needs.
     - Converter redesign: the ss staircase and balance at the highest and
       nominal trim codes (pending).
   * - DR-28
     - OTA1's input noise reaches SUM with a gain of 1 + C_S/C_I1 (about 7),
       not the 1.5 the noise model used; with the V_X buffer as OTA1's
       reference and the offset DAC's resistor, the converter gives about
       13 ps by hand.
     - serious
     - Capacitance on SUM kept to what the transfers need; OTA1's reference
       common to both packets or VCM through a filter; the noise model takes
       the circuit's gains.
     - Jitter estimate by source: ``jitter_ota1_ps``, ``jitter_vx_ps`` and the
       rest at every corner (pending).
   * - DR-29
     - The settling run starts 0.23 to 0.70 mV off balance, the integrators
       are released with the phase step, and the converter's bias nodes start
       from a state without packets.
     - serious
     - One continuous run: release, a zero-error warm-up of three times the
       slowest memory, then the phase step; V_T's drift printed.
     - Built: the loop bench's settling run (``settle_vt_gap_mv``,
       ``settle_pump_offset_ps``); ``lock_typical``, ``lock_corners``.
   * - DR-30
     - The sign-off takes 768 CPU minutes and 110 minutes on 8 cores, close to
       CI's 120-minute cut-off before the logic and its flow join it.
     - serious
     - Bench economy (smallest deck, no repeated run, spur rows from their own
       benches, fewer runs a lock-range seed); the loop chain first. In this
       version: the staircase on ``clvf_inner``; one packet scale a bench, the
       lock V_T predicted and the seeds near the worst run, lock-range decks at
       5 ps; transients keep only their written vectors; the model bench's
       balance a run of its own and its balance and staircase at niceness 5; the duty bench
       not yielding; stalled runs retried first at 0.94 of their step, and at ff started
       where they pass; two unused loop-bench runs left out. The run of commit 0cd17e5
       took 122 minutes; the run of commit d96eb9a 104 minutes and 772 CPU minutes, against
       60 and 400 (``doc/failures/ci-time.md``, attempts 12 to 14). With the spur rows from
       block benches, the lock range's seed-scaled prediction and the warm settling run, the
       run of commit 1b39406 took 45.9 minutes and 340.8 CPU minutes (attempt 15).
     - Each bench's ``cpu_s_*`` figures and ``tools/cpu_table.py``; ``ci_time``
       in ``signoff/pending``.
   * - DR-31
     - The model's rows were fitted at integrator gain code 8 while the
       calibration picks another code (2 at tt in the sign-off run), and the
       model bench had no OTA1 offset run, so it could not run the
       calibration.
     - serious
     - The model bench runs OTA1's offset run and the calibration and fits
       every row at the picked codes; a calibration that cannot run fails
       the bench. In the trial the fit read ``inner_bandwidth`` 13.9 /
       11.2 MHz at tt / ss, because the calibration's gain target was the
       ring's local slope (3.6 GHz/V) where it counts the band's mean gain
       (5.37 GHz/V at tt). Built in this version with that target: tt picks
       code 8, ss 11. The model bench's core balance and staircase now run
       after the calibration at its C_F, level, tap and offset codes (at tt
       its balance reads 348.082 mV, the loop bench's at the same codes,
       against 356.9 mV at the nominal trims; ``signoff sim`` of the model
       bench at tt, commit a0f9623).
     - The model rows at every corner; ``blocks.balance_at_codes`` and its
       unit tests (the balance after every calibration input, at the codes'
       levels, failing without a calibration).
   * - DR-32
     - The shift staircase read its points in one direction, five cycles
       apart, so a charge drift passes for a slope; the first point was read
       inside the release transient.
     - moderate
     - The staircase goes up and back down in one run, each point the mean
       of its two readings, their difference printed.
     - ``converter_slope`` row; ``conv_stair_updown_max_fc`` printed. Run
       alone at ss (commit cb19c45): 2.37 fC/ns up and down against 2.58 in
       one direction at the same V_T (``doc/failures/shift-staircase-drift.md``).
   * - DR-33
     - The divider's count check, the PFD's gain check and the bias start
       check printed figures that no row read; every lock run uses N = 19.
     - serious
     - Each is a row of the project's own, at every corner.
     - Rows ``divider_count``, ``pfd_gain`` and ``bias_start`` at every
       corner; run alone (commit cb19c45) all three read 0 at tt, ss and ff.
   * - DR-34
     - ``lock_typical``, once met, was put back into ``signoff/pending`` after
       the converter's DIV input was slowed for the spur.
     - serious
     - A met row never returns to the pending list; the change that breaks it
       is mended first.
     - ``lock_typical`` is met again in this version and out of
       ``signoff/pending``: 5.5 ps at tt at the calibration's codes
       (sign-off run of commit 1b39406).
   * - DR-35
     - A V_T preset 0.2 mV off balance holds the divider T dV/(I_cp R), about
       20 ps, off, decaying only with C1 over microseconds.
     - serious
     - Balance within 0.05 mV of the loop's, never looser than 0.1 mV; the
       settling run prints the offset it implies beside its lock error.
     - The settling run prints the loop's own balance less the converter
       bench's (``settle_balance_gap_mv``, from its last 20 cycles through
       the staircase's signed slope and C_T's) and the offset it holds through
       the pump (``settle_balance_offset_ps``). Forced-V_T runs of the
       settling deck with no pump put the loop's own balance 0.02 to
       0.035 mV above the deck's at tt; at ss the deck reads 0.30 mV low
       (``balance_gap`` pending there). The warm-up's 0.15 mV at tt is the
       pump's answer to the release's phase, not a balance error
       (``doc/failures/loop-balance-gap.md``).
   * - DR-36
     - Two common gates carrying the two packets differ by 21 mV sigma in
       threshold, 10.6 % of ratio at a 0.2 V level, beyond what the other
       trims cover; a shared level's noise cancels only to the mismatch's
       share.
     - serious
     - A level trim with its own register and calibration step over
       +-85 mV; the shared level under 3 nV/rtHz; headroom at the extreme
       seed.
     - Lock-range row over 16 seeds; the jitter estimate with the worst
       seed's residue (pending).
   * - DR-37
     - The slope window and a 5 uA damping pump sized for a 3.5 pC packet
       leave -4 to -5 fC/ns net at a 10 pC packet.
     - serious
     - The window stated per unit of packet (-0.40 to +0.86 per us); the
       damping current a switched-capacitor copy of the packet.
     - Converter redesign: the signed-slope row; ``outer_peaking`` (pending).
   * - DR-38
     - A differential first integrator must return each side's whole packet
       every cycle; a continuous return is a level of its own, about 4.8 ps.
     - serious
     - The common mode returned by packets from the same level at the same
       instant, C_D 60 pF for the doubled kT/C; power redone.
     - Converter redesign: jitter estimate by source; ``power`` (pending).
   * - DR-39
     - 1 nV/rtHz on whatever sets one packet alone gives 0.95 ps, not 0.5.
     - moderate
     - 0.5 nV/rtHz for whatever sets one packet alone.
     - Jitter estimate by source (pending).
   * - DR-40
     - 450 CPU minutes at the measured 87 % core use take about 65 minutes on
       8 cores and 129 on 4.
     - serious
     - 400 CPU minutes for the whole sign-off.
     - Each bench's ``cpu_s_*`` figures: 340.8 CPU minutes in the sign-off
       run of commit 1b39406; ``ci_time`` in ``signoff/pending`` for CI's
       30-minute aim.
   * - DR-41
     - A warm-up shorter than the inner loop's own slowest mode (about 38 ns)
       leaves 84 to 124 ps of the release transient at the step, which a
       model started at the step lacks.
     - moderate
     - The model runs from the same release with the same presets, warm-up
       and phase step.
     - Built: ``model_agreement`` 9.4 / 83.1 / 2.2 % at tt / ss / ff at the
       calibration's codes (sign-off run of commit 1b39406).
   * - DR-42
     - The inner loop meets 15 MHz at -15 % gain only at exactly a 60 MHz
       ripple pole and 2 ns delay; the smaller capacitance on SUM removes
       OTA1's lag that lifted the corners' work to 22 MHz.
     - moderate
     - -3 dB 20 MHz at nominal gain with the ripple pole and delay as built,
       15 to 25 MHz over +-15 % gain.
     - ``inner_bandwidth`` at the calibration's codes: 23.1 / 16.8 /
       22.8 MHz at tt / ss / ff at codes 8 / 11 / 7 (sign-off run of commit
       1b39406); at ss
       the inner loop's phase margin falls to 25 degrees (``inner_margin``
       in ``signoff/pending``).

5. Review of the sign-off's CPU work
====================================

The landed netlists, benches, RTL and model were read against the specification, once for the
analog loop and once for the logic, with the runs each finding needed: block ``.noise`` at tt
and ss through the loop model's transfers, settling runs at ss from the sign-off run's first
segment with and without a damping pump, and cocotb cases around the logic's stand-in. The
plan's fourth revision carries the fixes; a second reading of it against the specification
added DR-53 to DR-57. No limit was eased. The logic is built and tested (``rtl/``, ``make
logic-test``); its rows here (DR-43 to DR-47, DR-56 and the band step of DR-57) are repairs to
it, not made yet: each names the logic bench case that will cover it and stands in
``signoff/pending`` (``logic_repairs``); so do the front end's noise rows (``front_end_noise``), whose redesign
starts from the jitter estimate below. The figures of this section come from the runs named
in them: ``make loop`` and ``make model`` at one corner each on commit 3c347c2 (schematic block
runs; the model fitted to them), outside sign-off; the sign-off run of commit 78eabbf, on the
same circuits, printed the same figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-43
     - The reference stops during calibration: the watchdog is armed only while the pump
       runs, so a count window across the stop counts divider edges alone; the band search
       keeps a wrong band, the level and ratio counts pick end codes and V_T rails, the gain
       counts report a false error, none with a STATUS error.
     - serious
     - The reference watched in every state after the bias; a loss restarts the calibration
       at the band search; every count bounded; a lock time-out with its own error code.
     - Logic bench cases: the reference stopping in each calibration step (pending,
       ``logic_repairs``).
   * - DR-44
     - The APB registers run on the reference clock with PREADY tied high: with the reference
       stopped a write is lost with no error and STATUS reads LOCK = 1 while the pin is 0.
     - serious
     - Registers on PCLK with PRESETn; CTRL handed to the reference domain by a handshake;
       STATUS.LOCK from the pin's own signal.
     - Logic bench case: APB at 100 MHz with the reference stopped and running (pending).
   * - DR-45
     - A loss of lock after calibration is neither recorded nor recovered: a +10 % ring drift
       over 100 us takes LOCK low for good with no error while V_CTRL is still in range; the
       band rule parks V_CTRL up to 6 % under mid.
     - serious
     - A sticky loss-of-lock bit; a band step and relock when ctrl_lo or ctrl_hi persists; the
       band nearest mid-range, in the RTL and the calibration model alike.
     - Logic bench case: ring drift of 10 % over 100 us after lock (pending).
   * - DR-46
     - The analog control pins are decoded combinationally from the state register; a decode
       glitch can reach PRE or PLLEN.
     - moderate
     - Every analog control pin from a flip-flop.
     - The RTL read against the rule; the reset test (pending).
   * - DR-47
     - The reference domain leaves reset asynchronously.
     - moderate
     - Reset released through a synchroniser on the reference clock.
     - Reset test (pending).
   * - DR-48
     - Jitter by source, estimated from block ``.noise`` and the loop model: 16.6 ps at tt and
       23.3 ps at ss against 4 ps. A volt at OTA1's input reaches the output in band as
       2 pi N (C_S + C_I1) / Q_D, about 10 krad/V; OTA1's offset DAC, OTA1, the V_X buffer as
       its reference and the two levels lead.
     - serious
     - The front end's noise gain lowered, OTA1 low-noise with a trim that carries no
       standing current through a resistor at its input, OTA1's reference on filtered VCM,
       the levels ratiometric; 8 nV/rtHz at v1 for a 2 ps share.
     - Built: the jitter estimate by source at every corner (``jitter_ps`` and
       ``jitter_<source>_ps``), each source from a block run at its injection point and gain
       (``noise_front``, ``noise_packet``, ``noise_outer``, ``ring_noise``). On the circuits
       as built it gives 21.9 ps at ss and 12.5 ps at ff (``make model``), far over 4 ps:
       the front end's redesign starts from it (``doc/failures/jitter-estimate-as-built.md``;
       ``jitter`` and ``front_end_noise`` pending).
   * - DR-49
     - At ss the transistor settling run runs away after the release (-671 ps at cycle 34,
       64.2 ps over the last 20 of 110 cycles); presetting V_T by the printed balance gap makes
       it worse; a damping pump fed from the bias gives 12.8 to 30.3 ps at 0.7 to 0.4 % of
       f_ref Q_D but, sized at ss, 9.9 uA at ff.
     - serious
     - The damping pump at about 0.6 % of f_ref Q_D as a switched-capacitor copy of the
       packet, in the normal gear only; the settling run's length from the model's settling
       time at the corner, at least 20 cycles past it.
     - Built: ``spice/dpbias.sp`` and a cpump into SUM on a detector of its own (clvf_core);
       the ``dpump`` block run; the settling run's length from the fitted model
       (``loop.run_length``). ``make loop`` at each corner: ``lock_error_ps`` 5.0 / 13.3 /
       1.0 ps at tt / ss / ff over the last 20 of 110 / 124 / 110 cycles (the model's
       settling 35 / 84 / 26 cycles), ``model_error_pct`` 9.3 / 73.7 / 2.4 %; the model's
       ``outer_peaking_db`` 0.00 / 0.01 / 0.00 dB (``make model``). ``lock_corners`` is met;
       ``model_agreement`` stands pending at ss.
   * - DR-50
     - The model's noise module gave OTA1 a gain of 1 + C_D/C_I1, fed V_X in at V_T, had no
       level source and took the reference, PFD and output floors from no bench.
     - serious
     - Each source at the circuit's injection point and gain, from a block bench at the
       corner; a source whose bench did not run fails the estimate.
     - Built: ``model/noise.py`` (sources and injection points), its known-answer tests
       (``tests/unit/test_model_noise.py``), and the three noise benches' tests.
   * - DR-51
     - ``settle_balance_gap_mv`` has the wrong sign for a preset: V_T and C1 preset by its
       +0.297 mV at ss raised the lock error from 64.2 to 94.7 ps, while the README and the
       pending list booked about 30 ps of the ss error to it.
     - moderate
     - Its sign checked against forced-V_T runs; not used as a preset until then; the
       documents corrected.
     - No preset uses the gap. ``make forced-vt`` (``tools/forced_vt.py``): two forced-V_T
       runs of the settling deck at ss (PLLEN = 0, 359.489 and 359.727 mV, 100 cycles,
       schematic) beside the gap ``make loop`` printed there, +0.238 mV: they put the inner
       loop's own balance +0.51 mV above the deck's (+0.58 mV with C_T's slope held), the
       same sign, the size not pinned because the forced runs hold 380 to 440 ps of error.
       The README and the pending list no longer book the ss error to the gap: it is the
       release transient's (``balance_gap`` in ``signoff/pending``).
   * - DR-52
     - No row reads OTA1's noise, the largest jitter term.
     - moderate
     - The jitter rows by source; OTA1's input noise printed beside its share.
     - Built: ``jitter_ota1_ps`` beside ``jitter_ota1_input_nv_rthz`` (10.7 nV/rtHz at 1 MHz
       at ss, its devices and offset trim together).
   * - DR-53
     - The damping pump at 0.5 % adds +1.25 per us at every corner while the converter's row
       allowed -0.40 to +0.86 per us: a converter at zero slope would sit at +1.25 per us net
       and 0.42 MHz of outer bandwidth.
     - serious
     - The window holds the net slope; the damping current set from the converter's measured
       slope and following the packet; the pump off whenever the outer loop is open.
     - Built: the own row ``net_signed_slope`` (``net_slope_per_us``): +0.78 per us at ss and
       +0.41 at ff (``make model``); DPEN = PLLEN and not GEAR in dpbias; the ``dpump`` run
       checks DPEN in each state.
   * - DR-54
     - The ss jitter budget of 3.5 ps misses on figures on record (ring 2.2, filter R 1.33,
       kT/C 2.05 to 2.51 ps).
     - serious
     - Rebudget to 3.7 ps at ss; the 3 ps stretch stated out of reach.
     - The jitter estimate by source: ring 2.24, filter R 1.56, kT/C 4.46 ps at ss on the
       circuits as built (``make model``); ``front_end_noise`` pending.
   * - DR-55
     - The buffers are sized for C_D = 20 pF: at 60 pF the packets draw 6 mA from V_X and C_T
       0.4 mA from the V_T buffer.
     - serious
     - Both ratings and their decoupling scaled with C_D.
     - ``vx_sag_mv`` and the V_T buffer's load run at the new C_D, with the converter's
       redesign (pending, ``front_end_noise``).
   * - DR-56
     - "PREADY low until the hand-over completes" with no time-out hangs the bus when the
       reference is stopped or not yet started.
     - serious
     - A time-out of about 32 PCLK cycles ends the transfer with PSLVERR; a
       reference-present bit readable on PCLK.
     - Logic bench case: APB with the reference stopped and before it starts (pending).
   * - DR-57
     - The front-end budget gives no gain to design to (C_S at most about 2 C_I1, C_I1/Q_D
       under 11 per volt); the band step after lock has no limit at band 31.
     - serious
     - Targets stated for the front end; SUM's bump checked against the slope window and
       5 kT/q of headroom; the band step saturates at the end bands with an error code.
     - The front end's gain printed (``front_end_gain_krad_per_v``) with the jitter
       estimate; logic bench case at band 31 (both pending).
   * - DR-58
     - Band and trims held from start-up: with slow or fast transistors a temperature move
       across the range, or a supply move when fast and hot, leaves LOCK low for good, no error.
     - serious
     - Relock, DR-45.
     - ``logic_repairs`` (pending).
