# SOLWAY-LADDER review table

The findings R1 to R11 of the plan's design review (three reviewers by reading, before any
circuit), each with the test or run that shows it in this project and its state. "Met" gives
the figure and the run; "pending" says why. Figures are schematic (no layout is drawn yet).
The CI run named below is `bash .ci/run` on a clean clone: `signoff run signoff/solway.toml`
over the corners tt, slow, slow_hot and fast (the run of 2026-12-24, 05:22 UTC, which README.md's tables come from).

| # | finding (title) | test or run that shows it | state |
|---|---|---|---|
| R1 | Factor of 2: G per output terminal and the halved capacitors | gm bench: G per terminal into a floating load; trim bench: fc_raw_mhz (code 16) at tt | met: G = 50.01 uS at tt (plan 50 uS +-5 %); fc_raw 4.538 MHz at tt, +5.5 % (within +-10 %); node capacitors sized for 1.144 / 2.994 / 3.701 pF with device capacitance counted |
| R2 | Power from the cell equation, <= 130 uA a transconductor | power bench at tt with each block's current from the same run (README, "Current of each block") | met: 2.169 mW (plan 2.6, limit 3.6); 122.2 uA a transconductor, out_buffer 297.3 uA, comparator 12.8 uA, bias_gen 31.5 uA |
| R3 | Headroom at slow: vc1-side devices leave triode at the gate peak | gm bench at slow: least Vov - Vsd of the four cell devices over a 150 mV-peak input | met: 38.9 mV (>= 0) at slow, dVc 99.2 mV; vcm = 0.225 vdd (0.243 V at 1.08 V) |
| R4 | slow_hot (ss, 85 C, 1.08 V) is the binding case for dVc | every row at slow_hot; the gm bench's triode margin there | met for the headroom: 38.1 mV at slow_hot, dVc 145.7 mV (<= 0.25 V); trim, cmfb, loops, startup, function met at slow_hot; the test oscillator does not start there (pending: testmode rows) |
| R5 | The regulated-cascode amplifier cannot bias at ss as a plain stage | current-mirror amplifier; gm bench at slow and slow_hot: least Vds - Vdsat of the cascodes and their amplifiers; gm.peak_db; the loops bench's cascode loops | met: 53.1 mV (slow), 46.1 mV (slow_hot); peak 0 dB at every corner; cascode loops 69.4-72.5 deg at tt, slow, slow_hot (fast: the loops bench stops earlier, on the replica's common-mode loop) |
| R6 | Test oscillator limited by the cells that set its frequency | neg_gm as a cross-coupled pair with a limited tail beside a diode pair; testmode bench: settled amplitude a side, start_us, ratio at every corner | pending: amplitude 31.5 mV (tt) and 38.0 mV (fast) a side, inside 25-50 mV; at slow_hot it does not start (loss 8.2 uS against neg_gm's -3.0 uS); start_us and ratio are never printed (R9's gate); f_osc is 4.8-5.5 % below fc |
| R7 | Test mode changes n1's load (G_s's gates leave it) | mux with a dummy gate load on n1; testmode bench: n1's capacitance in both modes from an AC admittance | met for the capacitance: +0.015 % (tt), +0.162 % (slow_hot), -0.098 % (fast), within 1 %; the ratio row is pending (R6) |
| R8 | Sampling osc with clk_ref counts the alias; a stale code when osc is dead | counter clocked by osc with a synchronised window, asynchronous clears, saturating; testmode bench: code against 32 x f_osc from the waveform; tests/test_tm_counter.py through d_cosim | met: code - 32 x f_osc = +0.04 (tt), -0.23 (fast); 3, 4.3, 5.6 MHz within one count, dead osc reads 0 with valid, restart clears, saturation at 4095 (pytest in the same CI run); osc as a clock in the flow: pending (the flow is not built) |
| R9 | The bench passes a dead oscillator | figures only if valid rose and the settled amplitude is >= 50 mV peak differential and >= 100 x the injected noise; comparator hysteresis 10-20 mV; transient >= 60 us (60 us) | met as a bench: tests/test_oscmeas.py and tests/test_testmode.py give no value for a signal that never grows and a run where valid never rises; slow_hot's dead oscillator gave no value (code 0, valid high). Hysteresis 11.9-18.9 mV over the corners (scratch deck with bench bias). The gate itself is never passed (pending: testmode rows) |
| R10 | CI time: about 190 core-minutes in all, testmode <= 12 a corner, mc <= 1 a sample | .ci/run prints its wall time; README lists each bench's minutes from that run | pending: whole CI 23 min 33 s (<= 30, met); over plan: testmode 17.4-18.7 min at tt and fast, func 5.4-6.7, cmfb 8.9 at slow; mc 16.1 core-minutes for 30 samples (0.5 a sample on average, the nominal simulated once and kept) |
| R11 | rppd's tc2: 85 C drift 1.12 % | trim row at slow_hot and fast (85 C), code held from 27 C | met: fc 4.273 MHz (slow_hot) and 4.239 MHz (fast) against 4.085-4.515 |

The second review's four cases (cascode ringing, common-mode coupling between integrators, a
stale second test-mode result, the trim's span) are in doc/design_review.rst.
