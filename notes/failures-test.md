# Design failures met on the test path

Each: symptom, cause, fix. Scratch decks ran in ngspice 45 with the kit's models at the corner
named; "bench bias" means ideal 1 uA currents into the reference diodes and ideal rails
(vc1 0.86, vc2 0.98, vcm 0.26, vx 0.78 V), "filter bias" means top/solway_filter.spice.

## neg_gm: a plain cross-coupled pair cannot set 25-50 mV a side (tt, bench bias)
- Symptom: with a cross-coupled PMOS pair alone (tail 2 uA), the resonator's own loss at n1 in
  test mode was only 0.44 uS (Re Y at resonance, AC, bench bias), against -12 uS from the pair:
  the amplitude would grow until the pair switches its whole tail into that loss,
  A = (2/pi) I_T / G_loss, i.e. volts, and the ladder cells would limit it (R6's failure).
- Cause: a pair's describing function falls only as ~1/A beyond its linear range (2nVt ~ 70 mV
  differential in weak inversion), so with -G >= 2 x loss the amplitude is set by the loss,
  not by the tail; and a tail small enough for 50 mV (~50 nA) gives less -G than the loss.
- Fix: a diode-connected pair (moderate inversion, linear far beyond the cross pair's range)
  in parallel with the cross-coupled pair (weak inversion): small signal -(G_X - G_D); large
  signal the cross pair compresses to G_X N(A) = G_D + G_loss, N ~ 0.7-0.8, which fixes the
  amplitude by the tails' ratio and Vt. On a behavioural resonator (ideal C1 1.22 pF, C2
  3.03 pF, G 50 uS, ideal CM hold; scratch) the settled amplitude was 27.5-40 mV a side at tt,
  ss -20 C 1.08 V, ss 85 C 1.08 V and ff 85 C 1.32 V for a loss of 0.44 and 1.5 uS; with the
  first tails (2 and 4 uA) ff 85 C did not start at 1.5 uS, so both tails were doubled.

## Comparator hysteresis below 10 mV at the fast corner (scratch, bench bias)
- Symptom: with the cross-coupled loads 1.2 x the diodes, the hysteresis width (slow triangle,
  trip up minus trip down) was 11.6 mV at tt but 7.6 mV at ff 85 C 1.32 V (R9: 10-20 mV).
- Cause: the trip points scale with the pair's gm/Id, lowest at ff and hot.
- Fix: k = 1.25: 17.1 mV tt, 18.9 mV ss -20 C, 17.8 mV ss 85 C, 11.9 mV ff 85 C.

## R7 dummy sized on G_s's gates alone was 0.8% too large (tt, bench bias)
- Symptom: with the dummy equal to G_s's two input gates a side (W 5.4 um), n1's capacitance
  (Im Y / 2 pi f at 1 GHz) was 0.8% higher in test mode than in normal mode.
- Cause: neg_gm's capacitance rises when it turns on (+5.8 fF differential with the first
  neg_gm, +14 fF with the final one) and the dummy, at vdd, is more strongly inverted.
- Fix: dummy W = 2.1 um (6 fF of n1 capacitance per um): 1.2365 pF normal, 1.2364 pF test at tt
  (bench bias); 1.2388 and 1.2412 pF (+0.19%) with the filter's own bias at code 16.

## Test mode makes the n1/n2 common-mode loops oscillate (tt, bench bias and filter bias)
- Symptom: with tm_sw = 1 the core's transient ran at ~0.3 ns steps (10 us took 459 s); n1 and
  n2 carried a common-mode oscillation at ~80 MHz, 370 mV p-p (bench bias), and 136 mV p-p on
  cm1 in the whole filter at code 16 (0.85 mV p-p in normal mode, same deck). The regulated
  cascodes of xg12, xg21 and xg23 swing rail to rail with it. Switching the mux of G_s alone,
  or of G32 alone, is enough (bench bias, 0.6 us transients with a separate select per mux).
- Cause (by reading and these runs, not yet proven by a loop-gain run): the cell passes input
  common mode to its outputs (inverted), so the transconductors couple neighbouring nodes'
  common modes; in normal mode G_s's input on n1 (a self path) and G32's input on n3 damp the
  n1-n2 pair; test mode removes both paths and the n1-n2 common-mode pair goes unstable.
- Fix: not in this block. The transconductor of 00:27 (common-mode feedforward and 0.4 pF of
  grounded MIM a side) removes it: the same whole-filter test-mode deck (tt, code 16, 0.6 us)
  gave 4.7 uV p-p on cm1 instead of 136 mV.
