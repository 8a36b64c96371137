# Design failures met on the way

Each entry: symptom, cause, fix (or the attempt and why it was dropped). Figures name the run
that made them: `signoff sim signoff/solway.toml BENCH --corner C` runs, or scratch decks (a copy
of a bench's deck, changed as said) run with ngspice 45 and the kit's models at the corner named.
Sections by block; the last holds what was met on the whole filter and its benches.

## Transconductor, gm and cmfb benches, loop-gain library

Each entry: symptom, cause, fix. Figures name the run that made them (scratch decks in the
tc run folder unless a signoff command is given).

### gm bench: load transconductor wired as a negative resistance
- Symptom: first gm bench at tt printed sat_margin_mv = -300; the DC sweep of the input found
  the node latched (outp 0.75 V, outn 0.02 V at zero input).
- Cause: the self-connected load was `xl nn np nn np`: its output current rises with its own
  output voltage (a -1/G load), so the node had no defined DC differential level.
- Fix: `xl np nn nn np` (inputs p/n, outputs crossed), as G_L in solway_core.

### Common-mode loops of the first-cut cell unstable in the filter
- Symptom: whole filter (solway_filter, tt): per-node common-mode loop gains broken at cm1..cm5
  gave PM -98 deg at cm1 (crossover 195 MHz) and T(0) negative (-3.6, -2.8, -3.3) at cm2..cm4;
  a 1 us transient from the operating point showed every node's common mode swinging between
  ~0 and 0.9 V.
- Cause: the cell passes common mode on: per side K(2 Vsd1 + dVc) = 235 uS (measured, tt) against
  G = 50 uS. Neighbouring nodes form a positive common-mode loop through it (two inversions).
  With a node's own loop broken, the neighbours alone make its DC common-mode conductance
  negative (gc^2/Y of each neighbour), so T(0) < 0 at nodes without a self-connected cell; and
  the diode-loaded CMFB (~650 uS per cell in weak inversion) crossed over above its own poles
  (cmk net ~140 MHz).
- Fix (after the attempts below): a common-mode feedforward in each cell cancels about 80% of
  the cell's common-mode transconductance; a strong local proportional loop per cell (its own
  diode, X sinks) is the fast common-mode control; the shared cmk loop is an integrator on cmo
  driving small trim sinks at the outputs (DC accuracy only, crossover ~0.5 MHz); 0.4 pF
  grounded MIM a side in each cell.

### Attempt: feedforward from two weak-inversion PMOS pairs
- Symptom: filter operating point with node common modes 0.26 to 0.42 V, alternating from node
  to node; the CMFB pairs saturated.
- Cause: a pair's input-side current saturates beyond ~+-70 mV, so the cancellation vanishes for
  large deviations and the neighbours' positive loop latches; the pairs also needed ~25 uA of
  standing X-sink current for 70% cancellation.
- Fix: single saturated PMOS devices (gate inp, inn; source vc1; n-well vc2 as the cell's)
  into a diode: their gm tracks the cell's K, the standing current for full cancellation is
  gc * Vov1 / 2 (~22 uA).

### Attempt: full feedforward cancellation
- Symptom: the gm bench's dVc search alternated between G = 25 and 100 uS (two operating
  points); in the filter vc2 collapsed to 0.30 V with every node at 0 V.
- Cause: the square-law feedforward grows faster than the triode cell when the inputs fall,
  so at full cancellation a second, collapsed state exists (X sinks above the cell current).
- Fix: feedforward at ~80% (X sink 1.1/0.3 against the 0.5/0.3 diode), checked by the
  operating point at every corner.

### Attempt: proportional CMFB split into shared (cmk) and local (cml) halves
- Symptom: per-node margins 63-92 deg at tt, but at fast the cm3 loop had |T| peaking to 60
  at 2.6 MHz with a phase lead of 260 deg; at slow the loop gains were ~1e-4 (dead); the
  operating point failed at fast; output common mode 36 mV below vcm at slow.
- Cause: with a proportional shared loop the DC accuracy and the sign of T(0) at cm2..cm4
  depend on the local/shared ratio against the neighbours' coupling, which moves over the
  corners; T(0) at cm1/cm5 fell to ~1.05 where the self-connected cell loads the node.
- Fix: shared loop made an integrator (the locked output common mode comes from it), local
  loop made the strong fast one.

### Attempt: shared integrator with a weak local loop
- Symptom: per-node margins 98-179 deg at slow_hot, yet the whole filter oscillated (node common
  modes rail to rail, ~1.4 MHz) in the common-mode step transient.
- Cause: the per-node margin assumes the rest of the circuit is stable with that loop broken
  (P = 0); with only a weak local loop (~100 uS a cell) against the residual coupling it was
  not: the T curve showed a phase lead of 240 deg above the crossover (right-half-plane poles).
- Fix: local loop strengthened; the cmfb bench keeps the common-mode step on the whole filter
  as the check that the per-node margins can't give.

### Shared trim sink out of range at slow and fast
- Symptom: shared-loop |T| below 1 at every frequency at slow and fast (no crossover).
- Cause: the trim sinks carried only ~3 uA at tt; at slow and fast the local and feedforward
  sinks alone exceeded the need, the integrator railed and its sinks were off.
- Fix: fixed output sinks cut to 2 uA (vbo), trim sinks nominal ~7 uA, so the integrator has
  range both ways.

### loopgain.py: "more than one crossing" refused loops that are sound
- Symptom: loops embedded in others (a local loop held at DC by an integrating one) cross
  |T| = 1 twice; the first rule refused any second crossing.
- Fix: margin at every crossing (180 - |phase|, phase unwrapped from the lowest frequency),
  the least reported, with a Nyquist count of arg(1 + T) that must agree (a disagreement is
  undecided and raises).

### Regulated-cascode loops: margin fell to 56 deg
- Symptom: after the amplifiers went to 3 uA (for the common-mode loops), the cascode loops
  (loops_cascode.py) gave PM 55.7-58.6 deg at 139-160 MHz over the four corners (72.5 deg at
  166 MHz at tt with the first-cut cell).
- Cause: a faster amplifier and more device capacitance at X (the added X sinks) brought the
  crossover near the X node's and the mirrors' poles.
- Fix: 20 fF MIM on each amplifier output (g1, g2): PM 72.5-76.1 deg at 60-70 MHz, local
  common-mode loops 74-98 deg.

### Figures of the cell as left (signoff sim ... --out build/w-tc/<corner>, and the loops
### cases run by hand with signoff's header and netlist of those runs)
- gm: g_us 49.97 / 54.99 / 54.93 / 45.06 (tt / slow / slow_hot / fast), peak_db 0 at all four,
  triode_margin_mv 37.0 / 39.9 / 41.6 / 32.6, sat_margin_mv 85.8 / 51.2 / 34.8 / 52.2,
  dvc_mv 108.1 / 102.7 / 149.3 / 111.8, dut_ua 122.3 / 130.7 / 126.6 / 115.7.
- cmfb: least pm_deg 101.5 / 107.9 / 106.1 / 104.9; step settles in 454 / 888 / 716 / 300 ns.
- loops (cascodes, local common mode): least 73.1 / 73.5 / 76.1 / 72.5 deg.

### Bench probes by device name do not survive the extracted cell
- Symptom: the power bench as it was (per-block sums of `[ids]` of the transconductors' vdd
  devices, by name) on a Magic-shaped copy of the cell (`python3 scripts/magic_shape.py
  cells/transconductor.spice transconductor ...`, a scratch configuration whose
  transconductor schematic is that file): row power not measured, ngspice refuses 240 sums
  such as `icell + @n.xdut.xcore.xg_in.xpa1a.nsg13_lv_pmos[ids]`; loops_cascode's breaks
  named xmca, xya, xmla, xmlb the same way.
- Cause: an extraction renumbers the devices and writes each finger as a device of its own.
- Fix: power.py finds every MOS of each block with drain or source on vdd in the netlist that
  signoff simulates; the loop breaks pick side B by the devices' nets and check the gate width
  moved against the schematic; gm and trim check that the nets their copies follow exist.

### Trim sinks wider than a finger may be
- Symptom: the Magic-shaped cell with XMSa2 and XMSb2 (w = 12 um, ng = 1) drawn as four 3 um
  fingers (magic_shape.py --cut-wide): power bench at tt, ua_rails 1418.0 against 1430.6 uA
  (`signoff sim build/w-extract/magic_cut.toml power --corner tt`).
- Cause: a 12 um single finger and four 3 um fingers are different devices to the model
  (narrow-width terms), while LVS sums them as equal.
- Fix: the schematic gives each such device the fingers it is drawn with (w/ng at most 10 um).

### Extracted gates are lighter than the schematic's
- Symptom: the loops bench at tt on the Magic-shaped cell: cascode loops 64.62 deg at 44.24
  MHz against 63.68 deg at 42.17 MHz on the schematic, with the wire loads kept as plain
  capacitors (`signoff sim build/w-extract/magic.toml loops --corner tt`).
- Cause: Magic writes pre_layout=0, and the kit then takes its wiring allowance off the gate
  overlap: a 4/0.3 um PMOS finger's cgg falls from 6.84 to 5.98 fF (scratch deck, tt, the
  same finger with pre_layout=1 gives 6.84 fF again). The
  extracted wiring capacitance is meant to replace it.
- Fix: none needed in the benches; compare an extraction with a schematic run knowing this,
  or shape the copy with --pre-layout to see the benches alone.

## Transconductor, second pass: sinks that track the cell

