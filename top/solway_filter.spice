* solway_filter: SOLWAY-LADDER, the whole filter: bias generator, its replica transconductor and
* the signal path (solway_core). A level above the leaf cells; the benches include cells/*.spice
* and top/*.spice (this file includes nothing).
*
* Ports
*   inp inn          filter input (common mode ~0.26 V, into G_in's gates through its mux)
*   outp outn        buffered output, into the ADC input (2 pF a side, the bench's)
*   trim4..trim0     static trim code (0 / vdd), trim4 = MSB; 16 = untrimmed
*   tm_en tm_sw      test enable (neg_gm on), test switches (resonator closed)
*   osc              test comparator output
*   vdd vss          supply
*
* xrep is the replica: the same transconductor cell as the filter's (later its extracted layout),
* on the same rails and bias lines; its inputs are bias_gen's code-16 taps, its outputs bias_gen's
* rppd load, and its cmo and cmi are tied (its own common-mode loop, as each integrator node's).

.subckt solway_filter inp inn outp outn trim4 trim3 trim2 trim1 trim0 tm_en tm_sw osc vdd vss
xbias trim4 trim3 trim2 trim1 trim0 vc1 vc2 vcm vx vbn vbp rin_p rin_n rout_p rout_n vdd vss bias_gen
xrep rin_p rin_n rout_p rout_n rep_cm rep_cm vc1 vc2 vcm vx vbn vbp vdd vss transconductor
xcore inp inn outp outn tm_en tm_sw osc vc1 vc2 vcm vx vbn vbp vdd vss solway_core
* estimated wire loads: rails and bias lines run along the twelve cells (~300 um of Metal3,
* ~30 fF each); the replica's short nets beside bias_gen
XWvc1 vc1 vss cparasitic c=30f
XWvc2 vc2 vss cparasitic c=30f
XWvcm vcm vss cparasitic c=30f
XWvx vx vss cparasitic c=30f
XWvbn vbn vss cparasitic c=30f
XWvbp vbp vss cparasitic c=30f
XWrcm rep_cm vss cparasitic c=3f
XWrip rin_p vss cparasitic c=3f
XWrin rin_n vss cparasitic c=3f
.ends solway_filter
