Design review
=============

The plan was reviewed before any design work, by reading and hand calculation, and a second reading
of the plan added three more cases. Each row gives the failing case, its severity, what was done about
it, and the test or run that covers it. A run named "later" is not built yet and stands on the
pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Q3 fed from inside the PTAT network carries an exactly PTAT current, so m = 1 and the
       curvature weight is infinite.
     - blocking
     - A V-I loop forces VREF_core across RF and M4 copies that current into Q3, so m is near 0.
     - ``make fit`` (refuses abs(1 - m) < 0.5), the pytest case of a PTAT-fed junction, the tempco
       bench beside the project row box_tc_r3_open.
   * - R2
     - Offset binary around 16 reaches only +15 steps, so a 0.52 mV step falls short of 8 mV.
     - blocking
     - A 0.60 mV step, reaching -9.6 and +9.0 mV.
     - The trim bench at codes 0 and 31 at every corner.
   * - R3
     - With 6 cycles a bit, each decision used the previous comparison.
     - serious
     - 8 cycles a bit, latch and synchronisers cleared in reset.
     - The logic bench, every balance point from -1.5 to 32.5; the code printed by the startup bench.
   * - R4
     - en and rst_n acted only through the synchroniser, so short pulses and a stopped clock were missed.
     - serious
     - Reset asserted at once from either pin, released through two flops; pd follows the asynchronous
       signal.
     - The logic bench (no clock, stopped clock, 50 ns, 150 ns and 1 us pulses at several phases).
       The whole-circuit run with a 150 ns pulse in ready comes later.
   * - R5
     - The injector fought the VG pull-up in reset, a crowbar of tens of microamperes.
     - serious
     - The injector is disarmed in reset, and its arm device cuts its stack.
     - The project row supply_current_off (powerdown bench, ff_hot), 0.09 uA in ``signoff sim`` at
       ff_hot.
   * - R6
     - The core's noise at 10 kHz was about 380 nV/rtHz against 250.
     - blocking
     - R_filt (about 10 MOhm) and C_filt (10 pF) inside the IP, bypassed until ready.
     - The noise bench at every corner, with each res_xhigh_po body added and printed.
   * - R7
     - The DAC step moved 8% with temperature, which a trimmed die carries into its box coefficient.
     - serious
     - The input pair in weak inversion on a PTAT tail, and the DAC on a flat current.
     - The trim bench's step at -40, 27 and 85 C; the project rows box_tc_offset_p8 and box_tc_offset_n8.
   * - R8
     - Supply rejection sat at the limit with the mirror gates loading VG.
     - serious
     - abs(A(1 kHz)) of 3600 or more, M1 to M3 with L of 8 um.
     - The psrr bench at every corner.
   * - S1
     - An OTA offset reaches VREF with a gain near 16 to 21, not 10, so an 8 mV die trimmed with a 4%
       step drift can exceed 40 ppm/C, and a 5 mV check passes.
     - serious
     - Held: an offset forced inside the OTA at tt moves VREF by -15.3 mV per mV. The step's tolerance
       over temperature is 2%, and the box coefficient is checked with +8 and -8 mV forced on the OTA's
       input pair. The trim bench shows a step 6.7% larger at -40 C than at 27 C, so the row is still
       open.
     - The project rows box_tc_offset_p8 and box_tc_offset_n8 at every corner.
   * - S2
     - The 10 MOhm output cannot feed a switched-capacitor reference input: 60 nA of average charge
       drops 0.6 V across R_filt.
     - serious
     - Held: 60 nA drawn from vref at tt moves it from 1.15 V to 0.54 V (operating point). Not built
       yet: a low-noise unity-gain buffer after the filter is the planned fix.
     - Later, with a switched-capacitor load in the start-up bench.
   * - S3
     - The output filter can hide an unsettled core, because vref moves slowly once the bypass opens.
     - serious
     - Held at ss_cold, where the search runs on an unsettled core and vref ends 15 mV from its
       final value. The start-up bench takes the final value from VREF_core at the end of the run,
       where no DC current flows in R_filt, and prints VREF_core's drift over the last 10 us.
     - The startup bench. The runs with +8 and -8 mV forced come later.