Figures: `signoff sim signoff/solway.toml BENCH --corner C` runs, or scratch decks (copies of
a bench's deck with the cell under test swapped in), ngspice 45 and the kit's models. "Loss" is
Re(Y) of n1 in test mode with neg_gm off where Im(Y) = 0 (the resonator's loss), "f_res" that
frequency, and "fc" the -3 dB cutoff of the same filter at the same code.

### Fixed X sinks starve the cascodes
- Symptom: the review's whole-filter runs at slow: the input cell's cascode current dipped to
  1.3 uA over the THD tone, one cascode of a mismatch sample was off, and at slow_hot and at
  fast, code 31, the shared common-mode loops ran out of range.
- Cause: the X sinks were fixed while the cell current follows dVc and the input level, so the
  cascodes carried whatever was left over.
- Fix: a common-mode replica of the four triode devices at a quarter width (XR1-XR4) with its
  own cascodes feeds a diode (XD); the X sinks, the output sinks and the bottom of the trim sinks
  mirror it, so they track the cell at every dVc and input level, and the loops only correct
  mismatch. The least cascode current of the eleven cells over the THD tone is now printed by
  the trim bench (cascode_min_ua).

### Power-up settled into a common-mode relaxation at tt, -20 C
- Symptom: the whole filter powered up into an alternating common-mode swing of n1, n3, n5
  against n2, n4 (about 1.9 MHz) although the small-signal margins were fine.
- Cause: a node whose common mode rose to about 0.85 V shut the next cells' triode devices off,
  and their fixed sinks then pulled the following node to 0 V, so the nodes relaxed in turn.
- Fix: the tracking sinks above take the current away with the cell. startup at tt, -20 C and
  85 C is a row of signoff/solway.toml (startup_temp).

### Compensation of the cascode loops too small: oscillation at 77 MHz (tt, -20 C)
- Symptom: with 20 fF on each amplifier output the new cell's cascodes oscillated at 77 MHz in
  a power-up run at tt, -20 C.
- Cause: the larger amplifiers (8/2 pair, 3/1 mirrors) added poles near the old crossover.
- Fix: first 50 fF (the oscillation went), later, when the loops bench measured the cell
  with its replica cascodes inside the break, 40.3 deg at 50 MHz (tt) was seen: the mirrors'
  poles at L = 1 um sat near 80 MHz. Mirrors to L = 0.5 um and 70 fF: 66.2 deg at 42 MHz (tt,
  scratch run of scripts/loops_cascode.py on the loops bench's header).

### Output conductance doubled with the tracking sinks (attenuation at 8.6 MHz fell)
- Symptom: atten_8m6 27.11 dB at tt (trim bench), output conductance 3.8 uS per terminal
  (single cell at bench bias) against 1.72 uS of the first cell.
- Cause: short single-device output sinks at 0.27 V.
- Fix: self-cascoded output sinks and trim sinks stacked on a tracking bottom device:
  2.14 uS, atten 29.48 dB at tt.

### Resonator loss at slow_hot: output sinks in triode
- Symptom: loss 9.9 uS at slow_hot against 5.6 at tt; atten_8m6 27.16 dB at slow_hot.
- Cause: with the outputs at 0.244 V (vcm = 0.225 vdd at 1.08 V) the output sinks' upper device
  had -63 mV of saturation margin and the trim sinks' -11 mV (scratch .op, code 24); the diode
  XD ran at a high current density, so d sat at 0.468 V.
- Attempt: single long output sinks (4/4 to 8/6): more conductance at tt (2.9-3.8 uS), dropped.
- Attempt: XD at half the density with L = 2 um (10/2 and every mirrored device twice as wide):
  loss 7.3 uS, but the five nodes' common modes then rang at about 12 MHz and held an
  alternating swing during the THD tone at fast (THD 26.6 %, one cascode off): the doubled gate
  area on d slowed the replica path, whose lag against the cell's own common-mode path leaves
  a high-pass common-mode transfer from each node to the next.
- Fix: the same density at L = 1 um (XD 5/1, sinks 4.5/1, 3/1): d at 0.408 V, loss 5.3 uS at
  slow_hot, the common-mode step rings 53 % and settles in 168 ns at fast.

### Band edge peaked by the cascodes' excess phase (test-mode frequency below fc)
- Symptom: f_res/fc = 0.960 at tt, code 13, with the new cell; the test oscillation sits a
  further 1-2 % below f_res, so the ratio row would fail.
- Cause: G lags by about 2.4 deg at 4.3 MHz (the regulated cascode's input impedance rises with
  frequency as its loop gain falls); in the ladder that peaks the band edge and lifts fc, while
  the resonator is first-order blind to it.
- Attempt: a MIM from each input to the output of the same side (80 and 160 fF): fc fell to
  4.17 and 4.00 MHz and f_res to 3.81 and 3.53 MHz, ratio 0.914 and 0.882. Between two nodes
  the forward and the backward cell put equal capacitors across the pair of nodes, so the lead
  cancels and only node capacitance is added.
- Fix: a MIM from each input gate to the X node it drives, which reaches the output through the
  cascode only: 60 fF gave 0.981, 120 fF 1.002. Each lead MIM loads the input node, so the node
  MIMs are smaller by as much, and the mux's dummy carries an equal MIM for test mode. The lead
  lowers the attenuation at 8.6 MHz (130 fF: 26.55 dB at slow_hot before the loss fix above),
  so it was set with the loss fixed and the cascode loops recompensated: 100 fF.

## Transconductor linearity (THD)

In short (for the design failures list): at slow the input cell's cascodes carried 5 uA against
+-8 uA of signal current (trim THD 9.0 %), because the X sinks' current is fixed by the CMFB tail
while the cell current falls at slow; a 1 uA offload sink on cml cut the X sinks' quiescent
current without touching the loop gain, and THD became 0.60-1.12 % at all four corners.

Each: symptom, cause, change, figures. "Bench" figures are `signoff sim signoff/solway.toml
BENCH --corner C`; "scratch" figures are a copy of the trim bench's THD deck (whole
solway_filter, 2 pF loads, 300 mVpp differential 1 MHz, THD of the output over 3-5 us, held at
the code the bench found at that corner: 13 at tt, 22 at slow), with the cell under test swapped
in and each ladder node's differential THD written as well; ngspice 45, the kit's models.

### 0. Starting point (cell as found, with the feedforward limiters)
- Bench trim: tt THD 0.982 %, atten 30.52 dB, fc 4.326 MHz (code 13); slow_hot 1.489 %, 29.74 dB,
  4.269 MHz (code 22); slow 9.03 %, 30.43 dB, 4.336 MHz (code 22). Bench gm: tt g 50.00 uS, peak
  0 dB, triode 38.2 mV, sat 68.8 mV; slow triode 41.0, sat 50.0; slow_hot triode 42.2, sat 20.7.
- Scratch, per node at slow: THD 8.0 % at n1 already (the input cell, 150 mV peak differential),
  11.5 % at n2, 9.0 % at the output; all third harmonic. At tt 0.50 % at n1 rising to 0.98 %.
- Operating point of the input cell (scratch .op, per side): cascode current 11.4 uA at tt, 8.9 uA
  at slow_hot, 5.0 uA at slow, against a signal current of G x 150 mV = 7.5-8.2 uA peak. At slow the
  X node's 30.2 uA went 15.4 uA to the local-loop X sink (XMLa), 9.8 uA to the feedforward sink,
  5.0 uA to the cascode: the X sinks' current is set by the CMFB tail (nearly constant over
  corners) while the cell current falls at slow, so the cascode cuts off at the signal peaks.
  The vc1 devices also run near saturation at slow and slow_hot (Vov1 ~0.12-0.13 V at the 0.26 V
  input common mode against Vsd1 ~0.075 V; 75 mV of gate swing takes the peak past the edge).

### 1. Output fixed sinks x3 alone (scratch .op, slow)
- Symptom: cascode current unchanged (4.0 uA), trim sink at 0 A, node 1 common mode 0.221 V.
- Cause: the shared integrator makes the output sinks equal the cascode's current, which the X
  side sets; a larger fixed sink only takes the trim sink's range away.
- Change: dropped. The cascode current can only be raised at X.

### 2. Local-loop X sinks halved (XMLa/b 2.2 -> 1.1 um), with or without larger output sinks
- Symptom: slow .op went to NaN (transient op, 'timestep too small') or to a state with node 3 at
  0.5-0.8 V and vc2 pushed up by the servo; at tt the filter's nodes sat at 0.43-0.46 V common mode
  with a 1 MHz common-mode component (THD meaningless).
- Cause: halving the mirror halves both the quiescent sink and its largest current; with the
  sense pairs fully steered the X sinks can no longer take a cell's current, so a high-common-mode
  state holds. XMLa/b 1.6 um (x0.73) also failed at slow; 1.9 um (x0.86) converged (cascode 6.5 uA).
- Change: dropped; the quiescent X-sink current must fall without its largest current falling.

### 3. X held above vx (vx-side devices of the cascode amplifiers 2 -> 6 um)
- Symptom: slow THD 9.0 -> 14.7 % (scratch), gain compressed (n1 50.9 mV against 61.6 mV).
- Cause: a higher X lowers Vsd1 (more triode margin) but also the cell current, and every uA lost
  at X comes out of the already starved cascode.
- Change: dropped.

### 4. Sense pairs skewed (sense devices 6 -> 18 um, integrator sink 0.67/1 -> 0.67/4)
- Symptom: slow 9.0 -> 1.18 % (scratch), but tt 0.98 -> 2.00 %, THD growing node by node (n1
  0.58 %, n2 1.37 %, output 2.0 %); wider sink tops and 8/0.3 cascodes changed nothing (2.09 %,
  2.05 %).
- Cause: a skewed pair sits off the centre of its tanh, so the two pairs' currents into cml no
  longer cancel the even orders of the differential signal: the node common mode at 2 MHz rose
  from 1.2 mV to 4.8 mV (n1, tt), and the cells mix it with the differential signal into a third
  harmonic.
- Change: dropped; the pairs stay balanced.

### 5. Offload sink on cml (kept)
- Change: XKX, 1 x the vbn reference, from cml to vss, takes ~1 uA of the KR2 halves' ~3.3 uA past
  the cml diode: the X sinks' quiescent current falls ~30 %, their largest current only by the
  same 1 uA x mirror ratio (x0.85), the pairs stay balanced, the local loop's small-signal gain is
  unchanged. The freed ~5 uA a side flows through the cascodes, so both output sinks grew (fixed
  2 -> 4 uA, 1.6/2 + 16/0.5; trim 1.5 x, 3/2 + 12/0.5).
- Scratch: tt 0.742 % (n1 0.36 %), output 63.5 mV against 66.3 mV; slow 1.088 % (n1 0.79 %).
- Bench trim (this cell, cascode still 4/0.3): tt 0.745 %, atten 30.47 dB, fc 4.260 MHz (code 13,
  2 m 39 s); slow_hot 1.258 %, 28.40 dB, 4.319 MHz (code 23, 2 m 37 s); fast 0.647 %, 31.46 dB,
  4.159 MHz (code 4, 2 m 25 s); slow 1.145 %, 36.82 dB, fc 3.704 MHz (code 23, 4 m 49 s): fc
  missed at slow (item 7).
- Bench gm (same cell): tt g 50.01 uS, peak 0 dB, triode 39.6 mV, sat 46.0 mV; slow 54.97 uS,
  triode 42.4, sat 48.3; slow_hot 54.95 uS, triode 44.3, sat -3.2 mV (missed); fast 45.09 uS,
  triode 35.5, sat 12.0.

### 6. Cascode amplifier output in triode at slow_hot (gm bench sat margin -3.2 mV)
- Symptom: gm slow_hot sat_margin_mv -3.18 (was 20.65); per device (scratch copy of the gm deck
  printing each device's least Vds - Vdsat over the sweep): XNOa/XNOb -3.2 mV, all others >= 38 mV.
- Cause: ~16 uA (+-7.5) through a 4/0.3 cascode needs more Vsg, so its gate g1 (the drain of the
  amplifier's NMOS output device) sits lower: 0.24 -> 0.19 V at tt.
- Change: cascodes 8/0.3 (ng = 2). Scratch gm at slow_hot: XNOa +74.2 mV, least margin 46.1 mV
  (XMA1a), g 54.96 uS, peak 0 dB. Bench loops at tt: cascode loops 69.4 deg at 82.4 MHz, local
  common-mode loop 95.1 deg, all ten loops 69.4-105.6 deg (1 m 18 s).
- Bench trim with the 8/0.3 cascodes: tt 0.661 %, atten 29.78 dB, fc 4.330 MHz (code 14,
  3 m 08 s); slow_hot 1.118 %, 28.99 dB, 4.273 MHz (code 23, 3 m 09 s).

### 7. Cutoff at slow falls 14 % below the one found by the search (bias servo's DC error)
- Symptom: bench trim at slow: the search (ss, 27 C, 1.2 V) found 4.293 MHz at code 23, the same
  code at slow (-20 C, 1.08 V) gave 3.704 MHz (fc row missed); the cell as found gave +1.6 %
  between the two (4.268 -> 4.336 MHz, earlier bias_gen).
- Cause (scratch copies of the bench's AC deck at slow, code 23, with the bias_gen of that run):
  the servo sets dVc 84 mV with this cell against 96 mV with the cell as found; the replica's
  Vd was 0.0907 V (item 5's cell), 0.0949 V (item 6's cell with fixed sinks x1), 0.0981 V (XKX 0.5 uA), 0.1019 V
  (cell as found), against refp - refn = 0.1062 V: the servo does not reach its target, and the
  cutoff at slow follows that error (3.70, -, 4.005, 4.209 MHz). Its DDA pairs run compressed
  (the minor devices carry 64-87 nA against ~0.86 uA), so a few tens of nA of branch-current
  difference move its balance by several percent of Vd; the replica's output levels (rout_n
  +5.7 mV) and the rail current (615 -> 563 uA) moved with the cell. Not a cell fault as such,
  but this cell makes it visible: the servo's accuracy at slow is for bias_gen.
- Change: none in the cell (the servo is bias_gen's); kept as an open risk. XKX = 0.5 uA (fixed sinks
  x1) gave 4.005 MHz at slow, code 23 (scratch), still below 4.085.
- bias_gen was being revised while these runs went on. With the bias_gen of the final runs (item
  8) the same cell met at slow: search 4.266 MHz, corner 4.238 MHz (code 23). The servo's
  sensitivity stays a risk for any later change of the cell or of bias_gen.

### 8. Final cell (XKX, sinks x2 / x1.5, cascodes 8/0.3): bench runs, one bias_gen throughout
- trim tt: THD 0.661 %, atten 29.78 dB, fc 4.330 MHz, code 14, raw 4.538 MHz (3 m 08 s).
- trim slow_hot: THD 1.118 %, atten 28.99 dB, fc 4.273 MHz, code 23, raw 3.736 MHz (3 m 09 s).
- trim slow: THD 0.929 %, atten 30.68 dB, fc 4.238 MHz, code 23, raw 3.778 MHz (4 m 53 s).
- trim fast: THD 0.600 %, atten 30.77 dB, fc 4.239 MHz, code 5, raw 5.503 MHz (2 m 03 s).
- gm: tt g 50.01 uS, peak 0 dB, triode 35.5 mV, sat 111.4 mV (11.7 s); slow 54.96 uS, 0 dB,
  38.9, 53.1 mV (15.8 s); slow_hot 54.96 uS, 0 dB, 38.1, 46.1 mV (13.5 s); fast 45.08 uS, 0 dB,
  30.6, 82.4 mV (12.2 s).
- cmfb tt: pm 101.1-105.5 deg, crossovers 1.17-1.99 MHz (2 m 27 s). loops tt: 69.4-105.6 deg
  (1 m 18 s). func tt: selectivity 53.77 dB (6 m 05 s). power tt: 2.169 mW, transconductors
  1466 uA for twelve (17 s). startup slow: 9.61 us, cm1 0.2438 V, cm5 0.2444 V (1 m 06 s).
- startup (code 16, no .op): tt 6.15 us (58 s), slow 9.61 us, slow_hot 16.95 us (54 s); every
  node common mode ends within 7 mV of vcm (no dead state). noise tt: 516.4 uVrms (bench, 5 s);
  the cell as found gave 527.9 uVrms in a copy of that deck (both above the 150 uVrms limit).
  cmfb was run at tt only; loops at tt only.

### 9. More offload (XKX 1.5 uA), scratch at tt, code 14, for information
- THD 0.699 % against 0.661 % (n1 0.320 %, output amplitude 62.3 against 63.8 mV): at tt the
  cascode current no longer limits. What remains: the input cell itself (n1 0.33 %, of which the
  bare four-device cell was 0.22 % in the earlier study) and ~0.1 % added per downstream node.
  The node common mode sits 8 mV above vcm at tt (0.279 V against 0.271 V; 0.280 V with the
  cell as found), and the bench's input common mode is 0.26 V against vcm = 0.225 vdd (0.243 V at
  1.08 V): the vc1 devices' triode margin at slow and slow_hot is set in bias_gen (V_s, Vsd1,
  vcm), not in this cell. Not adopted: it also lowers the X sinks' largest current (x0.78).

## bias_gen, the filter top and the start-up bench

Each entry: symptom, cause, fix. Figures are from scratch decks in a scratch folder or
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

Items 12-18 were found with the transconductor as it stood before 04:14 UTC on 24 Dec 2026
(feedforward limiters, 2 uA fixed output sinks, 4/0.3 cascodes); item 19 gives the state with
the cell of 04:14 (4 uA fixed sinks, wider trim sinks, 8/0.3 cascodes, offload sink XKX).

12. **Loops bench at fast, code 31: "bias_servo: phase of T is -179.9 deg at 1000 Hz".**
    Symptom: the servo's T read -68 dB at -180 deg at 1 kHz. Cause: the bench's start-up
    transient (ngspice's implicit 2 ns largest step) ended on a latched state of the whole
    filter: vc2 = 1.289 V (pg2 at 47 mV, pass device fully on), vc1 = 0.963 V pushed above its
    reference (pg1 at vdd: the regulator only sources), every integrator node at 0.86-0.98 V and
    the replica's outputs at 0.96 / 1.00 V; around that state the servo has no gain. The way
    there is the common-mode range of the transconductor at the largest dVc (0.183 V at fast,
    code 31): the shared integrators reach the end of their range (cmk ~0.57 V), the node common
    modes rise (38-62 mV above vcm, the replica's 105 mV, in the state reached with a 20 ns
    step), the replica's G falls as its outputs rise toward X, and the servo drives vc2 up. With a
    20 ns largest step the start-up stops short of the latch and replica_cm reads no crossover
    (|T| -14.6 dB at 1 kHz). Fix: none in bias_gen found; the cells' common-mode loops need range
    at dVc up to 0.184 V. Tried in scratch decks, not kept: vcm at 0.25 vdd (nodes still 32-57 mV
    high at fast, code 31); trim sinks of twice the width (nodes 29 mV high at fast, 11 mV and
    drifting at slow_hot); feedforward sense PMOS from vc2 (start-up stopped on "timestep too
    small" at tt and latched at fast).

13. **Loops bench at slow_hot, code 31: "replica_cm: |T| stays below 1".** Symptom: |T| -17.5 dB
    at 1 kHz. Cause: dVc = 0.169 V; the replica's shared integrator sits at rep_cm 0.583 V with its
    KR1 halves at 86 mV of Vsd (tp 0.669 V) and the outp sense device at 0.3 uA (the replica's
    outputs carry +-60 mV of standing differential output, so one sense pair is fully switched);
    the filter's nodes are 26-28 mV above vcm with cmk at 0.556-0.561 V. The node error grows
    steadily with the code (tt: 2, 11, 26 mV at codes 0, 16, 31; slow_hot: -4, 7, 28 mV), the
    replica's faster (tt: 1, 13, 43 mV). Fix: outside bias_gen (the transconductor's common-mode
    range against dVc).

14. **Loops bench took 5.2-5.8 min a corner.** Cause: each start-up transient (`tran 20n 25u
    24.9u uic`) took 2.5-3 min: with no largest step given, ngspice uses (tstop - tstart)/50 =
    2 ns, from the saved window, for the whole 25 us. Fix: largest step 20 ns (the print step):
    25-33 s a transient, the loops bench 70-79 s a corner. At fast, code 31 the end state depends
    on that step (latched with 2 ns, not with 20 ns); both fail the row (item 12).

15. **Trim: step caps of 2.25 % below code 16 and 1.76 % above conflict with the span.** Sixteen
    steps of at most 2.25 % reach at best k(0) = 1.0225^-16 = 0.70047, fifteen of at most 1.76 %
    at best k(31) = 1.0176^15 = 1.29914; k(0) <= 0.70 needs 2.2543 % and k(31) >= 1.30 needs
    1.7645 %. The generator keeps k(0) = 0.699 and k(31) = 1.301 (2.263 % and 1.770 %). Measured at
    tt (.op of the whole filter at each code): k(0) = 0.6991, k(31) = 1.3035, steps 2.259-2.268 %
    below code 16 and 1.771-1.809 % above (cell of 04:14: k(0) = 0.6992, k(31) = 1.3025, steps
    2.258-2.267 % and 1.770-1.791 %). The tap voltages hold the design within 0.015 %; the
    top steps grow because the servo amplifier's error (Vd against refp - refn) rises from
    0.32 % at code 16 to 0.53 % at code 31 as the replica's output common mode climbs from 13 to
    43 mV above vcm, the reference pair's (item 13). Tails 16/8 instead of 8/4 (scratch) cut that rise to 0.12 %
    but moved k(0) the wrong way at slow_hot (0.7018 against 0.7016): not kept.

16. **Trim span lost at slow_hot.** Symptom: whole filter at slow_hot, k(0) = 0.7016 and k(31) =
    1.2995 (.op at codes 0, 16, 31), outside 0.70-1.30; the taps themselves (refp - refn over V0)
    read 0.7012 and 1.2987. Cause: the string's ratios are of one long centre block (135.77 um)
    against 3 um segments, and the rppd's end resistance does not follow its body over the
    corners: a 3 um rppd falls 1.2 % against a 135.77 um one at slow_hot (.op of the two at each
    corner; -0.4 % at slow, +0.3 % at fast). Fix: scripts/bias_trim_gen.py builds each centre
    block as 36 pieces of about a segment's resistance (3.51 um, the last 3.39 um), so every rppd
    of the string has a 6-9 % share of end resistance. String alone (ideal 1 uA feeds, scratch):
    k(0) 0.6989-0.6990 and k(31) 1.3008-1.3010 at all four corners (before: 0.6983-0.7012 and
    1.2987-1.3014). Whole filter at slow_hot: k(0) = 0.6994, k(31) = 1.3017; tt unchanged (k(0) =
    0.6991, k(31) = 1.3035, steps as in item 15).

17. **Servo and replica_cm margins thin at slow, code 0.** Symptom: 55.2 and 51.3 deg (loops
    bench, slow; servo crossing at 0.47 MHz, replica_cm at 0.77 MHz). Cause: the servo's
    crossover sits close to the replica's shared common-mode loop at slow, code 0 (the DDA's
    pairs are least compressed at the smallest Vd and the lowest temperature). Tried: Miller
    capacitor 6 -> 7.5 / 9 pF: 60.8 / 57.2 and 64.9 / 61.8 deg, but start-up at slow_hot
    16.4 / 19.0 us against 13.3 us (after release pg2 falls from vdd at 0.065 V/us, ~0.4 uA
    into 6 pF, and the filter stays dead until vc2 passes vc1, ~10 us at slow_hot): not kept. Fix: the zero-nulling
    rppd 15 -> 45 kohm (zero at 0.59 MHz): slow, code 0: 87.9 / 70.0 deg; start-up at slow_hot
    12.2 us (scratch, startup deck). With the cell of 04:14: servo at slow, code 0 86.1 deg
    (15 kohm) and 104.2 deg (45 kohm), fast, code 0 86.4 and 101.0 deg; start-up at slow_hot
    16.2 us (15 kohm) and 17.0 us (45 kohm, startup bench).

18. **The replica's output cascode starves; two DC states.** Symptom: at slow_hot, code 0 the loop
    deck's .op has two solutions with the same Vd/V0 = 0.6999: dVc = 95.4 mV (nodeset without
    the broken nets, as the bench) and 88.3 mV (nodeset on every node); both hold through a
    20 us transient from their .op, and the start-up transient lands on one or the other
    (15 or 45 kohm of Rz). Cause: the replica's outputs carry its DC differential current,
    +-G*V0 = +-3.2 uA here (+-6 uA at code 31), against the output sinks' 2 uA fixed + 1.4 uA
    trim: the outn cascode carries 0.19 uA, its regulated-cascode loop has no gain, x2 leaves vx
    (x1 - x2 = 11 mV), and the replica's G per dVc depends on that state. The filter's cells
    carry no DC differential current; if their G follows K*dVc/2 it differs by the ratio of the
    two dVc, 8 % (inferred, not measured on the filter). With the replica's V0 and the string's u halved (scratch, 0.5 uA string), dVc
    at slow, code 0 fell from 76.4 to 60.7 mV for the same Vd/V0 (the replica no longer
    starved), but then the shared loops ran out of range at the low end (replica_cm no
    crossover at slow, code 0) and the start-up at slow_hot, code 0 did not bring up the rails
    in 25 us (the DDA's reference differential halved, so less of its tail current slews
    pg2; not measured further). Not kept; open: the
    replica needs standing output current above its DC signal current, or a DC signal smaller
    than the cascodes' current, with the common-mode range to match (transconductor and
    bias_gen together). With the cell of 04:14 (cascodes ~10-16 uA) the .op at slow_hot, code 0
    found one state from both nodesets and from the old state's nodeset (dVc = 86.2 mV,
    x1 - x2 = 4.5 mV); at slow, code 0 likewise (dVc = 61.4 mV). Checked at those two cases only.

