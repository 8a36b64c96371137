* test_comparator: continuous-time comparator with hysteresis that squares n1 into osc; biased
* in both modes, so its load on n1 does not change with the mode (vbn is unused)

.subckt test_comparator inp inn out vbn vbp vdd vss

* tail: 8 x the vbp reference
XMT t vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2
* input pair: ~4 uA each, weak to moderate inversion; L = 0.5 um for matching
XM1 a inp t vdd sg13_lv_pmos w=4u l=0.5u
XM2 b inn t vdd sg13_lv_pmos w=4u l=0.5u
* loads: diodes beside cross-coupled devices 1.25 times wider; the positive feedback puts the
* trip points at +-n Vt ln 1.25 in weak inversion, 12-19 mV wide over the corners
XM3 a a vss vss sg13_lv_nmos w=2u l=1u
XM4 b b vss vss sg13_lv_nmos w=2u l=1u
XM5 a b vss vss sg13_lv_nmos w=2.5u l=1u
XM6 b a vss vss sg13_lv_nmos w=2.5u l=1u
* second stage: a and b mirrored 1:1 into a PMOS mirror
XM7 c a vss vss sg13_lv_nmos w=2u l=1u
XM8 o1 b vss vss sg13_lv_nmos w=2u l=1u
XM9 c c vdd vdd sg13_lv_pmos w=4u l=0.5u
XM10 o1 c vdd vdd sg13_lv_pmos w=4u l=0.5u
* output inverter: balanced edges into the counter's input
XIn out o1 vss vss sg13_lv_nmos w=1u l=0.13u
XIp out o1 vdd vdd sg13_lv_pmos w=2u l=0.13u

* estimated wire loads
XCW1 t vss cparasitic c=1f
XCW2 a vss cparasitic c=1f
XCW3 b vss cparasitic c=1f
XCW4 o1 vss cparasitic c=1f
XCW5 out vss cparasitic c=3f
.ends test_comparator
