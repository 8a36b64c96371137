* transconductor: linearised four-transistor triode cell with two regulated cascodes, its own
* common-mode feedback amplifier and a common-mode feedforward. First cut (issue 2).
*
* Ports
*   inp inn    differential input (gates of the cell; common mode vcm ~ 0.26 V)
*   outp outn  current outputs; G = dI(outp)/d(vinp - vinn) = Kp*(vc2 - vc1)/2 per terminal
*   cmo        output of this cell's shared-loop integrator: a current into the cmk net (the
*              KR1 halves of the CMFB pairs against a fixed 1 uA x 0.67 sink), with 0.4 pF MIM
*   cmi        gate of the trim sinks at the outputs (the shared common-mode loop)
*              (the top ties cmo and cmi of every transconductor that drives node k into cmk:
*              k cells make one integrator with k times the current and k times the capacitance)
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
*
* Common mode. The cell also passes common mode on: per side dI/dVcm_in = -K(2 Vsd1 + dVc),
* 235 uS at tt against G = 50 uS, and crossing a pair does not invert it, so neighbouring
* integrators form a positive common-mode loop. Three measures (notes/failures.md has the
* attempts that led here):
*   1. feedforward: two saturated PMOS (gates inp, inn; source vc1; n-well vc2, as the cell's vc1
*      devices) into a diode, mirrored into X sinks: input common mode up -> their current and
*      the X sinks down, cancelling ~80% of the cell's common-mode transconductance. Their gm
*      tracks K; full cancellation would allow a collapsed second operating point.
*   2. local loop (fast): most of each CMFB pair's vcm-side current (KR2) into this cell's own
*      diode cml, mirrored into X sinks (~16 uA a side): output common mode up -> more sink.
*   3. shared loop (slow, exact): KR1 halves into cmo against a fixed sink make an integrator
*      on the cmk net; it drives trim sinks at the outputs (~7 uA a side, range both ways),
*      so the output common mode settles on vcm (+ a few mV) at every corner. Broken at cmk in
*      the filter it crosses over at ~0.4-2 MHz with PM > 100 deg (cmfb bench).
* Plus 0.4 pF of grounded MIM a side (adds 0.2 pF to the differential node capacitance per
* cell on the node: the top's floating MIMs are to be reduced by that).
* Current at tt (gm bench, interim bias): ~122 uA, of which rails vc1+vc2 ~99 uA (cell ~91,
* feedforward ~7); amplifiers 2 x 6 uA, CMFB 2 x 4 uA (R2: <= 130 uA).
*
* Why the large sinks sit at the X nodes: the output common mode is only ~0.26 V, where an NMOS
* current source of the full cell current has an output conductance of 20-40 uS (measured
* here, W=10u L=1..4u at 46 uA), comparable with G = 50 uS. The cell's DC current is steered at
* X (0.75 V, room for saturation); the output nodes carry only ~16 uA (tt), through self-cascode
* sinks (fixed and trim). The cascodes' current must stay well above the signal current (+-7.5 uA
* a side in the input cell at 300 mVpp): the X sinks take only what that leaves.

.subckt transconductor inp inn outp outn cmo cmi vc1 vc2 vcm vx vbn vbo vbp vdd vss

* --- four-transistor triode cell, common n-well at vc2 ---
* W/L = 5.4/0.5: Kp ~ 0.93 mA/V^2 at tt, so G = 50 uS needs dVc ~ 0.107 V (0.101 V at slow and
* 0.149 V at slow_hot for G = 55 uS, R3/R4); L = 0.5 um keeps gate capacitance ~35 fF a device.
XM1a x1 inp vc1 vc2 sg13_lv_pmos w=5.4u l=0.5u ng=2
XM2a x1 inn vc2 vc2 sg13_lv_pmos w=5.4u l=0.5u ng=2
XM1b x2 inn vc1 vc2 sg13_lv_pmos w=5.4u l=0.5u ng=2
XM2b x2 inp vc2 vc2 sg13_lv_pmos w=5.4u l=0.5u ng=2