19. **State with the transconductor of 04:14 (loops bench, this bias_gen).** tt, slow, slow_hot
    pass (least 69.4, 69.8, 72.5 deg: the cascode loops); fast fails: replica_cm at code 31 has
    no crossover (|T| -13.6 dB at 1 kHz): dVc = 0.185 V, the filter's nodes 33-46 mV and the
    replica 73 mV above vcm, the cmk integrators at 0.53-0.56 V (end of range). At slow, code 0
    replica_cm passes at 145.6 deg but with 1.6 dB of loop gain at 1 kHz (crossing at 0.09 MHz):
    the replica's shared loop is near the low end of its range there (dVc = 61 mV; replica 9 mV,
    nodes 6-7 mV below vcm). The cells' common-mode range must cover dVc from 61 mV (slow, code
    0) to 185 mV (fast, code 31). The dVc at slow, code 0 fell from 76.4 mV (cell before 04:14)
    to 61.4 mV for the same Vd/V0: the replica's output cascode no longer starves (item 18).

20. **The rail hold-off blocks gmin stepping at slow.** Symptom: bias_gen with its replica
    alone (the signal path left out, scratch .op at slow, code 16 in build/w-slowop/scratch)
    fails gmin and source stepping as the whole filter does, and every search deck of the gm
    bench at slow needs two transient operating points (about 50 s a deck, signoff sim gm
    --corner slow, build/w-slowop/gm-slow-main). Cause: along the homotopy the loaded vbo line
    trips the hold-off comparator (rdn), and the rails switch between held and released
    within one step (4 to 5 Mohm a node). With rel tied to vdd by an ideal source (scratch
    only) gmin stepping converged in 2 s, and with vc1 or vc2 from an ideal source it did too.
    Not mended: the hold-off keeps the rails off until the bias lines are up (item 3), and the
    signal path fails the homotopy by itself (whole-filter entry on the slow operating point).

