# Design failures: transconductor, gm and cmfb benches, loop-gain library

Each entry: symptom, cause, fix. Figures name the run that made them (scratch decks in the
tc run folder unless a signoff command is given).

## gm bench: load transconductor wired as a negative resistance
- Symptom: first gm bench at tt printed sat_margin_mv = -300; the DC sweep of the input found
  the node latched (outp 0.75 V, outn 0.02 V at zero input).
- Cause: the self-connected load was `xl nn np nn np`: its output current rises with its own
  output voltage (a -1/G load), so the node had no defined DC differential level.
- Fix: `xl np nn nn np` (inputs p/n, outputs crossed), as G_L in solway_core.

## Common-mode loops of the first-cut cell unstable in the filter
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

## Attempt: feedforward from two weak-inversion PMOS pairs
- Symptom: filter operating point with node common modes 0.26 to 0.42 V, alternating from node
  to node; the CMFB pairs saturated.
- Cause: a pair's input-side current saturates beyond ~+-70 mV, so the cancellation vanishes for
  large deviations and the neighbours' positive loop latches; the pairs also needed ~25 uA of
  standing X-sink current for 70% cancellation.
- Fix: single saturated PMOS devices (gate inp, inn; source vc1; n-well vc2 as the cell's)
  into a diode: their gm tracks the cell's K, the standing current for full cancellation is
  gc * Vov1 / 2 (~22 uA).

## Attempt: full feedforward cancellation
- Symptom: the gm bench's dVc search alternated between G = 25 and 100 uS (two operating
  points); in the filter vc2 collapsed to 0.30 V with every node at 0 V.
- Cause: the square-law feedforward grows faster than the triode cell when the inputs fall,
  so at full cancellation a second, collapsed state exists (X sinks above the cell current).
- Fix: feedforward at ~80% (X sink 1.1/0.3 against the 0.5/0.3 diode), checked by the
  operating point at every corner.

## Attempt: proportional CMFB split into shared (cmk) and local (cml) halves
- Symptom: per-node margins 63-92 deg at tt, but at fast the cm3 loop had |T| peaking to 60
  at 2.6 MHz with a phase lead of 260 deg; at slow the loop gains were ~1e-4 (dead); the
  operating point failed at fast; output common mode 36 mV below vcm at slow.
- Cause: with a proportional shared loop the DC accuracy and the sign of T(0) at cm2..cm4
  depend on the local/shared ratio against the neighbours' coupling, which moves over the
  corners; T(0) at cm1/cm5 fell to ~1.05 where the self-connected cell loads the node.
- Fix: shared loop made an integrator (the locked output common mode comes from it), local
  loop made the strong fast one.

## Attempt: shared integrator with a weak local loop
- Symptom: per-node margins 98-179 deg at slow_hot, yet the whole filter oscillated (node common
  modes rail to rail, ~1.4 MHz) in the common-mode step transient.
- Cause: the per-node margin assumes the rest of the circuit is stable with that loop broken
  (P = 0); with only a weak local loop (~100 uS a cell) against the residual coupling it was
  not: the T curve showed a phase lead of 240 deg above the crossover (right-half-plane poles).
- Fix: local loop strengthened; the cmfb bench keeps the common-mode step on the whole filter
  as the check that the per-node margins can't give.

## Shared trim sink out of range at slow and fast
- Symptom: shared-loop |T| below 1 at every frequency at slow and fast (no crossover).
- Cause: the trim sinks carried only ~3 uA at tt; at slow and fast the local and feedforward
  sinks alone exceeded the need, the integrator railed and its sinks were off.
- Fix: fixed output sinks cut to 2 uA (vbo), trim sinks nominal ~7 uA, so the integrator has
  range both ways.

## loopgain.py: "more than one crossing" refused loops that are sound
- Symptom: loops embedded in others (a local loop held at DC by an integrating one) cross
  |T| = 1 twice; the first rule refused any second crossing.
- Fix: margin at every crossing (180 - |phase|, phase unwrapped from the lowest frequency),
  the least reported, with a Nyquist count of arg(1 + T) that must agree (a disagreement is
  undecided and raises).

## Regulated-cascode loops: margin fell to 56 deg
- Symptom: after the amplifiers went to 3 uA (for the common-mode loops), the cascode loops
  (loops_cascode.py) gave PM 55.7-58.6 deg at 139-160 MHz over the four corners (72.5 deg at
  166 MHz at tt with the first-cut cell).
- Cause: a faster amplifier and more device capacitance at X (the added X sinks) brought the
  crossover near the X node's and the mirrors' poles.
- Fix: 20 fF MIM on each amplifier output (g1, g2): PM 72.5-76.1 deg at 60-70 MHz, local
  common-mode loops 74-98 deg.

## Figures of the cell as left (signoff sim ... --out build/w-tc/<corner>, and the loops
## cases run by hand with signoff's header and netlist of those runs)
- gm: g_us 49.97 / 54.99 / 54.93 / 45.06 (tt / slow / slow_hot / fast), peak_db 0 at all four,
  triode_margin_mv 37.0 / 39.9 / 41.6 / 32.6, sat_margin_mv 85.8 / 51.2 / 34.8 / 52.2,
  dvc_mv 108.1 / 102.7 / 149.3 / 111.8, dut_ua 122.3 / 130.7 / 126.6 / 115.7.
- cmfb: least pm_deg 101.5 / 107.9 / 106.1 / 104.9; step settles in 454 / 888 / 716 / 300 ns.
- loops (cascodes, local common mode): least 73.1 / 73.5 / 76.1 / 72.5 deg.
