* transconductor: linearised four-transistor triode cell with two regulated cascodes and
* its own common-mode feedback amplifier. First cut (issue 2).
*
* Ports
*   inp inn    differential input (gates of the cell; common mode vcm ~ 0.26 V)
*   outp outn  current outputs; G = dI(outp)/d(vinp - vinn) = Kp*(vc2 - vc1)/2 per terminal
*   cmo        output of this transconductor's CMFB amplifier (an NMOS diode: a current sum)
*   cmi        gate of the CM-controlled sinks at the X nodes
*              (the top ties cmo and cmi of every transconductor that drives node k into cmk)
*   vc1 vc2    the cell's source rails (regulated DC, from bias_gen); vc2 - vc1 = dVc sets G
*   vcm        common-mode reference (gates only)
*   vx         drain reference of the cell: the regulated cascodes hold both X nodes at vx
*   vbn        NMOS bias line: gate of bias_gen's NMOS diode W/L = 1/1 um carrying 1 uA
*   vbo        output-sink bias line: gate of bias_gen's self-cascode diode (0.4/2 + 4/0.5 um)
*              carrying 1 uA
*   vbp        PMOS bias line: gate of bias_gen's PMOS diode W/L = 2/1 um carrying 1 uA
*   vdd vss    supply
*
* Cell equation (matched devices, equal drains at X):
*   I(x1) - I(x2) = Kp*(vc2 - vc1)*(vinp - vinn); each output carries half of it (R1).
* Current plan at tt: cell ~86 uA, amplifiers 2 x 4 uA, CMFB 4 uA, within 130 uA (R2).
*
* Why the sinks sit at the X nodes: the output common mode is only ~0.26 V, where an NMOS
* current source of the full cell current has an output conductance of 20-40 uS (measured
* here, W=10u L=1..4u at 46 uA), comparable with G = 50 uS. The CMFB therefore steers the
* cell's DC current at X (0.8 V, room for saturation), and the output nodes carry only a small
* fixed current (~10 uA) through a self-cascode sink, whose conductance is < 1 uS at 0.26 V.

.subckt transconductor inp inn outp outn cmo cmi vc1 vc2 vcm vx vbn vbo vbp vdd vss

* --- four-transistor triode cell, common n-well at vc2 ---
* W/L = 5.4/0.5: Kp ~ 1 mA/V^2 at tt, so G = 50 uS needs dVc ~ 0.10 V (<= 0.14 V at slow,
* <= 0.25 V at slow_hot, R3/R4); L = 0.5 um keeps gate capacitance ~35 fF a device (<15% of C1).
XM1a x1 inp vc1 vc2 sg13_lv_pmos w=5.4u l=0.5u ng=2
XM2a x1 inn vc2 vc2 sg13_lv_pmos w=5.4u l=0.5u ng=2
XM1b x2 inn vc1 vc2 sg13_lv_pmos w=5.4u l=0.5u ng=2
XM2b x2 inp vc2 vc2 sg13_lv_pmos w=5.4u l=0.5u ng=2

* --- CM-controlled sinks at X (gate cmi); ~42 uA each at balance (13.5 x the CMFB diode, raised by its higher Vds) ---
* W/L = 5.4/0.5: short for a fast cmk pole, saturated with Vds ~0.8 V.
XMXa x1 cmi vss vss sg13_lv_nmos w=5.4u l=0.5u
XMXb x2 cmi vss vss sg13_lv_nmos w=5.4u l=0.5u

* --- regulated cascodes: PMOS in their own n-well tied to X ---
* W/L = 4/0.3: ~10 uA, moderate inversion, gate ~0.3-0.4 V below X (R5 headroom).
XMCa outp g1 x1 x1 sg13_lv_pmos w=4u l=0.3u
XMCb outn g2 x2 x2 sg13_lv_pmos w=4u l=0.3u