21. **vc1 below its reference at slow in the whole filter.** Symptom: at slow, code 16 vc1 is
    0.824 V against a1 = 0.854 V (scratch .op of the whole filter, Newton from the power-up
    state), while the gm bench's lighter circuit holds vc1 at 0.8506 V (signoff sim gm --corner
    slow, build/w-slowop/gm-slow-main). Cause: the OTA's output pg1 sits at 0.444 V, 28 mV above
    its tail node t1 (0.416 V), so XM1B is in triode and pg1 can go no lower. At a Vsg of
    0.64 V the 40/0.13 pass device cannot carry the twelve cells' current (1.45 mA from the
    supply) with vc1 at a1. The filter's vc1 devices therefore run with about 27 mV less
    overdrive than the gm bench measures its triode margin at. Not mended: raising vc1 moves
    the working point at slow. A wider pass device, or an OTA whose output reaches closer to
    vss, would let the regulator hold vc1 there. Checked at slow, code 16 only.

## Test path: neg_gm, comparator, mux, counter, testmode bench

Each: symptom, cause, fix. Scratch decks ran in ngspice 45 with the kit's models at the corner
named; "bench bias" means ideal 1 uA currents into the reference diodes and ideal rails
(vc1 0.86, vc2 0.98, vcm 0.26, vx 0.78 V), "filter bias" means top/solway_filter.spice.

### neg_gm: a plain cross-coupled pair cannot set 25-50 mV a side (tt, bench bias)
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

### Comparator hysteresis below 10 mV at the fast corner (scratch, bench bias)
- Symptom: with the cross-coupled loads 1.2 x the diodes, the hysteresis width (slow triangle,
  trip up minus trip down) was 11.6 mV at tt but 7.6 mV at ff 85 C 1.32 V (R9: 10-20 mV).
- Cause: the trip points scale with the pair's gm/Id, lowest at ff and hot.
- Fix: k = 1.25: 17.1 mV tt, 18.9 mV ss -20 C, 17.8 mV ss 85 C, 11.9 mV ff 85 C.

### R7 dummy sized on G_s's gates alone was 0.8% too large (tt, bench bias)
- Symptom: with the dummy equal to G_s's two input gates a side (W 5.4 um), n1's capacitance
  (Im Y / 2 pi f at 1 GHz) was 0.8% higher in test mode than in normal mode.
- Cause: neg_gm's capacitance rises when it turns on (+5.8 fF differential with the first
  neg_gm, +14 fF with the final one) and the dummy, at vdd, is more strongly inverted.
- Fix: dummy W = 2.1 um (6 fF of n1 capacitance per um): 1.2365 pF normal, 1.2364 pF test at tt
  (bench bias); 1.2388 and 1.2412 pF (+0.19%) with the filter's own bias at code 16.

### Test mode makes the n1/n2 common-mode loops oscillate (tt, bench bias and filter bias)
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

