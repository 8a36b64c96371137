* input_mux: differential 2:1 transmission-gate mux into transconductor gates, with a
* switched dummy gate load on the a side (the load-balanced mux of R7). First cut.
*
* Ports
*   ap an      input a (normal path)           bp bn   input b (vcm in test mode)
*   outp outn  to the transconductor's gates    sel selb  sel = 1 selects b (full-swing logic)
*   vdd vss    supply
*
* sel = 0: out = a, and the dummy gates sit on b.
* sel = 1: out = b, and the dummy gates sit on a, so the a nets keep a gate load while the
*          transconductor's gates have left them.
* The dummy is two sg13_lv_pmos gates a side, source/drain/body at vdd (strong inversion, as
* the transconductor's triode input devices are), sized to the transconductor's input
* capacitance less the rise of neg_gm's when it turns on (R7); see the sizes below. The dummy
* switches are equal to the main ones, so each a net sees one closed and one open switch in
* both states. The same cell serves all three muxes: on G_in's and G32's a side (the filter
* input and n3) the dummy load in test mode is harmless, since neither net is part of the
* n1-n2 resonator then.

.subckt input_mux ap an bp bn outp outn sel selb vdd vss

* --- main switches: a -> out (on when sel = 0) ---
* NMOS 2/0.13: Ron 0.57 kOhm at vcm 0.26 V, tt (1.06 kOhm at ss, -20 C, 1.08 V; scratch DC
* run); with ~55 fF of gates the pole is above 2.7 GHz (excess phase < 0.1 deg at 4.3 MHz). PMOS 1/0.13: the inputs sit near vcm where a PMOS
* barely conducts; it keeps the gate a transmission gate for inputs up to mid-supply.
XNAp outp selb ap vss sg13_lv_nmos w=2u l=0.13u
XPAp outp sel ap vdd sg13_lv_pmos w=1u l=0.13u
XNAn outn selb an vss sg13_lv_nmos w=2u l=0.13u
XPAn outn sel an vdd sg13_lv_pmos w=1u l=0.13u
* --- main switches: b -> out (on when sel = 1), equal sizes ---
XNBp outp sel bp vss sg13_lv_nmos w=2u l=0.13u
XPBp outp selb bp vdd sg13_lv_pmos w=1u l=0.13u
XNBn outn sel bn vss sg13_lv_nmos w=2u l=0.13u
XPBn outn selb bn vdd sg13_lv_pmos w=1u l=0.13u

* --- dummy switches: dummy <- a when sel = 1, dummy <- b when sel = 0 (equal to the main) ---
XNDAp dp sel ap vss sg13_lv_nmos w=2u l=0.13u
XPDAp dp selb ap vdd sg13_lv_pmos w=1u l=0.13u
XNDAn dn sel an vss sg13_lv_nmos w=2u l=0.13u
XPDAn dn selb an vdd sg13_lv_pmos w=1u l=0.13u
XNDBp dp selb bp vss sg13_lv_nmos w=2u l=0.13u
XPDBp dp sel bp vdd sg13_lv_pmos w=1u l=0.13u
XNDBn dn selb bn vss sg13_lv_nmos w=2u l=0.13u
XPDBn dn sel bn vdd sg13_lv_pmos w=1u l=0.13u

* --- dummy gate load: two PMOS gates a side, channel and body at vdd ---
* L = 0.5 um and ng = 2 as the transconductor's input devices (5.4/0.5, cells/transconductor.spice),
* in strong inversion as they are; W = 2.1 um instead of 5.4 um takes off the rise of neg_gm's
* capacitance when it turns on (+14 fF differential at tt). Set from n1's differential
* admittance in the core at 1 GHz (scratch deck, tt, bench bias): normal 1.2365 pF, test mode
* (tm_sw = tm_en = 1) 1.2364 pF with W = 2.1 um; 6 fF of n1 capacitance per um of W.
* Whole filter with its own bias (testmode bench's AC, CI run of 24 Dec 2026 05:22, at each
* corner's trim code): test against normal mode +0.015 % tt, +0.162 % slow_hot, -0.098 % fast
* (R7: within 1 %).
XDp1 vdd dp vdd vdd sg13_lv_pmos w=2.1u l=0.5u ng=2
XDp2 vdd dp vdd vdd sg13_lv_pmos w=2.1u l=0.5u ng=2
XDn1 vdd dn vdd vdd sg13_lv_pmos w=2.1u l=0.5u ng=2
XDn2 vdd dn vdd vdd sg13_lv_pmos w=2.1u l=0.5u ng=2

XDCp dp vss cap_cmim w=8.1u l=8.1u
XDCn dn vss cap_cmim w=8.1u l=8.1u

* --- estimated wire loads ---
XCW1 outp vss cparasitic c=2f
XCW2 outn vss cparasitic c=2f
XCW3 dp vss cparasitic c=2f
XCW4 dn vss cparasitic c=2f
.ends input_mux
