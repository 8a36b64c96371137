* out_buffer: differential PMOS source followers from n5 into the ADC input (2 pF a side).
* Ports: inp inn (from n5, common mode ~0.26 V), outp outn (~0.75 V), vbp (bias_gen's PMOS
* diode line: W/L = 2/1 um at 1 uA), vdd vss.
* Each side: 150 uA (R2 budget 300 uA), gm ~1.5 mS, so the pole into 2 pF is ~120 MHz and
* the 1 MHz gain error is negligible; body tied to source removes the body effect (linearity).

.subckt out_buffer inp inn outp outn vbp vdd vss
* followers: W/L = 24/0.3 (ng=4), moderate inversion at 150 uA; short L for a small Cgs
* seen by n5 (bootstrapped to ~10% by the follower gain).
XMFp vss inp outp outp sg13_lv_pmos w=24u l=0.3u ng=4
XMFn vss inn outn outn sg13_lv_pmos w=24u l=0.3u ng=4
* current sources: 150 x the vbp reference (W/L = 300/1 um, ng=30), L = 1 um for output
* resistance and mirror accuracy; Vsd >= 0.35 V at the lowest supply.
XMSp outp vbp vdd vdd sg13_lv_pmos w=300u l=1u ng=30
XMSn outn vbp vdd vdd sg13_lv_pmos w=300u l=1u ng=30
* estimated wire loads to the output pins
XCWp outp vss cparasitic c=20f
XCWn outn vss cparasitic c=20f
.ends out_buffer