### Resonator below fc: ratio ~0.94-0.95 (tt, filter bias)
- Symptom: the test-mode resonance of n1 (Im Y = 0, neg_gm off) was 4.084 MHz against the
  filter's fc of 4.313 MHz at code 14 (0.947; 0.944 at code 16 in a scratch run, 0.925 at fast,
  0.972 at slow_hot), so the count would miss the 0.96-1.04 ratio row.
- Cause: n1's total capacitance is 1.240 pF against the planned 1.144 pF (device and wire load
  ~175 fF, not the 80 fF the MIM sizing assumed); n2 and n3 are within ~1% of plan (1 GHz
  admittance, bench bias: n2 3.027 pF, n3 3.742 pF). The resonator sees C1 fully, fc less.
- Fix (proposed, in top/solway_core.spice, not this block's file): n1's MIM halves 17.92 um
  square instead of 18.78 um (-95 fF). Scratch run, tt, code 16, filter bias: fc 4.531 MHz,
  resonance 4.467 MHz, ratio 0.986.

### The R9 noise rule cannot pass with this circuit's noise (tt, filter bias)
- Symptom: .noise in test mode with neg_gm off gives 4.7-5.0 mV rms differential at n1 (1 to
  20 MHz; equivalent current ~16 pA/rtHz between n1n and n1p near fc); 100 x that is 0.5 V,
  ten times the 25-50 mV a side that R6 asks for, so start_us and ratio would never print.
- Cause: the noise at n1 is ~5700 x kT/C in power: thermal channel noise (idid) of the
  transconductors' regulated-cascode amplifiers (XPO, XPA, XNO, XMA devices of xg21, xg_s,
  xg_in lead the per-device list at 10 MHz), converted to output current by the triode cell's
  conductance at X, into a resonator whose own loss is only ~2 uS.
- Fix: none here; the bench applies the locked definition as written (noise_uv is the n1 noise
  with neg_gm off, from .noise) and prints why the figures are withheld. Lowering the cells'
  noise, or a settled reading of "the rms of the injected noise", is needed.

### slow_hot: n1's loss 12.5 uS; slow: no operating point (filter bias, code 16)
- Symptom: at slow_hot the resonator's loss at n1 was 12.5 uS (25% of G) and neg_gm's net
  -0.95 uS (no oscillation); n1's common mode sat at 0.205 V against vcm 0.244 V. At slow
  the whole filter's operating point failed (transient op, timestep too small).
- Cause: not in the test path's cells (the same loss with neg_gm off); the cells' common mode
  and output sinks at slow_hot, and the filter's bias at slow, are the other blocks'.
- Fix: none in the test path; see the whole-filter items below.

### The 60 us transient is over its time budget (tt, filter bias, transconductor of 00:27)
- Symptom: signoff sim testmode at tt stopped at its 30-minute limit in the transient (runs of
  00:21 and 01:17, build/w-test). Its deck cut to 4 us took 124 s (5028 accepted points,
  ~1250 a microsecond): 60 us would take ~31 min against the 12 core-minutes of R10.
- Cause: not yet found; the 2 ns output step caps the internal step at 2 ns (2000 points in
  4 us at least), and the PWL noise adds a breakpoint every 20 ns.
- Fix: see the next three items; the deck now takes its tones as one behavioural source and
  the clock as a digital oscillator.

### Test-mode transient slowed by trtol 1, and gear read the frequency low (tt, old cell)
- Symptom: on a 14 us cut of the transient (build/w-test/tr, gear, KLU, reltol 1e-3, largest
  step 10 ns) the run took 140 s and the oscillation read 4.116 MHz. With trap and 5 ns it took
  97 s and read 4.152 MHz; trap at 2.5 ns read 4.156 MHz, gear at 5 ns 4.138 MHz in 162 s.
- Cause: with any XSPICE A device in the deck ngspice lowers trtol from 7 to 1 for the whole
  circuit ("Reducing trtol to 1 for xspice 'A' devices"), so the truncation-error control keeps
  the steps short; gear's numerical damping at ~23 steps a period lowers the frequency by ~1 %
  (4.088 MHz with `set xtrtol=7`, which halves the time, so that was dropped).
- Fix: the transient alone runs trap with a 5 ns largest step (~46 a period), trtol left at 1.
  Its window was also cut to 55 us (tm_en at 1 us, valid at 54.2 us, read at 54.9 us).

### Test-mode static runs spent minutes in their operating points
- Symptom: at tt (build/w-test/testmode-tt-a) cap_mode1 took 162 s and loss_en1 141 s, the
  normal-mode decks 14 s. At slow each deck took 2 to 6 min, normal mode included.
- Cause: with neg_gm on (and at slow in either mode) the direct Newton iteration, both gmin
  schemes and source stepping fail before ngspice's transient op succeeds, and the AC or
  noise analysis repeats the whole sequence after the deck's own op.
- Fix: partial. Each static deck starts from the operating point of the one before (.nodeset):
  the test-mode decks from normal mode, the loss and noise decks from test mode. From normal
  mode cap_mode1 still took 64 s at tt and 6 min at slow (testmode-tt-c, testmode-slow-d):
  dynamic gmin stepping clears the nodeset, so the gain is small where the first iteration
  fails. At slow the plain operating point of the trim bench's fc deck also failed after
  10 min before the power-up state gave it in 5 s. Skipping straight to the transient op
  (`optran 1 0 0`) was not taken: its 10 us end state need not be settled.

### neg_gm below twice the loss (R19, filter bias, transconductor of 6a3dc60)
- Symptom: with the first cut (cross pair beside a diode pair) the testmode bench gave a loss at
  n1 of 4.78 uS against -5.28 uS at tt (5.1 mV a side; testmode-tt-a); the old transconductor
  gave -3.0 uS against 8.2 uS at slow_hot. The new cell's loss is 4.8 uS at tt, 7.6 at fast and
  7.9 at slow_hot.
- Cause: -G was the difference of the cross pair's conductance (weak inversion) and the diode
  pair's (moderate inversion). The two follow temperature and current differently, so the
  small difference collapsed at slow_hot, where the reference current is lowest (0.81 of tt,
  I_ref follows vdd/R) and Vt highest.
- Fix: the diode pair is replaced by two diode doublets (9:1 widths on a shared source, one
  each way round), and every pair device runs in weak inversion, so all terms follow
  I_ref/(n Vt) alike. The doublets conduct little near zero and most near +-n Vt ln 9, which
  sets the amplitude. DC sweeps of the cell alone (ideal reference currents 1, 0.825, 0.81 and
  1.21 uA into the bias diodes, n1 at 0.225 vdd) and a describing-function estimate chose
  tails of 6 + 5 + 5 uA first: -15.3 uS against 7.6 uS at fast (35.5 mV a side, start 1.8 us;
  testmode-fast-b) but -9.6 uS against 7.9 uS at slow_hot (16.8 mV a side; testmode-slow_hot-b).
  The tails went to 10 + 8 + 8 uA at L = 0.3 um: -25.7 uS against 4.8 uS at tt
  (testmode-tt-c), but n1's capacitance rose to 1.219 pF in normal mode against 1.174 pF with
  the first cut. The final cell has tails of 11 + 9 + 9 uA (31 uA at tt against the 20 uA
  budget) and L = 0.2 um: n1 1.197 pF, -25.0 uS against 4.82 uS, 43.0 mV a side at tt
  (testmode-tt-d); -26.0 uS against 7.65 uS, 47.1 mV a side at fast (testmode-fast-d);
  -16.75 uS against 7.93 uS (2.11), 33.3 mV a side at slow_hot (testmode-slow_hot-d); 37.8 mV
  a side at slow (build/w-test/r21new), where the bench's conductance figure was not valid
  (next items) and the cell alone gives ~-23 uS against a loss of 2.8 uS.
- Also seen: the oscillation runs 3 % below the small-signal resonance of n1 (3.976 against
  4.097 MHz at tt, 3.891 against 4.021 MHz at fast), on top of the resonance's own 5.4 % below
  fc, so ratio reads 0.917 at tt and 0.920 at fast. With the first cut it ran 2.1 % below (old
  transconductor, tt, 31.5 mV a side). The shift grows with neg_gm's excess over the loss and
  with the amplitude (harmonic current in a resonator of Q ~6, and the devices' capacitance
  over the swing); it is part of what R18 must absorb.

### neg_gm's conductance at slow read from a point mid-oscillation (slow, filter bias)
- Symptom: at slow the testmode bench gave -6.6 uS for neg_gm (2.4 times a loss of 2.8 uS)
  where the cell alone at its bias gives about -23 uS (testmode-slow-d).
- Cause: every DC method failed for the test-mode decks with neg_gm on, and ngspice took the
  end of its 10 us transient op as the operating point; the oscillator had started, and n1p
  and n1n stood 67 mV apart, so the AC linearised a compressed neg_gm. The check on n1's
  common mode alone passed it.
- Fix: each static deck prints n1's differential voltage at its operating point; runs with
  neg_gm off fail beyond 5 mV, and neg_gm's conductance is given only from a DC solution.

### R7 dummy too small for the new neg_gm (fast, filter bias)
- Symptom: with the dummy at W = 2.1 um, n1's capacitance in test mode was 1.37 % below normal
  mode at fast (1.0929 against 1.1080 pF, testmode-fast-d).
- Cause: the new neg_gm's devices change their capacitance more when the tails turn on, and
  the new transconductor's input devices differ from those the dummy was sized on.
