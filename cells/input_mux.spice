* input_mux: differential 2:1 transmission-gate mux into transconductor gates, with a switched
* dummy gate load on the a side (sel = 1 selects b)

.subckt input_mux ap an bp bn outp outn sel selb vdd vss

* main switches a -> out: NMOS 2/0.13 (0.57 kohm at vcm, tt; pole above 2.7 GHz with ~55 fF of
* gates); the PMOS keeps it a transmission gate for inputs up to mid-supply
XNAp outp selb ap vss sg13_lv_nmos w=2u l=0.13u
XPAp outp sel ap vdd sg13_lv_pmos w=1u l=0.13u
XNAn outn selb an vss sg13_lv_nmos w=2u l=0.13u
XPAn outn sel an vdd sg13_lv_pmos w=1u l=0.13u

* main switches b -> out
XNBp outp sel bp vss sg13_lv_nmos w=2u l=0.13u
XPBp outp selb bp vdd sg13_lv_pmos w=1u l=0.13u
XNBn outn sel bn vss sg13_lv_nmos w=2u l=0.13u
XPBn outn selb bn vdd sg13_lv_pmos w=1u l=0.13u

* dummy switches, equal to the main ones, so each a net sees one closed and one open switch
* in both states
XNDAp dp sel ap vss sg13_lv_nmos w=2u l=0.13u
XPDAp dp selb ap vdd sg13_lv_pmos w=1u l=0.13u
XNDAn dn sel an vss sg13_lv_nmos w=2u l=0.13u
XPDAn dn selb an vdd sg13_lv_pmos w=1u l=0.13u
XNDBp dp selb bp vss sg13_lv_nmos w=2u l=0.13u
XPDBp dp sel bp vdd sg13_lv_pmos w=1u l=0.13u
XNDBn dn selb bn vss sg13_lv_nmos w=2u l=0.13u
XPDBn dn sel bn vdd sg13_lv_pmos w=1u l=0.13u

* dummy gate load: PMOS gates in strong inversion (channel and body at vdd), L as
* the transconductor's input devices; W and the MIM below set so that n1's capacitance in test
* mode stays within 1 % of normal mode
XDp1 vdd dp vdd vdd sg13_lv_pmos w=1u l=0.5u
XDp2 vdd dp vdd vdd sg13_lv_pmos w=1u l=0.5u
XDn1 vdd dn vdd vdd sg13_lv_pmos w=1u l=0.5u
XDn2 vdd dn vdd vdd sg13_lv_pmos w=1u l=0.5u

* and the phase-lead MIM that each transconductor input carries, less what neg_gm adds to n1
* when it turns on
XDCp dp vss cap_cmim w=8.3u l=8.3u
XDCn dn vss cap_cmim w=8.3u l=8.3u

* estimated wire loads
XCW1 outp vss cparasitic c=2f
XCW2 outn vss cparasitic c=2f
XCW3 dp vss cparasitic c=2f
XCW4 dn vss cparasitic c=2f
.ends input_mux
