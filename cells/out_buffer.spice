.subckt out_buffer inp inn outp outn vbp vdd vss

* followers: body tied to source for linearity; short L keeps the Cgs that n5 sees small
* (bootstrapped to ~10 % by the follower gain); moderate inversion at 150 uA, gm ~1.5 mS,
* so the pole into 2 pF sits near 120 MHz
XMFp vss inp outp outp sg13_lv_pmos w=24u l=0.3u ng=4
XMFn vss inn outn outn sg13_lv_pmos w=24u l=0.3u ng=4

* current sources: 150 x the vbp reference (2/1 at 1 uA); L = 1 um for output resistance and
* mirror accuracy, Vsd >= 0.35 V at the lowest supply
XMSp outp vbp vdd vdd sg13_lv_pmos w=300u l=1u ng=30
XMSn outn vbp vdd vdd sg13_lv_pmos w=300u l=1u ng=30

* wire loads to the output pins
XCWp outp vss cparasitic c=20f
XCWn outn vss cparasitic c=20f
.ends out_buffer