- Also seen: an AC run in test mode (tm_sw = 1, tm_en = 0, code 14, filter bias, tt) whose
  operating point came out latched, n1 and n2 at ~0.84 V and the cells' X nodes at ~0.01 V
  (build/w-test, first signoff run): the n1-n2 common-mode pair in test mode is bistable at
  DC as well. The testmode bench now runs an explicit .op first and fails when n1's common
  mode is more than 0.1 V from vcm (check_op), rather than measure a wrong operating point.
- Also seen, normal mode: the testmode transient's own operating point (gmin stepping failed,
  source stepping completed) put n1's common mode at 0.90 V before tm_en rose (signoff run
  of 23:52-00:04, build/w-test; confirmed by a 4 us rerun of its deck): the oscillator never
  started (0.55 mV peak differential, code 0, valid high at 55.1 us) and the bench, rightly,
  printed no start_us or ratio. The bench now also checks n1's common mode just before
  tm_en and stops with that reason.
- Cost: with the common-mode oscillation (older bias_gen, 22:50 run) the 60 us transient did
  not finish in 90 min of one core (budget 12 core-minutes for the whole bench); a 10 us run
  of the core alone took 459 s. In normal mode the core runs ~5 s a microsecond.

## Resonator below fc: ratio ~0.94-0.95 (tt, filter bias)
- Symptom: the test-mode resonance of n1 (Im Y = 0, neg_gm off) was 4.084 MHz against the
  filter's fc of 4.313 MHz at code 14 (0.947; 0.944 at code 16 in a scratch run, 0.925 at fast,
  0.972 at slow_hot), so the count would miss the 0.96-1.04 ratio row.
- Cause: n1's total capacitance is 1.240 pF against the planned 1.144 pF (device and wire load
  ~175 fF, not the 80 fF the MIM sizing assumed); n2 and n3 are within ~1% of plan (1 GHz
  admittance, bench bias: n2 3.027 pF, n3 3.742 pF). The resonator sees C1 fully, fc less.
- Fix (proposed, in top/solway_core.spice, not this block's file): n1's MIM halves 17.92 um
  square instead of 18.78 um (-95 fF). Scratch run, tt, code 16, filter bias: fc 4.531 MHz,
  resonance 4.467 MHz, ratio 0.986.

## The R9 noise rule cannot pass with this circuit's noise (tt, filter bias)
- Symptom: .noise in test mode with neg_gm off gives 4.7-5.0 mV rms differential at n1 (1 to
  20 MHz; equivalent current ~16 pA/rtHz between n1n and n1p near fc); 100 x that is 0.5 V,
  ten times the 25-50 mV a side that R6 asks for, so start_us and ratio would never print.
- Cause: the noise at n1 is ~5700 x kT/C in power: thermal channel noise (idid) of the
  transconductors' regulated-cascode amplifiers (XPO, XPA, XNO, XMA devices of xg21, xg_s,
  xg_in lead the per-device list at 10 MHz), converted to output current by the triode cell's
  conductance at X, into a resonator whose own loss is only ~2 uS.
- Fix: none here; the bench applies the locked definition as written (noise_uv is the n1 noise
  with neg_gm off, from .noise) and prints why the figures are withheld. Lowering the cells'
  noise, or a reading of "the rms of the injected noise" settled by the lead, is needed.

## slow_hot: n1's loss 12.5 uS; slow: no operating point (filter bias, code 16)
- Symptom: at slow_hot the resonator's loss at n1 was 12.5 uS (25% of G) and neg_gm's net
  -0.95 uS (no oscillation); n1's common mode sat at 0.205 V against vcm 0.244 V. At slow
  the whole filter's operating point failed (transient op, timestep too small).
- Cause: not in the test path's cells (the same loss with neg_gm off); the cells' common mode
  and output sinks at slow_hot, and the filter's bias at slow, are the other blocks'.
- Fix: none here; listed for the lead.

## The 60 us transient is over its time budget (tt, filter bias, transconductor of 00:27)
- Symptom: signoff sim testmode at tt stopped at its 30-minute limit in the transient (runs of
  00:21 and 01:17, build/w-test). Its deck cut to 4 us took 124 s (5028 accepted points,
  ~1250 a microsecond): 60 us would take ~31 min against the 12 core-minutes of R10.
- Cause: not yet found; the 2 ns output step caps the internal step at 2 ns (2000 points in
  4 us at least), and the PWL noise adds a breakpoint every 20 ns.
- Fix: open. Candidates: a larger tstep with a separate max step, fewer noise breakpoints.