* --- fixed output sinks: self-cascode, 10 x the vbo reference (10 uA) ---
* bottom 4/2 (triode, long) and top 40/0.5 (wide): output conductance < 1 uS down to 0.2 V.
XMOa1 so1 vbo vss vss sg13_lv_nmos w=4u l=2u
XMOa2 outp vbo so1 vss sg13_lv_nmos w=40u l=0.5u ng=4
XMOb1 so2 vbo vss vss sg13_lv_nmos w=4u l=2u
XMOb2 outn vbo so2 vss sg13_lv_nmos w=40u l=0.5u ng=4

* --- regulated-cascode amplifier for x1 (current-mirror OTA, R5) ---
* NMOS pair X vs vx, W/L = 2/0.5 at 1 uA each (weak inversion, gm ~ 27 uS).
XMA1a a1a x1 t1 vss sg13_lv_nmos w=2u l=0.5u
XMA2a a2a vx t1 vss sg13_lv_nmos w=2u l=0.5u
* tail 2 uA: 2 x the vbn reference.
XMTa t1 vbn vss vss sg13_lv_nmos w=2u l=1u
* PMOS loads (diodes) and their mirrors, W/L = 1/0.5, 1:1.
XPA1a a1a a1a vdd vdd sg13_lv_pmos w=1u l=0.5u
XPA2a a2a a2a vdd vdd sg13_lv_pmos w=1u l=0.5u
XPO1a m1 a1a vdd vdd sg13_lv_pmos w=1u l=0.5u
XPO2a g1 a2a vdd vdd sg13_lv_pmos w=1u l=0.5u
* NMOS mirror into the output node g1, W/L = 1/0.5: sits at ~0.3 V with Vdsat < 0.1 V.
XNMa m1 m1 vss vss sg13_lv_nmos w=1u l=0.5u
XNOa g1 m1 vss vss sg13_lv_nmos w=1u l=0.5u

* --- regulated-cascode amplifier for x2 (separate instances: own mismatch) ---
XMA1b a1b x2 t2 vss sg13_lv_nmos w=2u l=0.5u
XMA2b a2b vx t2 vss sg13_lv_nmos w=2u l=0.5u
XMTb t2 vbn vss vss sg13_lv_nmos w=2u l=1u
XPA1b a1b a1b vdd vdd sg13_lv_pmos w=1u l=0.5u
XPA2b a2b a2b vdd vdd sg13_lv_pmos w=1u l=0.5u
XPO1b m2 a1b vdd vdd sg13_lv_pmos w=1u l=0.5u
XPO2b g2 a2b vdd vdd sg13_lv_pmos w=1u l=0.5u
XNMb m2 m2 vss vss sg13_lv_nmos w=1u l=0.5u
XNOb g2 m2 vss vss sg13_lv_nmos w=1u l=0.5u

* --- CMFB amplifier: two PMOS pairs sense outp and outn by their gates against vcm ---
* pairs W/L = 2/0.5 at 1 uA each (weak inversion); tails 2 uA each = 2 x the vbp reference.
XKTp tp vbp vdd vdd sg13_lv_pmos w=4u l=1u
XKSp vss outp tp tp sg13_lv_pmos w=2u l=0.5u
XKRp cmo vcm tp tp sg13_lv_pmos w=2u l=0.5u
XKTn tn vbp vdd vdd sg13_lv_pmos w=4u l=1u
XKSn vss outn tn tn sg13_lv_pmos w=2u l=0.5u
XKRn cmo vcm tn tn sg13_lv_pmos w=2u l=0.5u
* diode W/L = 0.4/0.5 carrying 2 uA at balance; each X sink is 13.5 x wider (~42 uA at Vds 0.78 V).
XKD cmo cmo vss vss sg13_lv_nmos w=0.4u l=0.5u

* --- estimated wire loads (kit cparasitic, follows the cap corner) ---
XCW1 x1 vss cparasitic c=3f
XCW2 x2 vss cparasitic c=3f
XCW3 outp vss cparasitic c=5f
XCW4 outn vss cparasitic c=5f
XCW5 cmo vss cparasitic c=3f
XCW6 g1 vss cparasitic c=1f
XCW7 g2 vss cparasitic c=1f
.ends transconductor