Review of the first landing
---------------------------

The first landing was read block by block and its sign-off run repeated, with mismatch switched on in one block
at a time and the search's inner nodes saved. A third reading then checked the revised plan by hand and added
V1 to V3. Figures below are from the CI run of 2026-12-25 on 1f79410, on the extracted core with the other blocks
as schematics, or from the runs that doc/notes names.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The search stopped near code 16 whatever the offset, because X1 integrated in open loop and each
       trial started where the last had left it.
     - blocking
     - Each trial runs closed at its own code (two cycles at the previous code while its decision comes
       through the synchroniser, ten at the new one), then four open with the strobe in the last.
     - The project row search_code_error (offsets of -7.8 to +7.8 mV at every corner); the mismatch bench
       prints the chosen and the ideal code of each sample; the logic bench.
   * - L2
     - Start-up ran VREF_core to the rail (1.55 V at ss_cold through the search, 1.70 V at tt, 1.87 V at
       ff_hot), and at ss_cold the search ran on it and chose code 0.
     - blocking
     - Settle is 64 cycles. The cause was the OTA waking 3.6 to 7.6 us after the injector had pulled VG to
       ground. The injector is now a clamp that only stops VG rising above a replica of M1's gate, and a
       bias start wakes nbias and pbias with it, so VREF_core no longer rails (peak 23.7 mV at tt,
       -19.8 at ss_cold, 30.1 at ff_hot in the CI run). It approaches from below and is 35.4 mV low at ss_cold
       and 1.48 mV at tt where the search begins, after four rounds of attempts (doc/notes/startup-ota-wake.md). The
       logic waits 32 cycles after the search before ready, so the filter takes a settled VREF_core
       (doc/notes/resettle-filter-capture.md).
     - startup (met at every corner and both ramps, 36.04 us), startup_peak, startup_offset_p8 and
       startup_offset_n8 (met); startup_settled (open at tt and ss_cold).
   * - L3
     - The DAC step drifted 6.7% over temperature, which G carries into a trimmed die's box coefficient.
     - serious
     - The drift came from the units, not the input pair: narrow 0.42/8 strings on vgf copied MF's 2/8 device
       with a ratio that fell 12 to 24% from -40 to 85 C. The units now hang on a mirror of one MF copy, so
       they follow IF within 0.4% (doc/notes/dac-unit-copy.md), and a zero at vgf keeps the V-I loop's margin
       once their gates left it (doc/notes/vi-zero.md). The step holds within 1.31% and 1.33% at tt and
       ss_cold in the CI run. At ff_hot it drifts 2.14%, from the pair's gm, after ten recorded attempts in three passes
       (doc/notes/dac-gm-tracking.md). The flat step also removed a slope that the drifting one had lent the
       core at its typical code, so tt rose from 7.4 to 13.2 ppm/C.
     - box_tc_offset_p8 and box_tc_offset_n8 (met at every corner), trim_range, search_code_error;
       trim_step_drift (open at ff_hot).
   * - L4
     - A charge-drawing ADC input pulls VREF from 1.15 to 0.54 V through R_filt.
     - serious
     - A telescopic cascode follower after the filter, 7.4 uA of tail, C_out of 19.7 pF.
     - The project rows vref_sc_error and vref_sc_kick (0.69 and 0.14 mV at tt), buffer_phase_margin
       and buffer_phase_margin_load; the startup bench carries the switched-capacitor load.
   * - L5
     - Noise at ff_hot left no room for the buffer.
     - serious
     - C_filt of 30 pF; the buffer's input pair is sized for noise. R_filt was later doubled for supply rejection.
     - noise_10k at every corner: 45.8, 39.2 and 57.7 nV/rtHz, under the 120 stretch.
   * - L6
     - VG drooped 25 mV over the 8 us open search at ff_hot.
     - serious
     - The loop is open only 0.8 us a trial (L1's fix), VG is restored in every closed phase, and the hold
       switches are 0.35 um long, because 0.15 um ones leaked 30 nA at ff_hot.
     - The project row hold_droop at every corner: -0.88, -0.86 and -0.85 mV at tt, ss_cold and ff_hot.
   * - L7
     - A 6.5 mV step at -40 C in the ff_hot sweep.
     - serious
     - A real state: at ff, 1.98 V, -40 C the sense's trip sat at the running core's own VREF_core and
       half turned the injector on. The injector now lets go only when VREF_core is above its trip and a
       copy of M1's current shows the core running, and the trip sits at 0.43 to 0.62 V.
     - The tempco bench at ff_hot: 21.64 ppm/C, with the -40 C point on the curve.
   * - L8
     - 5 of 60 mismatch runs gave no value.
     - serious
     - Held points start from every node of the corner's solution, a point still false inside R_filt or
       an overflow is solved again 0.01 K away, and the comparator bench starts from the closed loop's
       full node set (doc/notes/filter-false-point.md, doc/notes/latch-offset-bench.md).
     - vref_sigma and comparator_offset_mismatch with all 30 samples.
   * - L9
     - Smaller items: fitted counts not in the core, the OTA's 27 uA, benches with B-sources, no margin rows
       for the V-I loop and the buffer.
     - minor
     - The fitted counts were tried and give 107 ppm/C at tt, because the fit assumes a flat current in
       Q3 (doc/notes/third-junction-current.md); the first-cut counts stay. The trim and comparator
       benches run on the whole analog part with held codes. The V-I loop's margin is a row, and every
       schematic carries estimated wire loads, except the core, which is drawn and simulated extracted.
     - trim_range, comparator_offset, vi_phase_margin; supply_current.
   * - L10
     - The correction removed only half of the bow (1.21 mV at tt).
     - serious
     - Found: the two R3 carry up to 1.2 uA of Q3's 7 uA, so Q3's current has an exponent of 0.38 and a
       larger W defeats itself. A follower on the R3 pair brings it to 0.08 mV on the schematic but upsets the
       start-up, so it is not in. 1.04 mV at tt in the CI run of 2026-12-25.
     - The stretch rows bow and bow_r3_open (tempco and tempco_r3_open).
   * - V1
     - Restoring X1 from a sampled copy is charge sharing.
     - blocking
     - No restore: each trial's closed phase puts X1 at its balance (L1's fix).
     - search_code_error.
   * - V2
     - A DAC step taken from VREF_core changes between search and operation.
     - serious
     - Each trial runs the core at its own code, so the decision sees the step of the trimmed die.
     - search_code_error, judged on the held operating points.
   * - V3
     - The supply budget rested on an unsized cut of the OTA.
     - serious
     - The OTA's second stage runs at 6 uA instead of 13.5, with a nulling resistor of one unit to keep
       the margin; the IP draws 68.9 uA at tt with the buffer in.
     - supply_current (68.9 uA), phase_margin (56.4, 59.8, 59.5 deg) and psrr_1k (75.3, 65.6, 77.6 dB).