* --- X sinks: local common-mode loop (cml) and feedforward (ffd) ---
* 2.2/0.3: ~16 uA at tt, 3.7 x the cml diode's width (drain at X, 0.75 V, raises the ratio);
* L = 0.3 um keeps the cml node's pole above 300 MHz.
XMLa x1 cml vss vss sg13_lv_nmos w=2.2u l=0.3u
XMLb x2 cml vss vss sg13_lv_nmos w=2.2u l=0.3u
* 1.1/0.3 against the 0.5/0.3 diode: ~20 uA at tt, ~80% of the cell's common-mode gm.
XMFa x1 ffd yfa vss sg13_lv_nmos w=1.1u l=0.3u
XMFb x2 ffd yfb vss sg13_lv_nmos w=1.1u l=0.3u
* limiters: 40 x the vbn reference (40/1, ng = 4), ~40 uA each, in triode at the ~20 uA of
* normal operation (~10 mV across). Unbounded, the feedforward held a second, dead operating
* point: nodes at 0 V open the sense devices, the X sinks pull X below vx, the cascodes shut
* and the outputs stay at 0 V (found by .op at slow, code 22; notes/failures.md).
XMFLa yfa vbn vss vss sg13_lv_nmos w=40u l=1u ng=4
XMFLb yfb vbn vss vss sg13_lv_nmos w=40u l=1u ng=4
* feedforward sense: 1.25/0.5 saturated at Vov1 ~ 0.19 V, ~4 uA each (gm ~ 2I/Vov1).
XFSp ffd inp vc1 vc2 sg13_lv_pmos w=1.25u l=0.5u
XFSn ffd inn vc1 vc2 sg13_lv_pmos w=1.25u l=0.5u
XFD ffd ffd vss vss sg13_lv_nmos w=0.5u l=0.3u

* --- regulated cascodes: PMOS in their own n-well tied to X ---
* W/L = 8/0.3 (ng = 2): ~16 uA at tt (+-7.5 uA of signal), moderate inversion, gate ~0.3-0.4 V
* below X (R5 headroom). 4/0.3 at this current put the amplifier's output device XNOa 3 mV into
* triode at slow_hot (gm bench sat margin -3.2 mV); at 8/0.3 it keeps 74 mV.
XMCa outp g1 x1 x1 sg13_lv_pmos w=8u l=0.3u ng=2
XMCb outn g2 x2 x2 sg13_lv_pmos w=8u l=0.3u ng=2

* --- output sinks: fixed self-cascode (4 x vbo, 4 uA) and the shared loop's trim sink ---
* bottom long (triode), top wide. Together they carry the cascode's current, which the X side
* sets (cell current less the X sinks); XKX below raised it by ~5 uA a side, so both sinks grew.
* fixed: 4 x the vbo diode (1.6/2 + 16/0.5, ng = 2), ~4 uA at tt.
XMOa1 so1 vbo vss vss sg13_lv_nmos w=1.6u l=2u
XMOa2 outp vbo so1 vss sg13_lv_nmos w=16u l=0.5u ng=2
XMOb1 so2 vbo vss vss sg13_lv_nmos w=1.6u l=2u
XMOb2 outn vbo so2 vss sg13_lv_nmos w=16u l=0.5u ng=2
* trim: self-cascode 3/2 + 12/0.5 (ng = 2) gated by cmi, 1.5 x the first cut's 2/2 + 8/0.5 so that
* the larger cascode current leaves cmi near its former level (~12 uA at tt, ~6 uA at slow).
XMSa1 ss1 cmi vss vss sg13_lv_nmos w=3u l=2u
XMSa2 outp cmi ss1 vss sg13_lv_nmos w=12u l=0.5u ng=2
XMSb1 ss2 cmi vss vss sg13_lv_nmos w=3u l=2u
XMSb2 outn cmi ss2 vss sg13_lv_nmos w=12u l=0.5u ng=2

* --- regulated-cascode amplifier for x1 (current-mirror OTA, R5) ---
* NMOS pair X vs vx, W/L = 2/0.5 at 1.5 uA each (weak inversion, gm ~ 40 uS).
XMA1a a1a x1 t1 vss sg13_lv_nmos w=2u l=0.5u
XMA2a a2a vx t1 vss sg13_lv_nmos w=2u l=0.5u
* tail 3 uA: 3 x the vbn reference (the loop's bandwidth sets how fast X-sink currents reach
* the output, a pole of the local common-mode loop: 2 uA gave 20 deg less common-mode margin).
XMTa t1 vbn vss vss sg13_lv_nmos w=3u l=1u
* PMOS loads (diodes) and their mirrors, W/L = 1.5/0.5, 1:1.
XPA1a a1a a1a vdd vdd sg13_lv_pmos w=1.5u l=0.5u
XPA2a a2a a2a vdd vdd sg13_lv_pmos w=1.5u l=0.5u
XPO1a m1 a1a vdd vdd sg13_lv_pmos w=1.5u l=0.5u
XPO2a g1 a2a vdd vdd sg13_lv_pmos w=1.5u l=0.5u
* NMOS mirror into the output node g1, W/L = 1.5/0.5: sits at ~0.25 V with Vdsat < 0.1 V.
XNMa m1 m1 vss vss sg13_lv_nmos w=1.5u l=0.5u
XNOa g1 m1 vss vss sg13_lv_nmos w=1.5u l=0.5u