- Fix: dummy W = 3.6 um: -0.26 % at tt (testmode-tt-d), -0.61 % at slow (testmode-slow-d) and
  -0.55 % at fast (fast's two cap decks rerun with the new mux, build/w-test/capchk).

### neg_gm's sinks returned 1.6 times their nominal current (DC sweep of the cell, tt)
- Symptom: the cell alone at its bias took 6 uA net out of each side of n1 (sinks 14.4 uA
  each against 8.75 uA nominal).
- Cause: the vbn reference is a 1/1 um diode, and a single 8.75 um finger carries more per um
  of width in the model. The first cut's 6/1 sinks had the same excess, absorbed by n1's
  common-mode loop.
- Fix: sinks in 1 um fingers and tails in 2 um fingers, as their reference diodes: the net
  current into n1 is -1.0 to +0.3 uA over the corners.

### The comparator's supply current depends on a microvolt at n1 (normal mode)
- Symptom: power bench at tt, ua_comparator 8.09 uA on the schematic and 12.80 uA on the
  Magic-shaped transconductor (the same circuit), so mw 2.4907 against 2.4963; the
  comparator's node o1 sits at 0.0002 V in one run and 1.1998 V in the other.
- Cause: in normal mode n1p and n1n are equal, so the comparator rests in whichever state the
  last microvolt of offset gives, and its inverter draws 4.7 uA more in one of them.
- Not mended: power carries about 6 uW from it; the comparator could be held in one state
  while test mode is off.

## Whole filter and its benches

Each: symptom, cause, fix. Figures name the run that showed them; scratch decks were run with
ngspice 45 and the kit's models at the corner named.

### Transconductor output sinks at 0.26 V (first cut, tt)
- Symptom: an NMOS sink carrying the cell's full current (46 uA) at the output common mode of
  0.26 V has an output conductance of 20-40 uS (W = 10 um, L = 1-4 um; scratch deck, tt), close
  to G = 50 uS; an ideal-ladder study (ideal VCCS, ngspice) showed that a node loss go/G of 20%
  leaves 28.0 dB at 8.6 MHz against the 27 dB limit, so such sinks would eat the margin.
- Cause: 0.26 V leaves a sink no room for saturation or a cascode; go ~ I/2.5 V there.
- Fix: the CM-controlled sinks sit at the X nodes (0.8 V, saturated), and the outputs carry
  only ~10 uA through a self-cascode sink (4u/2u under 40u/0.5u), ~0.6 uS at 0.26 V.

### Bench bias diodes wider than a finger's model range (scratch harness, tt)
- Symptom: a core simulation settled with every node at 0.077 V and the CMFB saturated.
- Cause: the harness's scaled reference diodes were single fingers of 24-96 um; the kit's
  model is valid to 10 um a finger, and gave a wrong bias.
- Fix: fingers (ng) so that w/ng <= 10 um, in benches and cells alike.

### Dead operating point through the common-mode feedforward (slow, code 22)
- Symptom: the trim bench's AC run at slow, code 22, and an mc sample at slow sat on a dead
  state: every integrator node at ~0.1 mV, cm1..cm5 at 0 V, vc2 0.660 V below vc1 0.727 V,
  gain -300 to -400 dB (scratch .op of the whole filter, ss, -20 C, 1.08 V). The start-up
  transient at slow reaches the working state, so only .op found it; a .nodeset of the ten
  node voltages to 0 V reproduced it at will.
- Cause: the feedforward's sense devices (gates on the nodes, sources at vc1) turn fully on
  when the nodes sit at 0 V; mirrored into the X sinks without bound, they pull X below vx,
  the regulated cascodes shut, and the outputs (the next cells' inputs) stay at 0 V: a
  self-holding state. The CMFB was at its limit (its sinks off) and could not pull out.
- Fix: a series limiter under each feedforward X sink (40/1 at vbn, ~40 uA, in triode with
  ~9 mV across at the ~20 uA of normal operation). The same .op with the nodes set to 0 V now
  converges to the working state (n1 0.246 V, vc2 0.923 V); gm at tt unchanged (g_us 50.00).

### Each whole-filter .op spent 18 s in failing gmin stepping (all benches)
- Symptom: every .op of the whole filter logged "dynamic gmin stepping failed", "true gmin
  stepping failed", then "source stepping completed": 18 s of a 5 s solution (tt).
- Cause: the operating point is reached only by source stepping; ngspice tries both gmin
  schemes first.
- Fix: gminsteps=0 in the configuration's [spice] options: the same operating point (n1
  0.278919 V either way) in 5 s; cmfb 348 -> 169 s, trim 290 -> 142 s at tt.
- Later: with the tracking sinks the order turned round. Gmin stepping finds the operating
  point in about 17 s and source stepping fails, so with gminsteps=0 each .op fell back to a
  transient operating point of 1.5-8 min. gminsteps=0 was taken out of the options.

### The 60 us test-mode transient over its budget (tt)
- Symptom: on an 8 us cut of the testmode transient (tt, 03:15-03:30 runs, 5-8 other runs on
  the machine) the default solver at reltol 1e-4 took 234 s; the 60 us run did not finish in
  19 min.
- Cause: ~40 time points each 125 ns clock period, most of them regrowing the step after the
  clock's two edges; each point costs ~14 ms of model evaluation (about 900 MOS and 80 rppd).
  The noise PWL's breakpoints (50 a microsecond) added about a third.
- Fix: in the transient only, KLU and reltol 1e-3 (119 s), and the noise as a behavioural
  source (pwl of time, no breakpoints): 104 s for the 8 us cut. A smooth clock without
  breakpoints (tanh of a sine, 1 ns edges) gave no gain: the edges then cost as many points
  through the error control.

### Mismatch samples at slow latch or lose a cascode (mc at slow, samples 1 and 2)
- Symptom: the plain .op of mismatch samples at slow failed (source stepping failed; the
  transient fallback either stopped with "timestep too small" or landed on a latched state with
  n1, n3, n5 at ~0.7 V and n2, n4 at 0 V, gain -20.7 dB). From each sample's own power-up state
  (20 us start-up transient, then .op with .nodeset), sample 1 gave a passband gain of
  -25.3 dB (nominal -6.96 dB) and sample 2 +0.20 dB with a 97.9 mV offset
  (signoff sim mc --corner slow --samples 2, 03:40-03:45 runs).
- Cause: in sample 1, G_in's x2 sat 19 mV below vx with its cascode gate g2 at 0.72 V: the
  cascode was off. Each cascode carries only ~9 uA of the ~45 uA that reaches X; the rest
  goes to the X sinks (local loop ~16 uA, feedforward ~20 uA), short devices (L = 0.3 um)
  whose mismatch at slow is enough to take more than the cell gives on one side. The
  latched states come from the cells' common-mode coupling between neighbouring nodes at
  large signal, beyond what the common-mode loops can absorb.
- Fix: open. The benches now take their operating point from power-up where the plain .op is
  not the working one (benchlib.live_run; mc always); the cell needs more cascode current
  (less X-sink current) and matched, longer sinks. mc_gain and mc_offset stay pending.

### The planted fault gave an error, not a failed row (faults check, tt)
- Symptom: the first planted fault (the regulated-cascode amplifiers' inputs swapped) made the
  gm bench stop: "the search for dVc did not converge in 12 steps; no figures" (signoff run,
  04:36 CI run on a clean clone); signoff counts a run that gives no value as an error, not as
  gm_peaking going from pass to fail, so the fault check failed.
- Cause: with both cascode loops positive the cell latches (x1 at ~0.2 V, G ~ 1e-10 S at every
  dVc): the bench rightly gives no figure. And |Gm(f)| up to 100 MHz does not move for slips that
  leave the cell working: without the 20 fF compensation, with it on the mirror node, with 100x
  of it, with a 10x amplifier tail, peak_db stayed 0 dB (scratch patches, tt).
- Fix: the planted fault is now a wrong node on one line, the output's grounded MIM wired to
  the input inp instead of vss (tests/faults/output_mim_to_input.patch): peak_db 3.96 dB at tt.
  The regulated cascodes' own stability is judged by the loops bench (second review, case 1).
- Later: once the transconductor was drawn, a slip in its schematic alone no longer reaches
  the simulation (the patched schematic fails LVS, and the extraction loses the inner nets'
  names, so the gm bench stopped with an error in CI). The fault now puts the cascode loops'
  compensation MIMs on x1 and x2 instead of g1 and g2 in the schematic and the layout's table
  alike (tests/faults/cascode_mim_on_x.patch, rebuilt by make layout): LVS matches and peak_db
  is 5.24 dB at tt (scratch copy, `signoff sim signoff/solway.toml gm --corner tt`). With the
  MIMs only made smaller (24 fF against 70 fF) the peak was 0.26 dB, not caught.

### KLU refuses .nodeset: every test-mode transient aborted (CI run of 04:49)
- Symptom: at all four corners the testmode transient, started from the power-up state,
  stopped at once: "The needed element doesn't exist in the matrix, but KLU mode cannot create
  a new element. Please specify an existing element for .nodeset", then "out of memory".
- Cause: ngspice 45's KLU solver cannot take .nodeset.
- Fix: the transient runs with KLU from its plain operating point; only where that fails or is
  latched does it run again from the power-up state, with the default sparse solver.

### Test-mode transient at slow stops (CI run of 05:22)
- Symptom: at slow the transient's plain operating point failed ("transient op failed,
  timestep too small"); from the power-up state the run then stopped at 11.5 us, 9.5 us after
  tm_en rose, "timestep too small, cause unrecorded".
- Cause: not isolated. A 0.8 us cut of that deck from 10.8 us (build/w-test/r21, gear, reltol
  1e-3, 10 ns largest step, analog clock) stopped at the same 11.527 us with the step at
  1.25e-20 s; with reltol 1e-4 it passed; cshunt 1e-17 F did not help. The step collapsed
  after growing normally, as in a Newton failure at one point rather than a slow stiffening.
- Fix: the transient now runs trap with a 5 ns largest step and the digital clock. With the new
  transconductor and neg_gm the slow deck, run from its power-up state as the bench runs it,
  completed 55 us in 537 s (build/w-test/r21new): code 127, 37.8 mV a side, start 0.89 us,
  ratio 0.931. The bench itself at slow still exceeds signoff's 30 minutes before its
  transient ends (see the static runs item).

### Every mismatch sample simulated its own nominal (CI run of 04:49)
- Symptom: mc took 1.5-2.5 min a sample, half of it the nominal, the same for all 30.
- Cause: the kept nominal's key included the header, whose .option line carries the sample's
  seed, so no two samples shared a key.
- Fix: the key leaves out the seed and comment lines; a sample's operating point starts from
  the nominal's power-up state, and only where that .op fails or is latched from its own
  power-up. mc: 16.1 core-minutes for 30 samples (CI run of 05:22).

### The power-up transient stopped at ~11 us in half the mismatch samples (CI run of 04:36)
- Symptom: with a 10 ns largest step (as in the startup bench) the power-up transient that
  gives mc its operating point stopped with "timestep too small, trouble with node vdd" at
  10.6-14.4 us in 11 of 30 samples at slow.
- Cause: in those samples one node's common mode fell from ~0.7 V during power-up and the
  cascodes of a cell beside it shut (a scratch rerun saving 10.8-11.4 us: xg43's cascode gates
  went to vdd while n4 fell from 0.70 to 0.53 V); the step control could not follow the edge.
- Fix: 5 ns largest step, and where that still stops, once more with 2 ns (benchlib.
  power_up_nodeset); the power-up also ends at 15 us instead of 20 us to keep mc's time.

### Every operating point at slow falls back to the transient operating point
- Symptom: with the tracking sinks, each .op of the whole filter at slow (ss, 1.08 V, -20 C)
  logs failed dynamic gmin, true gmin and source stepping, then a transient operating point of
  about 60-85 s (fc deck of the testmode bench at slow, scratch copies); the cmfb bench took
  19 min at slow and the testmode bench's static runs about 25 min.
- Tried: itl1=300 and 1000, gmin=1e-11, rshunt=1e12, gminsteps=srcsteps=100, and a .nodeset of
  the six bias lines from the converged solution: none let a stepping method finish (the
  stepped runs that failed named xdut.vcm).
- Cause: ngspice's gmin stepping is a homotopy that loads every node with a conductance to
  ground and lowers it step by step, and the whole filter has no continuous path along it at
  slow. Scratch runs of the same steps done by hand (.op with rshunt = 1e4 to 1e12 ohm, each
  started by .nodeset from the one before; decks in build/w-slowop/scratch, the trim bench's
  slow header and cells, code 16) found two folds. The signal path alone, with its bias lines
  from ideal sources, sits in the latched alternating state at 1 Mohm a node (n1, n3, n5 at
  0.70-0.73 V, n2 and n4 at 0 V), and that branch ends between 1 and 3 Mohm. bias_gen and its
  replica alone switch from released rails (vc1 0.680 V) to held ones (vc1, vc2 and a1 at 0 V)
  between 4 and 5 Mohm, because the loaded vbo line trips the rail hold-off (bias_gen item 20).
  Source stepping fails near zero supply, where the solver reports a singular matrix at the
  trim string's rppd nodes. Newton alone converges in 3 s from a .nodeset of the solution, and
  the DC solution is the same from the transient op's end state and from the power-up state.
- Fix: the benches start the corner's .op from the state that power-up reaches there
  (benchlib.bench_power_up, one 15 us power-up a bench run, 62 s at slow), and repeat it plain
  only where that is not the working one (benchlib.live_run; cmfb's loop and step decks too).
  The trim search at 27 C and 1.2 V and the test-mode transient (KLU refuses .nodeset) stay
  plain first. From the power-up state the filter's nodes at tt are those of the plain .op to
  within 1 uV (scratch op, code 16), and at slow each corner .op takes about 3 s. Test-mode runs
  in the testmode bench start from a second power-up with the test switches closed, and with
  neg_gm on from that state less neg_gm's own nodes (from the full state Newton did not
  converge at slow, from this one it did, with n1 at rest). The circuits are unchanged,
  because the latched branch belongs to the transconductor's common-mode coupling.

### The plain .op left the test comparator at its metastable point (tt)
- Symptom: the trim bench at tt gave fc 4.3303 MHz from the power-up state against 4.3261 MHz
  from the plain .op (signoff sim trim --corner tt, build/w-slowop/trim-tt and trim-tt-main),
  at equal node voltages of the filter, and the same at reltol 1e-6 (scratch copies).
- Cause: gmin stepping ends with the comparator's hysteresis latch at its balanced, unstable
  point (a = b = 0.297 V, o1 = 0.78 V), which loads n1 otherwise than a decided latch (from
  power-up a = 0.345 V, b = 0.100 V, o1 = 1.2 V). At slow the plain .op and power-up found the
  comparator decided in opposite states.
- Fix: the power-up state is the one the circuit reaches and is now what the AC runs
  linearise. The metastable point and the decided latch differ by about 0.1 % of fc. This was
  not measured further.

### The transient operating point at slow stopped short of the DC solution
- Symptom: with the operating point from the power-up state the trim bench at slow gave
  fc_trimmed 4.3007 MHz and atten_8m6 29.03 dB (signoff sim trim --corner slow, build/w-slowop/
  trim-slow) against 4.1792 MHz and 30.23 dB from the transient op (build/w-slowop/
  trim-slow-main), both at code 26.
- Cause: ngspice's transient op runs 10 us, and at slow the bias servo has not settled by
  then. At code 26 its end state had vc2 3.2 mV below the DC solution (pg2 3.6 mV and rep_cm
  2.8 mV off), so dVc and G were about 3 % low (scratch .op at code 26, transient op against
  Newton from the power-up state). The AC runs linearised that state.
- Fix: none needed beyond the entry above. Every figure at slow that came from an AC run after
  a transient op (fc, atten_8m6, cmfb margins, test-mode statics) carried this error, and mc was
  not affected because it always started from its power-up state.

### Test-mode capacitance of n1 after the phase-lead MIMs (tt)
- Symptom: n1's capacitance in test mode 1.46 % above normal mode, then 1.6 % with the dummy
  gates cut from 3.6 to 1 um (testmode bench at tt).
- Cause: the dummy MIM that stands in for G_s's phase-lead MIMs was the same size as they are,
  while a lead MIM reaches X (not ground) and neg_gm's own rise adds to it.
- Fix: dummy MIM 104 fF against the lead MIMs' 140 fF.


### Alternating common-mode mode under 50 deg at two crossings
- Symptom: `make crossings` (gm, startup, loops, cmfb, trim): cmfb_pm 49.4 deg at fast with
  1.08 V and 43.5 deg at ff with wcs passives (code 25), both the joint alternating-sign mode;
  50.9 deg at the fast corner in CI.
- Cause: the mode crosses over at 5-6 MHz, where the replica path's lag behind the cell's own
  common-mode path leaves a high-pass common-mode transfer from each node to the next; it is
  largest with fast devices and a high trim code.
- Fix: the wider replica of "Inner nodes' common-mode loops under 50 deg" below; on the drawn
  cell the least margin at the five crossings is then 50.99 deg (ff with wcs passives, node 3's
  whole loop) and the alternating mode 76.1 deg or more (`signoff sim
  crossings/solway_crossings.toml cmfb`, cell of c3948e6).

### Per-block currents of the power bench read half on the Magic-shaped cell
- Symptom: with the vdd devices found by nets and a sign taken from the written order of drain
  and source, ua_cells_vdd read 156.6 uA on the Magic-shaped cell against 307.8 uA; with the
  terminal currents ide and ise, -307.8 uA on the schematic (power bench at tt).
- Cause: PSP reports ids, ide and ise with drain and source ordered by the bias, never as
  written (scratch deck at tt: both orders give ids = ide = 45.65 uA, ise = -45.65 uA).
- Fix: ids of every device with one end on vdd, added without a sign: the end on vdd is
  always the device's source (PMOS) or drain (NMOS).

## Transconductor layout

### One-via stacks under Metal4's least area
- Symptom: the first drawing (layout/transconductor.py) failed the kit's DRC with six M4.d
  errors (Metal4 area under 0.144 um2) at the MIM taps and the vss plane's ties
  (`signoff run signoff/transconductor.toml --only drc`).
- Cause: the kit's via_stack with one via a layer draws a 0.29 x 0.2 um Metal4 pad between
  Via3 and Via4.
- Fix: a 0.4 um square Metal4 pad at every such stack.

### X nodes loaded unequally by the spines on the axis
- Symptom: an early drawing gave x1 28.5 fF and x2 22.5 fF of wiring in all
  (`signoff extract signoff/transconductor.toml transconductor`).
- Cause: the spines of the unpaired nets sat at 0.5 um pitch on alternate sides of the axis,
  so the innermost pair spine had vss beside it on one side only, and a mirrored pair that
  could not share a channel slot took slots far apart.
- Fix: a spine each side for the bias lines and rails, spine pitch 1 um, and such a pair in two
  neighbouring slots. The tracking cell as drawn: x1 31.7 fF, x2 31.3 fF.

### Phase-lead MIMs have no ground plate
- Symptom: the script refused the lead MIMs (inp to x1, inn to x2): every MIM's bottom plate was
  part of one vss plane of Metal5.
- Fix: a MIM whose bottom is a signal net keeps its own Metal5 plate, cut out of the plane with
  1 um around it and tapped from its net's spine under the plate. The holes of the plane are
  merged and closed by 0.3 um, since the first drawing left 0.1 um slivers between a lead MIM's
  cut-out and a top-plate tap's hole (two M5.a errors).

### Wiring capacitance on the replica path and the local loop
- Symptom: the extracted cell carries 31 fF on d and 35 fF on cml against the schematic's
  2 fF and 1 fF estimates (both nets run from the lowest band to the highest: the mirror row
  to the replica cascodes, and the local X sinks to the CMFB pairs). With it the alternating
  common-mode mode of the shared loop fell from 50.9 deg (schematic, CI) to 46.3 deg at fast
  (`signoff sim signoff/solway.toml cmfb --corner fast`, extracted, integrator 0.4 pF).
- Cause: the mode crosses over at 7.4 MHz, where the replica path's lag behind the cell's own
  common-mode path leaves a high-pass common-mode transfer from each node to the next; more
  capacitance on d adds to that lag.
- Fix: the shared integrator's MIM from 0.4 to 0.8 pF (23 um square, in the same row of MIMs):
  60.4 deg at fast with a crossover of 4.9 MHz (same command). The step response rings 80 %
  (52 % before) and settles in 297 ns (170 ns before).

### Test-mode ratio 3 % under fc with the extracted cell (R18)
- Symptom: testmode_ratio 0.968 / 0.987 / 0.967 / 0.968 (tt / slow / slow_hot / fast) on the
  drawn cell (CI run of 0fadb0c), against 0.982 / - / 0.990 / 0.984 on the schematic. The row
  (0.96 to 1.04) is met, R18's aim of 2 % is not.
- Cause: n1's resonance with neg_gm off fell from 1.5 % above fc to 0.4 % under it (4.245
  against 4.261 MHz at tt), so neg_gm's own shift of 2.5 % is no longer offset. The drawn cell
  changes the balance between the cells' excess phase, which peaks the band edge, and the node
  capacitance that the resonator sees (wiring on x1 and x2 of 32 fF against the 3 fF estimate,
  lighter gates with pre_layout=0).
- Fix: not made. Larger lead MIMs would raise the ratio and lower the alternating common-mode
  margin (the lead MIMs' common-mode injection is part of it), so both need one more pass.

## Real-number model, logic bench and planted faults

Figures from `signoff sim signoff/solway.toml model --corner C` runs (extracted transconductor)
and scratch runs of the model's tone bench named below.

### Model cutoff 1.8 % high at slow: the block runs' rails lightly loaded
- Symptom: with the block deck holding bias_gen, the replica and two transconductors, the
  model's cutoff at slow (code 25) was 4.317 MHz against the trim bench's 4.242 MHz (+1.76 %);
  0.7 to 0.8 % at tt, slow_hot and fast.
- Cause: vc1 sat at 857.7 mV in the block deck against about 826 mV in the whole filter, whose
  vc1 regulator carries twelve cells (R23). With nine more cells on the rails (a scratch copy of
  the deck) vc1 fell to 824.8 mV, G from 56.30 to 54.73 uS and the cell's excess delay from
  0.74 to 0.37 ns.
- Fix: the block deck puts as many transconductors on the rails as the ladder holds (inputs at
  vcm, outputs held). fc_err_pct then 0.38 / 0.86 / 0.76 / 0.35 % (tt / slow / slow_hot / fast).

### Block deck: every operating point at slow through the transient op
- Symptom: the block deck at slow took 3.5 min; each op and each AC (which solves its own op)
  failed gmin and source stepping and fell back to ngspice's transient op, and the test-mode op
  after `alter` of the select lines failed the same way at tt.
- Cause: as in the gm bench, ngspice's stepping does not reach bias_gen's point at slow, and a
  change of mode restarts it from the last point.
- Fix: one plain op in normal mode writes its state; the normal and test-mode runs start from
  its .nodeset lines (neg_gm's and the mux's nodes left free in test mode), two decks.

### ngspice `ac lin 2 F1 F2` gives one point
- Symptom: the block deck's files held the 100 kHz row only.
- Fix: `ac lin 3 100k 4.3meg`; the parameters take the last row, and a sweep that does not end
  at 4.3 MHz fails.

### Model tone bench: THD floor of 0.01 % and a lost 8.6 MHz point
- Symptom: with g3 = 0 the tone bench gave THD up to 1.4e-2 % at 3.05 MHz; the model bench
  stopped with "8.6e+06 Hz lies outside the sweep".
- Cause: the bench sampled the model's output steps at another rate, so the two beat; rounding
  each tone's period to whole model steps moved 8.6 MHz to 8.598 MHz, the sweep's last point.
- Fix: the bench samples half a step after each of the model's updates over whole periods of
  whole steps (floor 1e-7 %), and the grid ends at 8.3 and 8.9 MHz around 8.6 MHz.

### Planted circuit fault: three slips dropped before the MIM slip
- bias_gen's reference resistor a tenth long, and the vbp diode a fifth wide: the power row
  failed (8.36 and 6.98 mW at tt) but the filter lost its operating point (trim search at code
  16: node 1 at 0.159 V against vcm 0.271 V), so the model bench had nothing to show.
- out_buffer's current sources ten times wide: power fell to 2.17 mW (9.3 uA in the buffer);
  no row failed.
- The lead MIMs from the inputs to the outputs: layout/transconductor.py cannot place them
  ("MIM CXa cannot sit over its inp spine").
- Kept: node 2's MIM halves 2.819 um square for 28.19 um. At tt the trim bench gives code 19,
  fc 4.322 MHz and atten_db 12.21 (row atten_8m6 missed); the model bench on the patched copy
  gives node2_c_ff 734 against 3102, model_atten_db 11.99 against 29.18, fc_err_pct 0.84.

### Counter flow: ABC given a variable's name as its clock period
- Symptom: the first flow runs of the counter failed in synthesis; ABC was handed the text
  `$clk_ref_period` as its delay target.
- Cause: the platform reads ABC's period from the SDC by a text match, and flow/tm_counter.sdc
  gives its periods through Tcl variables.
- Fix: ABC_CLOCK_PERIOD_IN_PS = 50000 (osc, the fastest clock) in flow/config.mk.

### Counter flow: one SPEF for both Liberty corners
- Symptom: the first flow script timed slow and fast on the same nominal SPEF.
- Cause: the platform has one set of extraction rules.
- Fix: the SPEF's resistances and capacitances scaled by 1.11 at slow and 0.89 at fast before
  OpenSTA reads them (flow/flow.py); slack 23.25 / 24.28 ns setup, 0.348 / 0.114 ns hold.

## Common-mode loops broken at the sense gates

Figures: the cmfb bench (`signoff sim signoff/solway.toml cmfb --corner C`, extracted cell), or
scratch decks: that bench's loop deck with the transconductor's schematic swapped in, and a
one-cell deck biased from bias_gen whose outputs and cmk are held by 1 F, which gives the cell's
common-mode transfer (its output common-mode current per volt of input common mode).

### Inner nodes' common-mode loops under 50 deg
- Symptom: with each node's whole loop broken at its cells' sense-pair gates (both halves
  driven alike, every other loop closed), the cmfb bench at fast (code 7) printed
  pm_sense3_deg -36.03 at 9.01 MHz, sense2 -43.91, sense4 -42.27, sense1 72.61 and sense5
  71.83 deg, while the breaks of the shared path gave 95 to 99 deg and the alternating mode
  60.44 deg (extracted cell as landed). At nodes 2 to 4 the phase of T rose by about 240 deg
  from 0.4 to 9 MHz: with the node's loop open the rest of the filter was unstable on its own,
  so T's phase passed -180 deg, and it lay 36 to 44 deg from -180 deg at the crossover.
- Cause: each cell passes its input common mode on. With its outputs held, one cell's output
  common-mode current was -72 uS per volt of input common mode at fast (-69 at tt, -54 at
  slow_hot, schematic) against 93 uS of its own local loop. Of the cell's change the X sinks
  took 0.50, the output sinks 0.27 and the trim sinks 0.06 (the integrator holds their gate,
  so they follow d only in part), the local sinks none. Between two neighbours that pass on
  that much, a node's loop has little phase left at its 9 MHz crossover, and with it open
  n2 -> n3 -> n2 and n4 -> n3 -> n4 are positive loops stronger than the neighbours' own. The
  bench broke only the shared path (cmk), which crosses over near 2 MHz with the local one
  closed, so it never saw this.
- Attempts (scratch, schematic, sense3 at fast unless a line says otherwise):
  1. Ideal cancellation in a bench copy (a controlled source returning 50, 75 and 100 % of the
     transfer to the outputs): 57.8, 61.4 and 62.1 deg. The transfer, not the loop, was short.
  2. X sinks 4.5 to 5.3 um: transfer -71.8 uS, unchanged; the trim sinks' current fell with
     the change and they followed d less.
  3. Sense devices in two halves that return their current to both outputs (a common-mode
     conductance with no pole before it): 64.7 to 75.1 deg at the four corners, but every
     whole-filter operating point then failed gmin and source stepping and fell back to
     ngspice's transient op (40 to 70 s a point against 3 to 8 s). Dropped.
  4. Local sinks moved from X to the outputs: 54.5 deg at node 2 and node 3's rest still
     unstable (-51 deg); 3 and 4 um wide, 29 to 48 deg at a 19 to 22 MHz crossover. With a
     replica 6 % wide they reached 49.4 deg extracted, but their drain conductance on the
     outputs took 1.6 dB off the attenuation at 8.6 MHz (27.69 dB at tt, trim bench).
  5. Replica 10 to 20 % wide with an offload sink on d: at 17 % the transfer changed sign at
     tt and slow_hot (+10 to +54 uS), G_L's self-connection made node 5 regenerative (sense5
     undecided at tt), and at slow node 5 failed from 10 % on.
- Fix: the replica 8 % wide (1.46 um, its cascodes 5.4 um) with an offload sink of one vbn
  reference on d (XDO, 2/1), so that the sinks keep a quarter-cell's standing current and take
  more of each change; the local sinks stay at X. Transfer -44 / -29 / -51 uS (tt / slow_hot /
  fast, schematic, 1 MHz). Bench, extracted: sense3 60.2 / 71.2 / 64.6 / 52.0 deg (tt / slow /
  slow_hot / fast), the least but at slow, where sense2 lies 0.01 deg under; what is left at fast
  is the local path's own lag at its 10 MHz crossover (62 deg with an ideal full cancellation,
  schematic).

### Planted cascode fault: no catch in the whole filter's configuration
- Symptom: the CI run of 0c7cf98 failed the faults check of signoff/solway.toml: with the
  cascode loops' compensation MIMs on X, the gm bench gave 5.03 / 6.06 / 3.60 dB of peaking at
  tt / slow_hot / fast, but at slow it stopped with "the cutoff falls as the code rises" (G 54.20
  uS at code 25, 37.86 at code 26), which signoff counts as no catch.
- Cause: that configuration's gm bench searches the trim code for G in a filter biased by
  bias_gen, and the faulted cell oscillates; with the wider replica the target fell between codes
  25 and 26 at slow, so the search reached a code where the oscillating cell's G is meaningless.
- Fix: the fault is judged in signoff/transconductor.toml, on the same row (gm_peaking), whose
  bench searches dVc for G directly: 4.98 / 8.53 / 6.09 / 3.62 dB (tt / slow / slow_hot / fast,
  `signoff sim signoff/transconductor.toml gm` on a patched copy). A smaller compensation MIM
  (3.5 um for 7 um) as the slip instead peaked only 0.33 to 0.80 dB.
