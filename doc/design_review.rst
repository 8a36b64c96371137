Second review of the plan: cases that held
==========================================

Four cases were raised against the plan by reading it and the specification. Each held: the
plan as written would have let a fault through. Below, each case in short, what the project
does about it, and where that is shown. Figures are schematic runs named in README.md's
table; the review table of findings R1 to R11 is docs/review.md.

1. Regulated-cascode ringing is invisible to gm peaking
-------------------------------------------------------

The plan checked the regulated cascodes' stability only by the peaking of \|Gm(f)\| up to
100 MHz. A cascode loop crossing over at several hundred megahertz with about ten degrees of
margin raises \|Gm\| at 100 MHz by well under 1 dB, and a loop with right-half-plane poles
can show a similar AC magnitude, so the peaking row alone would pass an unstable cell.

What the project does: the loops bench breaks both regulated-cascode loops of a loaded
transconductor at the cascode gate (double injection, scripts/loops_cascode.py with
scripts/loopgain.py, which also counts encirclements so that right-half-plane poles are
caught) and prints each margin as a loops.pm_deg value at every corner; gm.peak_db is kept.
A 20 fF capacitor on each amplifier output sets the loops' crossover at 70-87 MHz, with
69.4-72.5 deg of margin at tt, slow and slow_hot (CI run of 05:22; README.md).

2. Common-mode coupling between integrators is left out of a node-by-node CMFB bench
-------------------------------------------------------------------------------------

The triode cell passes input common mode on to its outputs, more strongly than it passes the
differential signal, and crossing a pair does not invert common mode. Neighbouring
integrators therefore form positive common-mode loops; a bench that rebuilds each node alone
measures a margin the filter does not have. The first cut of the cell showed it: in the
whole filter its common-mode loops had negative margin and the node common modes swung
rail to rail (notes/failures.md).

What the project does: the cmfb bench breaks each of the five loops in the complete filter
with every neighbour connected, the other four loops closed; it also drives all five
together in the same and in alternating signs (joint modes), and steps the input common
mode on the whole filter and measures ringing and settling. The cell carries a common-mode
feedforward, a fast local loop and a slow shared integrator loop for this.

3. A second test-mode measurement can return the first one's result
-------------------------------------------------------------------

If valid and code were held until the next result, a tester that lowers tm_en, changes the
trim and raises tm_en again would read the old code at once, even with the oscillator dead.

What the project does: rtl/tm_counter.sv clears code, valid and the window logic whenever
the synchronised tm_en is low, and clears the osc-domain counter asynchronously at each
start, so each measurement starts on tm_en rising and a dead oscillator reads 0 with valid
high. tests/test_tm_counter.py runs the counter through d_cosim in ngspice for two
successive measurements, the second with the oscillator stopped, and checks that valid
falls with tm_en and that the second code is 0.

4. The trim cannot reach -30 % with code 16 at k = 1.00 and steps of at most 2.0 %
-----------------------------------------------------------------------------------

Sixteen geometric steps of 2.0 % below code 16 end at k = 0.728, not 0.70; the plan's
step limit and its range contradict each other, and no row measures the span.

What the project does: the trim string is generated (scripts/bias_trim_gen.py) with
geometric steps of 2.263 % below code 16 and 1.770 % above, designed k(0) = 0.699 and
k(31) = 1.301. The steps suggested with the case, 2.25 % and 1.76 %, end at k(0) = 0.7005 and
k(31) = 1.2991 and so miss the span by a hair; the span is what the specification asks for, so
the steps are the ones above and the quantisation budget is half a step, +-1.13 % of fc. The
span as the circuit makes it is a row of the project's own configuration: the loops bench
prints k0 and k31, the replica's Vd/V0 at codes 0 and 31 over that at code 16 in the whole
filter, and the rows trim_span_low (k0 <= 0.70) and trim_span_high (k31 >= 1.30) judge them at
every corner (README.md gives the figures).