* --- regulated-cascode amplifier for x2 (separate instances: own mismatch) ---
XMA1b a1b x2 t2 vss sg13_lv_nmos w=2u l=0.5u
XMA2b a2b vx t2 vss sg13_lv_nmos w=2u l=0.5u
XMTb t2 vbn vss vss sg13_lv_nmos w=3u l=1u
XPA1b a1b a1b vdd vdd sg13_lv_pmos w=1.5u l=0.5u
XPA2b a2b a2b vdd vdd sg13_lv_pmos w=1.5u l=0.5u
XPO1b m2 a1b vdd vdd sg13_lv_pmos w=1.5u l=0.5u
XPO2b g2 a2b vdd vdd sg13_lv_pmos w=1.5u l=0.5u
XNMb m2 m2 vss vss sg13_lv_nmos w=1.5u l=0.5u
XNOb g2 m2 vss vss sg13_lv_nmos w=1.5u l=0.5u

* --- CMFB amplifier: two PMOS pairs sense outp and outn by their gates against vcm ---
* tails 4 uA each (8/1, 4 x the vbp reference); sense devices 6/0.5 (weak inversion); the
* vcm side is split 1 : 5 between cmo (shared integrator) and cml (local diode).
XKTp tp vbp vdd vdd sg13_lv_pmos w=8u l=1u
XKSp vss outp tp tp sg13_lv_pmos w=6u l=0.5u
XKRp1 cmo vcm tp tp sg13_lv_pmos w=1u l=0.5u
XKRp2 cml vcm tp tp sg13_lv_pmos w=5u l=0.5u
XKTn tn vbp vdd vdd sg13_lv_pmos w=8u l=1u
XKSn vss outn tn tn sg13_lv_pmos w=6u l=0.5u
XKRn1 cmo vcm tn tn sg13_lv_pmos w=1u l=0.5u
XKRn2 cml vcm tn tn sg13_lv_pmos w=5u l=0.5u
* integrator: the two KR1 halves (~0.67 uA at balance) against 0.67 x the vbn reference,
* into 0.4 pF (16.25 um square MIM, bottom plate on vss).
XKI cmo vbn vss vss sg13_lv_nmos w=0.67u l=1u
XCI cmo vss cap_cmim w=16.25u l=16.25u
* local diode 0.6/0.3 at ~2.3 uA (the KR2 halves' ~3.3 uA less XKX's 1 uA).
XKL cml cml vss vss sg13_lv_nmos w=0.6u l=0.3u
* offload sink: 1 x the vbn reference (1/1) takes ~1 uA of the KR2 current past the cml diode, so
* the X sinks XMLa/b carry ~30% less quiescent current (15.4 -> ~11 uA a side at slow) and the
* cascodes ~4 uA more (5.0 -> 8.7 uA at slow, against +-8 uA of signal current in the input cell:
* 9% THD at slow before, cascode cut off at the signal peaks). Its high output resistance takes no
* signal current, so the local loop's gain is unchanged; the sense pairs stay balanced (skewing
* them for the same effect made a 2f common mode four times larger: 'Transconductor linearity
* (THD) attempts', item 4).
XKX cml vbn vss vss sg13_lv_nmos w=1u l=1u

* --- regulated-cascode loops' dominant pole: 20 fF MIM (3.6 um square) on each amplifier output
* (crossover ~150 MHz and PM ~56 deg without it; ~67 MHz and ~72 deg with it, loops bench) ---
XCC1 g1 vss cap_cmim w=3.6u l=3.6u
XCC2 g2 vss cap_cmim w=3.6u l=3.6u

* --- grounded MIM a side for the common-mode loops (bottom plate on vss): 0.4 pF ---
XCGp outp vss cap_cmim w=16.25u l=16.25u
XCGn outn vss cap_cmim w=16.25u l=16.25u

* --- estimated wire loads (kit cparasitic, follows the cap corner) ---
XCW1 x1 vss cparasitic c=3f
XCW2 x2 vss cparasitic c=3f
XCW3 outp vss cparasitic c=5f
XCW4 outn vss cparasitic c=5f
XCW5 cmo vss cparasitic c=3f
XCW6 g1 vss cparasitic c=1f
XCW7 g2 vss cparasitic c=1f
XCW8 cml vss cparasitic c=1f
XCW9 ffd vss cparasitic c=1f
.ends transconductor
