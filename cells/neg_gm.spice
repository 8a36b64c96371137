* neg_gm: test-mode negative conductance across n1: a cross-coupled PMOS pair and a
* diode-connected PMOS pair, each with a limited tail (R6). First cut.
*
* Ports
*   n1p n1n    node 1 of the ladder (common mode vcm ~ 0.26 V, so the pair is PMOS)
*   en         test enable (full-swing logic, 1 = on)
*   vbn        NMOS bias line: gate of bias_gen's NMOS diode W/L = 1/1 um at 1 uA
*   vbp        PMOS bias line: gate of bias_gen's PMOS diode W/L = 2/1 um at 1 uA
*   vdd vss    supply
*
* en = 1: two PMOS pairs across n1, each with its own tail from the vbp line:
*   - a cross-coupled pair (tail I_X = 4 uA, weak inversion, gm/Id ~ 24 /V): -G_X = -gm_X/2
*     ~ -24 uS per terminal per volt of differential input (tt);
*   - a diode-connected pair (tail I_D = 8 uA, moderate inversion, gm/Id ~ 8.6 /V): +G_D =
*     +gm_D/2 ~ +17 uS, linear over a much wider range.
*   Small signal the cell is -(G_X - G_D): -5.63 uS at tt in the whole filter against the
*   resonator's own loss at n1 of 2.84 uS (ratio 1.98), -5.95 against 3.08 uS at fast, and
*   -3.01 against 8.18 uS at slow_hot, where it does not start (testmode bench, CI run of
*   24 Dec 2026 05:22; R6 asks >= 2 at the worst corner: not met, notes/failures.md). Large
*   signal the cross-coupled pair compresses first (tanh of the weak-inversion pair, scale
*   2nVt ~ 70 mV), so the oscillation settles where G_X*N(A) = G_D + G_loss, N the pair's
*   describing function (~0.7-0.8): the amplitude is set by the two tails' ratio and the pair's
*   thermal voltage, hardly by the ladder's loss or the cells (R6). Settled on the transistor
*   ladder at 31.5 mV a side at tt and 38.0 mV at fast (same run); on a behavioural resonator
*   (scratch: ideal C and G, losses 0.44 and 1.5 uS) at 27.5-40 mV at all four corners.
*   The drains deliver I_X + I_D = 12 uA into n1 on average, returned to vss by two sinks of
*   6 uA each from the vbn line, so the net DC current into n1 is only the mirrors' mismatch,
*   which node 1's CM loop absorbs.
* en = 0: the tails' gate is pulled to vdd and the sinks' gate to vss (no current at all, so no
*   DC current into n1); the pairs' gates stay on n1 (their capacitance change is balanced by
*   the dummy load of the mux on G_s, R7).
* Current: 12 uA (the two tails; scratch op at tt) plus the enable inverter's leakage;
* budget <= 20 uA.

.subckt neg_gm n1p n1n en vbn vbp vdd vss

* --- enable inverter (minimum size, static) ---
XIn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
XIp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* --- tail gate: vbp through a transmission gate when en = 1, vdd when en = 0 ---
* switches 0.5/0.13, near minimum: they carry no DC current, only charge the tails' gates
XTGn tg en vbp vss sg13_lv_nmos w=0.5u l=0.13u
XTGp tg enb vbp vdd sg13_lv_pmos w=0.5u l=0.13u
XTGu tg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* --- sink gate: vbn through a transmission gate when en = 1, vss when en = 0 (0.5/0.13, as above) ---
XSGn sg en vbn vss sg13_lv_nmos w=0.5u l=0.13u
XSGp sg enb vbn vdd sg13_lv_pmos w=0.5u l=0.13u
XSGd sg enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* --- cross-coupled pair: tail 4 x the vbp reference (W/L = 8/1 against 2/1) ---
XMTX tx tg vdd vdd sg13_lv_pmos w=8u l=1u
* W/L = 16/0.5 (2 fingers) at 2 uA a side: weak inversion for the largest gm per current; drain of each on
* one side of n1, gate on the other. Body at vdd (the common n-well of the tails).
XMX1 n1p n1n tx vdd sg13_lv_pmos w=16u l=0.5u ng=2
XMX2 n1n n1p tx vdd sg13_lv_pmos w=16u l=0.5u ng=2

* --- diode-connected pair: tail 8 x the vbp reference (W/L = 16/1, 2 fingers) ---
XMTD td tg vdd vdd sg13_lv_pmos w=16u l=1u ng=2
* W/L = 2/1 at 4 uA a side: moderate inversion (Vov ~ 0.15 V), linear well beyond the
* cross-coupled pair's range; body tied to the common source (own n-well) to lower Vsg, so the
* tail keeps ~0.2 V at 1.08 V and slow, cold devices.
XMD1 n1p n1p td td sg13_lv_pmos w=2u l=1u
XMD2 n1n n1n td td sg13_lv_pmos w=2u l=1u

* --- sinks: 6 x the vbn reference each (W/L = 6/1 against 1/1), (I_X + I_D)/2 a side ---
XMSp n1p sg vss vss sg13_lv_nmos w=6u l=1u
XMSn n1n sg vss vss sg13_lv_nmos w=6u l=1u

* --- estimated wire loads ---
XCW1 tx vss cparasitic c=2f
XCW4 td vss cparasitic c=2f
XCW2 tg vss cparasitic c=1f
XCW3 sg vss cparasitic c=1f
.ends neg_gm