Changes made during the first cut
---------------------------------

Three changes were made to the blocks while the whole circuit was brought up at typical. They have not had a
review of their own yet.

- The OTA takes its bias from VG on the mirror's side of the net, through a port of its own (vgb), and its
  cascode bias no longer depends on pbias, which held the bias off at start-up.
- The OTA's second stage has a source limit on pbias, so an unbiased OTA cannot hold VG against the injector.
- The injector's sense trips at 0.86 to 0.98 V instead of about 0.5 V, above the low states of the core that
  operating points found at cold temperatures. Its pull-up draws 78 to 220 nA once the core runs.

Changes made at the crossings
-----------------------------

Two changes came from the crossings of the operating ranges (doc/crossings.md). They have not had a review of
their own yet.

- MF is two units, with M4 and the DAC's unit strings scaled with it, because with ss devices, low resistors, -40 C
  and 1.62 V a single unit ran VGF down to 63 mV and the V-I loop lost its gain (doc/notes/vi-headroom.md).
- R_filt is 28 units (about 20.6 MOhm) instead of 14, so the filter's pole sits near 0.26 kHz. With ff devices,
  low resistors, 85 C and 1.62 V the rejection at 1 kHz was 44.3 dB, because M3 works at half the VSD of M1 and M2
  and the core loop cannot cancel their different output conductances (doc/notes/rejection-fast-low-supply.md).
  The same crossing now gives 48.5 dB.

