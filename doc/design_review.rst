Design review table
===================

Every failing case found by review in SOLWAY-LADDER: R1 to R11 from the review of the plan
(three reviewers, by reading, before any circuit), C1 to C4 from the second review of the
plan, R12 to R22 from the review of the first whole circuit, and C5 from a run of the drawn
filter. Each row gives the case, its severity, the fix (or the reason for none) and the
bench, row or run that covers it. The figures themselves are in README.md (results by corner,
with the run that made them); a row here says only whether the covering check is met or still
open, and open items stand in signoff/pending.

Severity: *high* means the filter or its test mode would not meet a locked row, *medium* that
a row would pass with little or no margin or for the wrong reason, *low* a budget or
bookkeeping error.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 33 25

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - Each output carries half of I_X1 - I_X2, so with the capacitors sized for G = Kp dVc
       every integrator runs at half speed (fc 2.15 MHz, outside the trim).
     - high
     - G defined per output terminal (50 uS); floating capacitors halved, device capacitance
       counted in.
     - gm bench (G per terminal into a floating load); trim bench fc_raw_mhz at code 16.
   * - R2
     - Power from a fixed vc2 at the supply: 3.45 mW, no margin to 3.6 mW.
     - medium
     - vc2 regulated from the replica; each transconductor budgeted from the cell equation.
     - power row at tt; the per-block currents of the same run (README).
   * - R3
     - Headroom at slow: the vc1-side devices leave triode at the gate peak.
     - high
     - 75 mV a side, dVc bounded at the trimmed code, vcm = 0.225 vdd.
     - gm bench: triode_margin_mv over a 150 mV-peak input, biased from bias_gen at the
       trimmed code (R13).
   * - R4
     - ss, 85 C, 1.08 V is the binding case for dVc and was not a corner.
     - high
     - Corner slow_hot added; W/L sized so dVc <= 0.25 V there.
     - every row at slow_hot; gm bench triode margin there.
   * - R5
     - A plain common-source cascode amplifier cannot bias at ss.
     - high
     - Current-mirror amplifier; cascodes in their own n-wells tied to X.
     - gm bench sat_margin_mv and peak_db; loops bench, cascode loops at every corner.
   * - R6
     - The test oscillator is limited by the cells that set its frequency, and does not
       start where the loss exceeds G/8.
     - high
     - neg_gm, a cross-coupled pair with a limited tail beside a diode pair.
     - testmode bench: neg_gm against the loss, settled amplitude, start_us and ratio at the
       four corners (R19).
   * - R7
     - Test mode takes G_s's gates off n1 (f0 rises 2-2.7 % against fc).
     - high
     - The mux puts an equal dummy load on n1 in test mode (gates and the phase-lead MIM).
     - testmode bench: n1's capacitance in both modes, within 1 %.
   * - R8
     - Sampling osc with the 8 MHz clock counts the alias; a stale code when osc is dead.
     - high
     - Counter clocked by osc, synchronised window, asynchronous clears, saturating.
     - testmode bench: code against 32 x f_osc; tests/test_tm_counter.py through d_cosim.
   * - R9
     - The testmode bench passes a dead oscillator.
     - high
     - Figures only when valid rose and the amplitude passes the locked gate; comparator
       hysteresis 10-20 mV; 60 us transient.
     - tests/test_oscmeas.py and tests/test_testmode.py (a signal that never grows, valid
       never rising); the gate on the start signal's own rms at n1 (R20).
   * - R10
     - CI time over budget (350 core-minutes against 240).
     - low
     - Per-bench time budgets; mc at most a minute a sample; testmode at most 12 a corner.
     - .ci/run prints its wall time; README lists each bench's minutes from that run.
   * - R11
     - rppd's tc2 makes the 85 C drift 1.12 %, not 0.99 %.
     - low
     - fc budget line +-1.2 %.
     - trim row at slow_hot and fast (85 C), code held from 27 C.
   * - C1
     - Regulated-cascode ringing is invisible to gm peaking: a loop with ten degrees of
       margin raises \|Gm\| at 100 MHz by well under 1 dB.
     - high
     - Both cascode loops broken at the amplifier output (double injection, encirclements
       counted) in a loaded cell biased as in the filter.
     - loops bench (loops_pm), gm.peak_db kept.
   * - C2
     - Common-mode coupling between integrators is left out of a node-by-node CMFB bench:
       the triode cell passes input common mode on, and neighbours form loops of their own.
     - high
     - Each of the five loops broken in the whole filter with its neighbours connected;
       joint same-sign and alternating-sign modes; a common-mode step on the whole filter.
     - cmfb bench (cmfb_pm, least over single and joint modes; ring and settling printed).
   * - C3
     - A second test-mode measurement could return the first one's result.
     - high
     - code, valid and the window clear while tm_en is low; the osc-domain counter clears
       at each start.
     - tests/test_tm_counter.py: two measurements, the second with osc stopped, reads 0.
   * - C4
     - Sixteen steps of at most 2 % below code 16 cannot reach k = 0.70; no row measured the
       span.
     - medium
     - Geometric steps of 2.300 % below and 1.816 % above code 16 (k = 0.695 to 1.310, so the
       servo's error at the ends still leaves 0.70-1.30); quantisation +-1.15 %.
     - rows trim_span_low and trim_span_high (loops bench k0, k31, in the whole filter).
   * - R12
     - Fixed X sinks: the cascodes carry what the cell leaves over, down to 1.3 uA over the
       tone at slow and off in a mismatch sample; the shared loops run out of range at
       slow_hot and at fast, code 31.
     - high
     - A quarter-width common-mode replica of the triode cell sets the X, output and trim
       sinks through a mirror, so they track the cell at every dVc and input level.
     - trim bench cascode_min_ua (least cascode current of the eleven cells over the THD
       tone) at every corner; loops bench at fast, code 31.
   * - R13
     - The gm and cascode-loop benches biased their cell from ideal sources; in the filter
       the triode margin at slow was negative.
     - high
     - The gm bench and the loops bench's cascode cases take every bias from bias_gen and its
       replica at the trimmed code; the headroom figures come from bench copies of the cell's
       devices. Open: the vc1 regulator's copy device still runs below the cells' current
       density, and at slow and slow_hot, code 26, the vc1-side devices leave triode by about
       7 mV at the input's peak; in the whole filter at slow vc1 also sits about 30 mV under
       its reference, as the pass device's driver leaves saturation.
     - gm bench triode_margin_mv and sat_margin_mv at every corner.
   * - R14
     - The servo reads the replica's own offset as part of G V0: dVc spread 63.6 to 110 mV.
     - medium
     - Tracking sinks in the replica as in every cell (the replica stays the drawn cell).
     - mc_dvc_spread (stretch row) over the 30 samples at slow.
   * - R15
     - The regulated-cascode amplifiers dominate offset and noise.
     - high
     - 8/2 pair in each amplifier; X sinks on the replica mirror.
     - mc_offset, mc_offset_mean and mc_offset_3sigma at slow; noise (stretch).
   * - R16
     - A mismatch sample solved from the nominal's power-up state is scored as working even
       when its own power-up latches.
     - high
     - Each sample powers up on its own; one that does not reach the working state fails.
     - mc bench (scripts/mc.py).
   * - R17
     - cmfb_pm took the single-node breaks only, at code 16.
     - medium
     - The row takes the least over single and joint modes, at each corner's trimmed code.
       Of the shared path's breaks the joint alternating-sign mode is the least; with the
       drawn cell's wiring on the replica path it fell under 50 deg at fast, so the shared
       integrator's MIM went from 0.4 to 0.8 pF. Outside CI it meets at the five crossings.
     - cmfb bench; `make crossings`.
   * - R18
     - The test-mode oscillation sits 4.8 % below fc: the cells' excess phase peaks the band
       edge while the resonator is first-order blind to it.
     - high
     - A phase-lead MIM from each input gate to the X node it drives (a MIM from input to
       output cancels between the two cells of a node pair); node MIMs less the lead MIMs.
       Open: on the extracted cell the oscillation sits 3.2 % under fc at three corners (the
       row is met, the 2 % aim is not).
     - testmode_ratio at the four corners; atten_8m6 rechecked.
   * - R19
     - neg_gm falls below the resonator's loss at slow_hot.
     - high
     - neg_gm resized; the loss brought down by the tracking sinks at low density.
     - testmode bench g_neg_us against g_loss_us, amplitude a side, at the four corners.
   * - R20
     - The amplitude gate was taken against the circuit's whole .noise.
     - high
     - A seeded start signal at a fixed fraction of the .noise estimate; the gate on its own
       rms at n1 with neg_gm off; the amplitude over the .noise estimate printed beside it.
     - testmode bench; tests/test_testmode.py.
   * - R21
     - The testmode transient stopped at slow ("timestep too small").
     - high
     - The transient no longer stops; at slow every static operating point fell back to
       ngspice's transient op and the bench passed signoff's time-out. Each operating point
       now starts from the corner's power-up state (the test-mode ones from a power-up with
       the test switches closed) and is still judged live, and the configuration doubles the
       tools' time-out for the bench at slow on the extracted cell. See notes/failures.md.
     - testmode bench at slow (testmode_start, testmode_ratio).
   * - R22
     - Power-up at tt, -20 C settled into an alternating common-mode relaxation; the input
       common-mode range was not stated.
     - high
     - The tracking sinks take the current away with the cell, so a high node no longer
       drags the next to 0 V. The input common-mode range is in README's port table.
     - row startup_temp (tt at -20 C and 85 C); startup at the four corners.
   * - C5
     - Each node's whole common-mode loop, broken at its cells' sense gates, had 36 deg at fast
       (node 3): the cells pass their input common mode on.
     - high
     - Replica 8 % wider, an offload on d.
     - cmfb bench: pm_sense1 to pm_sense5 in cmfb_pm.
