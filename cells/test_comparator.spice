* test_comparator: continuous-time comparator with hysteresis that squares n1 into osc (R9).
* First cut.
*
* Ports
*   inp inn    differential input, from n1 (common mode vcm ~ 0.26 V, so the pair is PMOS)
*   out        rail-to-rail output: 1 when inp - inn is above the upper trip point, 0 below the
*              lower one (hysteresis width 10-20 mV, centred on zero)
*   vbn        NMOS bias line: gate of bias_gen's NMOS diode W/L = 1/1 um at 1 uA (unused here;
*              kept on the port list of the fixed interface)
*   vbp        PMOS bias line: gate of bias_gen's PMOS diode W/L = 2/1 um at 1 uA
*   vdd vss    supply
*
* Always biased, in normal mode too, so that the load it puts on n1 does not change between
* the modes (R7). Input stage: PMOS pair into NMOS diode loads, each load paralleled by a
* cross-coupled NMOS k times its diode (positive feedback): in weak inversion the trip points
* are at +-n*Vt*ln(k). Second stage: the two diodes mirrored into a PMOS-mirror stage, then an
* inverter for a rail-to-rail edge.
* Current at tt: tail 8 uA, second stage ~2 uA, inverter (static) ~0: ~10 uA from vdd in the
* same scratch deck; budget <= 60 uA.

.subckt test_comparator inp inn out vbn vbp vdd vss

* --- tail: 8 x the vbp reference (W/L = 16/1 against 2/1) ---
XMT t vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2
* --- input pair: W/L = 4/0.5, ~4 uA each, weak to moderate inversion; L = 0.5 um for match ---
XM1 a inp t vdd sg13_lv_pmos w=4u l=0.5u
XM2 b inn t vdd sg13_lv_pmos w=4u l=0.5u
* --- loads: diodes W/L = 2/1 and cross-coupled devices k = 1.25 times wider (hysteresis) ---
* hysteresis width (upper minus lower trip, slow ramp, scratch deck with bench bias diodes):
* 17.1 mV tt, 18.9 mV ss -20 C 1.08 V, 17.8 mV ss 85 C 1.08 V, 11.9 mV ff 85 C 1.32 V.
XM3 a a vss vss sg13_lv_nmos w=2u l=1u
XM4 b b vss vss sg13_lv_nmos w=2u l=1u
XM5 a b vss vss sg13_lv_nmos w=2.5u l=1u
XM6 b a vss vss sg13_lv_nmos w=2.5u l=1u
* --- second stage: a and b mirrored (1:1 of the diodes), PMOS mirror W/L = 4/0.5 ---
XM7 c a vss vss sg13_lv_nmos w=2u l=1u
XM8 o1 b vss vss sg13_lv_nmos w=2u l=1u
XM9 c c vdd vdd sg13_lv_pmos w=4u l=0.5u
XM10 o1 c vdd vdd sg13_lv_pmos w=4u l=0.5u
* --- output inverter: NMOS 1/0.13, PMOS 2/0.13 (balanced edges into the counter's input) ---
XIn out o1 vss vss sg13_lv_nmos w=1u l=0.13u
XIp out o1 vdd vdd sg13_lv_pmos w=2u l=0.13u

* --- estimated wire loads ---
XCW1 t vss cparasitic c=1f
XCW2 a vss cparasitic c=1f
XCW3 b vss cparasitic c=1f
XCW4 o1 vss cparasitic c=1f
XCW5 out vss cparasitic c=3f
.ends test_comparator