Review of the drawn-core landing
--------------------------------

The landing of the corners, mismatch and drawn core was read block by block and its CI repeated on a clean
clone with an empty HOME. It found five cases, D1 to D5, and D6 was added later. Figures below are from the CI
run of 2026-12-26 on cbc96eb, on the extracted core with the other blocks as schematics, unless a row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The benches' run times added up to about 12,900 s, 30 minutes of wall time on 8 cores, so a CI machine
       of 2 cores would need most of the 2 hours that a landing has before the model, the flow and the planted
       faults are added.
     - serious
     - Measured first (doc/notes/ci-bench-time.md, scripts/bench_times.py). Held codes and sweep points start
       from the nodes of their nearest solved neighbour, so almost none falls back to the 6 ms transient. The
       clock starts at reset release, the whole-circuit transients solve with KLU, the switched-capacitor bench
       takes 10 ns steps between its edges, and the start-up runs with an offset forced give the code error and
       the box coefficient of their own search. The sweeps no longer take in points that stopped low in the
       transient fallback, which moves box_tc at ff_hot from 21.64 to 28.03 ppm/C. The search and start-up
       runs then fed the logic a digital clock with a time point on each rising edge and took a 30 ns largest
       step, the first held code of a run starts from the run's own last point, and the comparator's bisection
       skips the window's ends unless it needs them. The run of c90da36 took 7,534 s of bench time and 1,079 s
       of CI wall time on 8 cores, with every figure as before.
     - The CI wall time that .ci/run prints and the sum of bench times from the same run, both in the README.
   * - D2
     - The search rounded down: 19 of 30 mismatch samples and 6 of 15 code-error runs chose the code below the
       ideal one, none above.
     - minor
     - A half unit sits on dacp in closed loop and is taken off it through each open phase by a logic output of
       its own (half), with a fixed unit on dacn to balance it, so each trial is decided as if its code were
       half a step lower. A first version that put the unit on dacn moved decisions by only 0.38 code, because
       the dacn mirror lags (doc/notes/search-rounding.md). The comparator bench holds half low, so it still
       gives the latch's own offset.
     - search_code_error, search_code_error_p8 and search_code_error_n8 at every corner, and the mismatch
       bench's chosen and ideal codes with the signed error. All 30 samples and the nine runs at the inner
       offsets chose the ideal code; with +8 mV forced the start-up runs at tt and ss_cold chose one above it
       (balance at 3.32 and 3.21).
   * - D3
     - Q1 sat one pitch (6.44 um) left of the centroid of the eight Q2 units, where Q_out was.
     - minor
     - Q1 on the middle unit of the middle row, Q_out to its left and Q3 to its right; the drawn core passes DRC
       in both decks and LVS with 121 devices, and the planted fault is still caught
       (doc/notes/core-q1-centroid.md).
     - The drawn core's own sign-off (signoff/core.toml), and box_tc and psrr_1k on the new extraction.
   * - D4
     - Margins that hold but are thin: the supply current, a clock 10% slow against the 40 us start-up,
       box_tc_offset_n8 at ff_hot, and the estimate of vref_sigma from 30 samples.
     - note
     - No repair yet. The supply current is 67.6 uA, box_tc_offset_n8 at ff_hot 39.03 ppm/C, and vref_sigma
       2.84 mV now that the search rounds to the nearest code.
     - supply_current, startup, box_tc_offset_n8 and vref_sigma, each met, so no pending row carries them; the
       datasheet will state the clock tolerance that the start-up figure assumes.
   * - D5
     - VREF_core is short of its value where the search begins, 33.4 mV at ss_cold.
     - note
     - Four recorded rounds (doc/notes/startup-ota-wake.md). Opening the bypass through the search is an option
       still to try.
     - startup_settled, open on signoff/pending.
   * - D6
     - ngspice drops the tc1 and tc2 of res_xhigh_po's body. With them restored, the box coefficient fails the
       specification's 40 ppm/C at every corner.
     - serious
     - None yet. The datasheet and README say so.
     - No project bench.
