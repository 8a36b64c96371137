# Design failures: bias_gen, the filter top and the start-up bench

Each entry: symptom, cause, fix. Figures are from scratch decks in the helper's run folder or
from `signoff sim signoff/solway.toml startup --corner C --out build/w-bias`, as named.

1. **vx 36 % off.** Symptom: first operating point at tt gave Vsd1 = vc1 - vx = 116 mV
   against 80 mV planned; the cell's triode margin went below the 75 mV swing. Cause: vx's
   2 uA sink was a plain 2/1 mirror of the 1/1 vbn diode; in weak inversion at 0.72 V of drain
   against the diode's 0.31 V it carried 2.9 uA (+36 %). The same error on the vbp feed read
   +26 %. Fix: vx's sink, the vbp diode's feed and the trim string's bottom sink are self-
   cascode copies of the vbo diode (0.4/2 + 4/0.5 per uA); Vsd1 is now 86 mV at tt.

2. **Replica common-mode loop unstable.** Symptom: loop gain at the replica's cmi (cmo and cmi
   tied) crossed 0 dB at 163 MHz with -47 deg of margin (tt, scratch loop deck, first
   transconductor). Cause: the replica's outputs carried no node capacitor (a filter node has
   its MIMs), only the servo amplifier's gates. Fix then: a grounded MIM on each replica output
   (1 pF: 50.0 deg at slow, code 0; 1.5 pF: 59 deg or more). Removed again once the
   transconductor carried 0.4 pF a side and a local common-mode loop of its own (item 8).

3. **Start-up: cells' outputs latched at X.** Symptom: first startup run at tt ended with
   vc1 = 0.93 V, vc2 = 1.17 V (dVc 242 mV) and node 1's common mode at 0.77 V; the operating
   point is 0.84 / 0.95 V and 0.26 V. Cause: the rails' pass devices were on from t = 0
   (their gates start at 0 V), so vc1 and vc2 followed the supply ramp while the bias lines were
   still charging (1 uA into several pF); the cells' outputs rose to their X nodes with no sink
   bias, and the servo, seeing too little G in the broken replica, drove vc2 to the supply.
   Fix: a release signal, rel = NOR(reference not running, vbo not within ~25 mV of final),
   holds both pass gates at vdd and the servo amplifier's output at vss until the lines are up;
   vc1's reference (a1) rises through a 2 pF soft start after release.

4. **Servo stalled at start-up (slow_hot).** Symptom: after release vc1 rose ahead of vc2
   (dVc < 0), the replica's output common mode fell to 40 mV, and vc2 took > 6 us to climb.
   Cause: the first difference-difference amplifier paired rout_p with refp and refn with
   rout_n; with the replica's common mode far below vcm both pairs saturated in opposite
   directions and their currents cancelled. Fix: pair A takes rout_p and rout_n, pair B refn
   and refp, so pair A sees only the replica's differential output.

5. **Operating point at slow did not converge** after fix 4 (ngspice "DC solution failed",
   all nodes nan). Cause: not found; gmin and source stepping did not help. Fix (in the loop
   deck of scripts/loops_bias.py only): `.option rshunt=1e12`. Other benches that start from
   .op at slow may need the same.

6. **G ~1 % high at code 16.** Symptom: Vd/V0 = 1.006 to 1.011 across the corners, and over
   the codes k(0) = 0.707, k(16) = 1.010, k(31) = 1.317 at tt (bias_gen and replica with
   resistive rail loads, scratch sweep): k(0) missed <= 0.70. Cause: the servo amplifier's
   NMOS mirror had 18 mV less drain voltage on its output side (set by the common-source
   stage's gate) than on its diode, 0.5 % of mirror error; the pairs run compressed by the
   100 mV input (each splits ~85/15), so their effective gm is only ~16 uS and 11 nA of error is
   0.7 mV, 0.7 % of Vd. Fix: mirror and common-source device at L = 8 um, the latter sized so that
   dl = dr at balance; and (second attempt, item 6b) long tails.
   6b. With 4/1 tails the ratio k(31)/k(0) fell 1.9 % at slow_hot (pairs at different common
   modes, tails unequal). Fix: tails 8/4, common-source device 6/8. Now, scratch sweep at tt (bias_gen,
   replica, resistive rail loads): k(0) = 0.7010, k(16) = 1.0029, k(31) = 1.3069, k(0)/k(16) =
   0.6990, worst step 2.269 %; whole filter, code 16: Vd/V0 = 0.9905 (fast) to 1.0031 (tt).
   Still open: the absolute k(0) is 0.1 % above 0.70 (the ratio to code 16 is inside).

7. **Core latched with ideal bias (first transconductor; not bias_gen).** Symptom: the core
   alone, with ideal rails and lines ramped up in 1 us after the supply, settled with n1, n3,
   n5 at ~0.7 V and n2, n4 at 0 V (tt); with bias_gen at slow_hot node 3 fell to 0 V at 10 us and
   the nodes swung between ~0 and ~0.7 V with the bias steady. Cause: the ladder's common-mode
   coupling through the cells' input common mode (outside this block). Fix: in the
   transconductor (common-mode feedforward, local and shared loops); with it the startup bench
   settles at slow_hot too (10.8 us).

8. **Servo and the replica's shared common-mode loop met at ~1 MHz.** Symptom: with the revised
   transconductor, bias_servo and replica_cm each had 46 deg of margin at tt, code 0 (both
   crossing at ~1 MHz); at fast, code 0, a first cut read -62 deg for replica_cm (a resonance of
   the two near 2 MHz). Cause: the servo's crossover (0.5-1 MHz at code 0) sat on the replica's
   integrating common-mode loop. Fix: Miller capacitor 3 -> 6 pF (servo crossover 0.1-0.6 MHz)
   and no extra output capacitors on the replica: 66.7 / 66.1 deg at tt, code 0.

9. **Operating point of the loop deck on a collapsed state.** Symptom: at slow, code 0, the
   loop deck's .op (revised transconductor) settled with vc2 = 0.61 V below vc1 = 0.71 V and all
   node common modes at 0 V, and the servo's loop gain never reached 1; .nodeset on the rails
   and the servo's nodes did not move it. A start-up transient at the same corner and code
   reaches the working state (dVc 82.7 mV, node common modes 0.238 V). Cause: the filter has a
   second, collapsed DC solution that power-up does not reach. Fix: scripts/loops_bias.py first
   runs a 25 us start-up transient (uic, supply and input common mode ramped as in the startup
   bench; at slow, code 0, the rails are up only after ~15 us) and sets .nodeset on every node from its
   last point before the operating point of the loop analysis.

10. **Replica's shared common-mode loop saturated at code 31 (slow_hot, fast).** Symptom:
    loops_bias reads no crossover for replica_cm at code 31 at slow_hot and fast (|T| -15 dB at
    low frequency); at code 31 the node common modes sit above vcm (whole filter, .op: slow_hot
    n1 0.269 V against vcm 0.244 V, replica 0.287 V; fast n1 0.351 V against 0.298 V, replica
    0.384 V). Cause: at the largest dVc the cells' trim sinks (the shared loop's range) run out,
    in the ladder as in the replica: the integrator on cmk rails. Outside this block; reported.
    The loops bench fails there until the transconductor's range covers dVc at code 31.

11. **Start-up slower with the 6 pF Miller capacitor.** settle_us went from 5.5 / 7.3 / 4.7 us
    (tt / slow / fast, 3 pF) to 9.0 / 13.2 / 6.6 us, 14.3 us at slow_hot: the servo slews vc2 up
    after vc1 (1.15 uA tails into 6 pF). Within 20 us; not changed.
