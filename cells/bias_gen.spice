* bias_gen: reference current, bias lines, the vc1 and vx references and the replica servo
* that sets vc2 - vc1 so that the replica's G = k(code)/R; vcm = 0.225 vdd, vx = vc1 - 0.0667 vdd.
*
* The replica is a transconductor instance beside this cell (top/solway_filter.spice), with its
* cmo and cmi tied together, on the same vc1, vc2, vcm, vx and bias lines as the filter's cells.
*
* How it works
*   Reference current: an OTA forces vcm across R_ref (67.5 kohm): I_ref = vcm/R_ref = 4 uA at tt,
*     proportional to vdd/R (as V0, Vsd1 and Vov1 below, so every ratio is of two rppd). The
*     OTA's tail comes from the reference itself, so a start-up device pulls the master PMOS
*     diode on until the vbn line carries current.
*   Lines: the master PMOS diode (pm) is mirrored 1 uA into the vbn diode and the vbo diode; a
*     self-cascode copy of the vbo diode sinks 1 uA from the vbp diode.
*   Release: the rails stay off (pass gates at vdd, servo output low, vc1's reference at 0) until
*     the reference runs and the vbo line is up; vc1's reference then rises through a soft start
*     (see 'rail hold-off' below).
*   Divider (10 uA): vdd - 74.16k - gt - 18.84k - vcm - 27k - vss: vcm = 0.225 vdd, gt = vcm + V_s,
*     V_s = 0.157 vdd (0.189 V at 1.2 V).
*   vc1 regulator: M_T, a copy of the cell's vc1 device (5.4/0.5 um, ng = 2, n-well at vc2 as in
*     the cell) with its gate at gt, carries 1 uA; at 1 uA its Vsg is the model's |Vt| within
*     +-13 mV at all four corners, so its source a1 = vcm + V_s + |Vt|. An NMOS-input OTA holds
*     vc1 at a1 through a PMOS pass device: the cell's vc1 devices run at Vov1 = V_s.
*   vx: an rppd R_x (40 kohm) from vc1 carries 2 uA to a self-cascode copy of the vbo diode:
*     vx = vc1 - 80 mV at 1.2 V.
*   Servo: the replica's inputs are the code-16 taps (V0); its outputs drive the floating load R,
*     so the differential output is Vd = G*R*V0 (G is the current into EACH output per volt of
*     differential input, R1). A difference-difference amplifier (two PMOS pairs: rout_p against
*     rout_n, refn against refp) compares Vd with refp - refn = k(code)*V0 and, through a common-
*     source stage (Miller-compensated) and a PMOS pass device, sets vc2. Balance: G = k/R.
*     vc2 is capped by vdd (the pass device); the headroom plan keeps it >= 80 mV below vdd at
*     slow_hot. The choice (vc1 regulated, vc2 from the servo): each loop sets one quantity
*     (vc1 the cells' Vov1, vc2 only dVc), so they barely interact.
*   Trim: one rppd string centred on vcm carries 1 uA (a PMOS source at its top, an NMOS sink at
*     its bottom; their difference flows into the vcm divider); taps vcm +- k(c)*u; two NMOS
*     trees (gates only, no current through a switch) pick refp and refn. k(0) = 0.699,
*     k(31) = 1.301, geometric steps 2.263 % below code 16 and 1.770 % above. Each half's centre
*     block is a chain of 36 pieces of about a segment's resistance: the rppd's ends don't follow
*     its body over the corners (a 3 um piece falls 1.2 % against a 136 um one at slow_hot), and
*     with one long block k(0) read 0.7016 and k(31) 1.2995 at slow_hot.
*     Measured: k(c) = (Vd/V0)(c) / (Vd/V0)(16), Vd = rout_p - rout_n and V0 = rin_p - rin_n,
*     from an .op of the whole filter at each code (nodeset from a code-16 start-up, as in the
*     loops bench; scratch sweep, 24 Dec 2026 04:25 UTC, with the transconductor of 04:14): tt,
*     all 32 codes: k(0) = 0.6992, k(31) = 1.3025, steps 2.258-2.267 % below code 16 and
*     1.770-1.791 % above; slow_hot, codes 0, 16, 31: k(0) = 0.6995, k(31) = 1.3009. The taps hold
*     the design within 0.015 %; the top steps grow as the servo amplifier's error (Vd against
*     refp - refn) rises from 0.32 % at code 16 to 0.45 % at code 31 (tt), while the replica's
*     output common mode climbs to 28 mV above vcm (its shared loop near the end of its range).
*
* Current at tt: I_ref 4 uA, OTA 2 uA, lines 3 x 1 uA, string 1 uA, divider 10 uA, M_T 1 uA,
*   vc1 OTA 2 uA, vx 2 uA, DDA 2.3 uA, common-source stage 4 uA, start-up detector ~0.3 uA:
*   ~32 uA (31.5 uA measured at tt in the whole filter; budget 200 uA plus the replica). The pass
*   devices carry the cells' rail currents.

.subckt bias_gen trim4 trim3 trim2 trim1 trim0 vc1 vc2 vcm vx vbn vbp rin_p rin_n rout_p rout_n vdd vss

* ---------------- divider: vcm and gt (V_s above vcm) ----------------
* 120 kohm in all (10 uA at 1.2 V): 27k / 18.84k / 74.16k, w = 1 um rppd
XRD1 vss vcm vss rppd w=1u l=104.83u
XRD2 vcm gt vss rppd w=1u l=73.06u
XRD3 gt vdd vss rppd w=1u l=288.4u

* ---------------- reference current: I_ref = vcm / R_ref ----------------
* R_ref 67.5 kohm: 4 uA at tt
XRref s0 vss vss rppd w=1u l=262.48u
* M_P: NMOS 4/1, ~0.35 V above s0 at 4 uA; drain into the master diode
XMP pm o0 s0 vss sg13_lv_nmos w=4u l=1u
* master PMOS diode 8/1 at 4 uA: the density of the vbp diode (2/1 at 1 uA)
XMPD pm pm vdd vdd sg13_lv_pmos w=8u l=1u
* OTA: PMOS pair 4/1 (inputs at ~0.27 V), 1 uA each; tail 4/1 = 2 uA from pm
XM0T t0 pm vdd vdd sg13_lv_pmos w=4u l=1u
XM0A o0 s0 t0 t0 sg13_lv_pmos w=4u l=1u
XM0B d0 vcm t0 t0 sg13_lv_pmos w=4u l=1u
* NMOS mirror 1/4 (strong inversion, long: low mirror offset); output o0 on the s0 side
XM0C d0 d0 vss vss sg13_lv_nmos w=1u l=4u
XM0D o0 d0 vss vss sg13_lv_nmos w=1u l=4u
* dominant pole at o0: 0.3 pF
XCo0 o0 vss cap_cmim w=14.14u l=14.14u
* start-up: dsu is pulled up by a weak PMOS (0.15/10, ~0.3 uA) unless the vbn line sinks 2 uA
* from it; while dsu is high, XSU1 (0.5/1) pulls the master diode on.
XSU1 pm dsu vss vss sg13_lv_nmos w=0.5u l=1u
XSU2 dsu vss vdd vdd sg13_lv_pmos w=0.15u l=10u
XSU3 dsu vbn vss vss sg13_lv_nmos w=2u l=1u
XCsu dsu vss cparasitic c=5f
* rail hold-off: the rails are released (rel = 1) only when the reference runs (dsu low) and
* the vbo line, the slowest (1 uA into its decap and the cells' sink gates), is within ~25 mV
* of its final value: node rdn is pulled up by 0.5 uA from pm (1/1) and down by a 1x self-
* cascode vbo copy (1 uA when vbo is final). rel = NOR(dsu, rdn), hold = NOT rel.
* While held, both pass devices' gates sit at vdd (vc1, vc2 off) and the servo's amplifier
* output dl at vss, so after release vc2 rises from below at the servo's slew rate. Without this
* the rails followed the supply ramp ahead of the sinks' bias, the cells' outputs rose to X, and
* the servo (seeing too little G) drove vc2 up into a latched state.
XRD1u rdn pm vdd vdd sg13_lv_pmos w=1u l=1u
XRD2a srd vbo vss vss sg13_lv_nmos w=0.4u l=2u
XRD2b rdn vbo srd vss sg13_lv_nmos w=4u l=0.5u
XCrd rdn vss cparasitic c=2f
* NOR (n 0.3/0.13, p 0.6/0.13) and inverter
XNRp1 nrm dsu vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNRp2 rel rdn nrm vdd sg13_lv_pmos w=0.6u l=0.13u
XNRn1 rel dsu vss vss sg13_lv_nmos w=0.3u l=0.13u
XNRn2 rel rdn vss vss sg13_lv_nmos w=0.3u l=0.13u
XHIn hold rel vss vss sg13_lv_nmos w=0.3u l=0.13u
XHIp hold rel vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* pull-ups 2/0.13 and 4/0.13 (strong: pg2 carries the Miller capacitor) and pull-down 1/0.5;
* their off-state leakage is << the uA that drives each node
XSU4 pg1 rel vdd vdd sg13_lv_pmos w=2u l=0.13u
XSU5 pg2 rel vdd vdd sg13_lv_pmos w=4u l=0.13u
XSU6 dl hold vss vss sg13_lv_nmos w=1u l=0.5u

* ---------------- bias lines ----------------
* 1 uA each from pm (2/1 against the 8/1 master at 4 uA)
XMLN vbn pm vdd vdd sg13_lv_pmos w=2u l=1u
XMLO vbo pm vdd vdd sg13_lv_pmos w=2u l=1u
* vbn: NMOS diode 1/1 at 1 uA
XDN vbn vbn vss vss sg13_lv_nmos w=1u l=1u
* vbo: self-cascode diode, bottom 0.4/2, top 4/0.5, gates tied to the top drain, at 1 uA
XDO1 sbo vbo vss vss sg13_lv_nmos w=0.4u l=2u
XDO2 vbo vbo sbo vss sg13_lv_nmos w=4u l=0.5u
* vbp: PMOS diode 2/1 at 1 uA, its current sunk by a self-cascode vbo mirror (0.4/2 + 4/0.5:
* a plain 1/1 vbn mirror at this drain voltage read 26 % high)
XMLP1 sbp vbo vss vss sg13_lv_nmos w=0.4u l=2u
XMLP2 vbp vbo sbp vss sg13_lv_nmos w=4u l=0.5u
XDP vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u
* decoupling (MIM, bottom plate on the quiet rail): vbn, vbo 1 pF to vss; vbp 0.5 pF to vdd
XCdn vbn vss cap_cmim w=25.82u l=25.82u
XCdo vbo vss cap_cmim w=25.82u l=25.82u
XCdp vbp vdd cap_cmim w=18.26u l=18.26u
XCdm vcm vss cap_cmim w=25.82u l=25.82u
XCdg gt vss cap_cmim w=11.55u l=11.55u

* ---------------- trim string feed ----------------
* 1 uA into the top (2/1 from pm), 1 uA out of the bottom (self-cascode vbo mirror)
XSTT tapp31 pm vdd vdd sg13_lv_pmos w=2u l=1u
XSTB1 sst vbo vss vss sg13_lv_nmos w=0.4u l=2u
XSTB2 tapn31 vbo sst vss sg13_lv_nmos w=4u l=0.5u

* ---------------- vc1 regulator ----------------
* M_T: copy of the cell's vc1 device, n-well at vc2, gate gt, 1 uA (2/1 from pm)
XMTS a1 pm vdd vdd sg13_lv_pmos w=2u l=1u
XMT vss gt a1 vc2 sg13_lv_pmos w=5.4u l=0.5u ng=2
* soft start: 2 pF on a1 (charged by the 1 uA: vc1's reference rises at <= 0.5 V/us once
* released, so the servo's vc2 can keep ahead of vc1), held at vss while 'hold' is high
XCa1 a1 vss cap_cmim w=36.51u l=36.51u
XSU7 a1 hold vss vss sg13_lv_nmos w=1u l=0.5u
* OTA: NMOS pair 2/1 at 1 uA each (inputs ~0.85 V), tail 2/1 = 2 uA from vbn; PMOS mirror 1/1;
* vc1 on the diode side, so the output pg1 rises with vc1
XM1T t1 vbn vss vss sg13_lv_nmos w=2u l=1u
XM1A d1 vc1 t1 vss sg13_lv_nmos w=2u l=1u
XM1B pg1 a1 t1 vss sg13_lv_nmos w=2u l=1u
XM1C d1 d1 vdd vdd sg13_lv_pmos w=1u l=1u
XM1D pg1 d1 vdd vdd sg13_lv_pmos w=1u l=1u
* pass device: 40/0.13 (ng = 4), ~0.3-0.5 mA of vc1 current with room to spare
XMP1 vc1 pg1 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4
* dominant pole at pg1: 1 pF to vdd
XCc1 pg1 vdd cap_cmim w=25.82u l=25.82u
* vc1 decoupling 2 pF
XCd1 vc1 vss cap_cmim w=36.51u l=36.51u

* ---------------- vx = vc1 - Vsd1 ----------------
* sink: self-cascode 2 x the vbo reference (0.8/2 + 8/0.5); a plain vbn mirror read 36 % high
XRx vc1 vx vss rppd w=1u l=155.43u
XMX1 sx vbo vss vss sg13_lv_nmos w=0.8u l=2u
XMX2 vx vbo sx vss sg13_lv_nmos w=8u l=0.5u
XCdx vx vss cap_cmim w=18.26u l=18.26u

* ---------------- servo ----------------
* replica load R = 20 kohm between the outputs: Vd = G*R*V0
XRL rout_p rout_n vss rppd w=1u l=77.58u
* No capacitor of this cell's own on the replica's outputs: the transconductor now carries
* 0.4 pF a side and a fast local common-mode loop (an earlier cut needed 1-1.5 pF here).
* DDA: pair A takes the replica's output (rout_p, rout_n), pair B the reference (refn, refp):
* I(dl) - I(dr) = gA(Vd) - gB(k*V0) with gA = gB for matched pairs, so the balance Vd = k*V0
* does not depend on the pairs' curvature, and pair A does not care where the replica's output
* common mode is (a first cut paired rout_p with refp: when the replica's common mode fell at
* start-up both pairs saturated in opposite directions and the servo stalled).
* Pairs 8/4 (~0.6 uA a device; large for offset). Tails 8/4 from vbp, ~1.15 uA each: long, so
* the two stay equal although the pairs' common modes differ (replica output against vcm); with
* 4/1 tails G's ratio between codes 31 and 0 fell 1.9 % at slow_hot.
XM2T ta vbp vdd vdd sg13_lv_pmos w=8u l=4u
XM2U tb vbp vdd vdd sg13_lv_pmos w=8u l=4u
XM2A dl rout_p ta ta sg13_lv_pmos w=8u l=4u
XM2B dr rout_n ta ta sg13_lv_pmos w=8u l=4u
XM2C dl refn tb tb sg13_lv_pmos w=8u l=4u
XM2D dr refp tb tb sg13_lv_pmos w=8u l=4u
* NMOS mirror 2/8, diode on the right: dl rises when Vd < k*V0. The pairs run compressed (Vd ~
* 100 mV splits each 85/15), so their effective gm is small and a mirror error of 0.5 % is ~0.7 %
* of G: L = 8 um, and the common-source device sized so that dl = dr at balance.
XM2E dr dr vss vss sg13_lv_nmos w=2u l=8u
XM2F dl dr vss vss sg13_lv_nmos w=2u l=8u
* common-source stage 6/8 at ~4 uA (load 8/1 from vbp): with 4/4 (and 2 uA tails) dl sat 18 mV
* below dr and G read 1.0 % high; 6/8 gives Vd/V0 = 0.991 to 1.002 over the four corners
XM2G pg2 dl vss vss sg13_lv_nmos w=6u l=8u
XM2H pg2 vbp vdd vdd sg13_lv_pmos w=8u l=1u
* Miller compensation 6 pF with a 45 kohm rppd in series: the zero (0.59 MHz) adds phase where
* the servo crosses (0.05-0.54 MHz), below the replica's shared common-mode loop (0.4-1.2 MHz).
* With 3 pF the two met at ~1 MHz and each had 46 deg of margin at tt, code 0. With 15 kohm the
* servo and replica_cm had 55.2 and 51.3 deg at slow, code 0 (30 kohm: 72.9 and 64.8; 45 kohm:
* 87.9 and 70.0); 9 pF instead gave 64.9 and 61.8 deg but start-up at slow_hot took 19.0 us
* against 13.3 us (45 kohm: 12.2 us). Those with the transconductor before 24 Dec 2026 04:14 UTC;
* with that of 04:14, 15 -> 45 kohm: servo 86.1 -> 104.2 deg at slow, code 0, start-up at
* slow_hot 16.2 -> 17.0 us
XRz dl nz vss rppd w=1u l=174.89u
XCc2 pg2 nz cap_cmim w=63.25u l=63.25u
* bottom plate (nz side): 1 % of 6 pF + 2 fF
XBc2 nz vss cparasitic c=62f
* pass device 100/0.13 (ng = 10): up to ~2.5 mA with 80 mV across it at slow_hot
XMP2 vc2 pg2 vdd vdd sg13_lv_pmos w=100u l=0.13u ng=10
* vc2 decoupling 4 pF
XCd2 vc2 vss cap_cmim w=51.64u l=51.64u

* ---------------- estimated wire loads ----------------
XCW1 rout_p vss cparasitic c=5f
XCW2 rout_n vss cparasitic c=5f
XCW3 refp vss cparasitic c=5f
XCW4 refn vss cparasitic c=5f
XCW5 pg1 vss cparasitic c=5f
XCW6 pg2 vss cparasitic c=10f
XCW7 o0 vss cparasitic c=2f
XCW8 dl vss cparasitic c=2f

* ---- BEGIN trim section, generated by scripts/bias_trim_gen.py: do not edit by hand ----
* String (w = 1 um rppd): vcm is its centre, fed 1 uA at tapp31 and drained 1 uA at tapn31.
* Tap c: vcm +- k(c)*u, u = 50 mV at 1.2 V; k(0) = 0.6950, k(16) = 1, k(31) = 1.3100.
* upper half: centre block (k(0)*R_u) in 36 pieces, then one segment a code
XRSp00_01 vcm cp1 vss rppd w=1u l=3.48u
XRSp00_02 cp1 cp2 vss rppd w=1u l=3.48u
XRSp00_03 cp2 cp3 vss rppd w=1u l=3.48u
XRSp00_04 cp3 cp4 vss rppd w=1u l=3.48u
XRSp00_05 cp4 cp5 vss rppd w=1u l=3.48u
XRSp00_06 cp5 cp6 vss rppd w=1u l=3.48u
XRSp00_07 cp6 cp7 vss rppd w=1u l=3.48u
XRSp00_08 cp7 cp8 vss rppd w=1u l=3.48u
XRSp00_09 cp8 cp9 vss rppd w=1u l=3.48u
XRSp00_10 cp9 cp10 vss rppd w=1u l=3.48u
XRSp00_11 cp10 cp11 vss rppd w=1u l=3.48u
XRSp00_12 cp11 cp12 vss rppd w=1u l=3.48u
XRSp00_13 cp12 cp13 vss rppd w=1u l=3.48u
XRSp00_14 cp13 cp14 vss rppd w=1u l=3.48u
XRSp00_15 cp14 cp15 vss rppd w=1u l=3.48u
XRSp00_16 cp15 cp16 vss rppd w=1u l=3.48u
XRSp00_17 cp16 cp17 vss rppd w=1u l=3.48u
XRSp00_18 cp17 cp18 vss rppd w=1u l=3.48u
XRSp00_19 cp18 cp19 vss rppd w=1u l=3.48u
XRSp00_20 cp19 cp20 vss rppd w=1u l=3.48u
XRSp00_21 cp20 cp21 vss rppd w=1u l=3.48u
XRSp00_22 cp21 cp22 vss rppd w=1u l=3.48u
XRSp00_23 cp22 cp23 vss rppd w=1u l=3.48u
XRSp00_24 cp23 cp24 vss rppd w=1u l=3.48u
XRSp00_25 cp24 cp25 vss rppd w=1u l=3.48u
XRSp00_26 cp25 cp26 vss rppd w=1u l=3.48u
XRSp00_27 cp26 cp27 vss rppd w=1u l=3.48u
XRSp00_28 cp27 cp28 vss rppd w=1u l=3.48u
XRSp00_29 cp28 cp29 vss rppd w=1u l=3.48u
XRSp00_30 cp29 cp30 vss rppd w=1u l=3.48u
XRSp00_31 cp30 cp31 vss rppd w=1u l=3.48u
XRSp00_32 cp31 cp32 vss rppd w=1u l=3.48u
XRSp00_33 cp32 cp33 vss rppd w=1u l=3.48u
XRSp00_34 cp33 cp34 vss rppd w=1u l=3.48u
XRSp00_35 cp34 cp35 vss rppd w=1u l=3.48u
XRSp00_36 cp35 tapp0 vss rppd w=1u l=3.66u
XRSp01 tapp0 tapp1 vss rppd w=1u l=2.84u
XRSp02 tapp1 tapp2 vss rppd w=1u l=2.91u
XRSp03 tapp2 tapp3 vss rppd w=1u l=2.98u
XRSp04 tapp3 tapp4 vss rppd w=1u l=3.06u
XRSp05 tapp4 tapp5 vss rppd w=1u l=3.14u
XRSp06 tapp5 tapp6 vss rppd w=1u l=3.21u
XRSp07 tapp6 tapp7 vss rppd w=1u l=3.29u
XRSp08 tapp7 tapp8 vss rppd w=1u l=3.38u
XRSp09 tapp8 tapp9 vss rppd w=1u l=3.46u
XRSp10 tapp9 tapp10 vss rppd w=1u l=3.55u
XRSp11 tapp10 tapp11 vss rppd w=1u l=3.63u
XRSp12 tapp11 tapp12 vss rppd w=1u l=3.72u
XRSp13 tapp12 tapp13 vss rppd w=1u l=3.81u
XRSp14 tapp13 tapp14 vss rppd w=1u l=3.91u
XRSp15 tapp14 tapp15 vss rppd w=1u l=4.01u
XRSp16 tapp15 rin_p vss rppd w=1u l=4.10u
XRSp17 rin_p tapp17 vss rppd w=1u l=3.26u
XRSp18 tapp17 tapp18 vss rppd w=1u l=3.33u
XRSp19 tapp18 tapp19 vss rppd w=1u l=3.39u
XRSp20 tapp19 tapp20 vss rppd w=1u l=3.46u
XRSp21 tapp20 tapp21 vss rppd w=1u l=3.53u
XRSp22 tapp21 tapp22 vss rppd w=1u l=3.60u
XRSp23 tapp22 tapp23 vss rppd w=1u l=3.67u
XRSp24 tapp23 tapp24 vss rppd w=1u l=3.74u
XRSp25 tapp24 tapp25 vss rppd w=1u l=3.81u
XRSp26 tapp25 tapp26 vss rppd w=1u l=3.88u
XRSp27 tapp26 tapp27 vss rppd w=1u l=3.96u
XRSp28 tapp27 tapp28 vss rppd w=1u l=4.04u
XRSp29 tapp28 tapp29 vss rppd w=1u l=4.12u
XRSp30 tapp29 tapp30 vss rppd w=1u l=4.20u
XRSp31 tapp30 tapp31 vss rppd w=1u l=4.28u
* lower half: centre block (k(0)*R_u) in 36 pieces, then one segment a code
XRSn00_01 vcm cn1 vss rppd w=1u l=3.48u
XRSn00_02 cn1 cn2 vss rppd w=1u l=3.48u
XRSn00_03 cn2 cn3 vss rppd w=1u l=3.48u
XRSn00_04 cn3 cn4 vss rppd w=1u l=3.48u
XRSn00_05 cn4 cn5 vss rppd w=1u l=3.48u
XRSn00_06 cn5 cn6 vss rppd w=1u l=3.48u
XRSn00_07 cn6 cn7 vss rppd w=1u l=3.48u
XRSn00_08 cn7 cn8 vss rppd w=1u l=3.48u
XRSn00_09 cn8 cn9 vss rppd w=1u l=3.48u
XRSn00_10 cn9 cn10 vss rppd w=1u l=3.48u
XRSn00_11 cn10 cn11 vss rppd w=1u l=3.48u
XRSn00_12 cn11 cn12 vss rppd w=1u l=3.48u
XRSn00_13 cn12 cn13 vss rppd w=1u l=3.48u
XRSn00_14 cn13 cn14 vss rppd w=1u l=3.48u
XRSn00_15 cn14 cn15 vss rppd w=1u l=3.48u
XRSn00_16 cn15 cn16 vss rppd w=1u l=3.48u
XRSn00_17 cn16 cn17 vss rppd w=1u l=3.48u
XRSn00_18 cn17 cn18 vss rppd w=1u l=3.48u
XRSn00_19 cn18 cn19 vss rppd w=1u l=3.48u
XRSn00_20 cn19 cn20 vss rppd w=1u l=3.48u
XRSn00_21 cn20 cn21 vss rppd w=1u l=3.48u
XRSn00_22 cn21 cn22 vss rppd w=1u l=3.48u
XRSn00_23 cn22 cn23 vss rppd w=1u l=3.48u
XRSn00_24 cn23 cn24 vss rppd w=1u l=3.48u
XRSn00_25 cn24 cn25 vss rppd w=1u l=3.48u
XRSn00_26 cn25 cn26 vss rppd w=1u l=3.48u
XRSn00_27 cn26 cn27 vss rppd w=1u l=3.48u
XRSn00_28 cn27 cn28 vss rppd w=1u l=3.48u
XRSn00_29 cn28 cn29 vss rppd w=1u l=3.48u
XRSn00_30 cn29 cn30 vss rppd w=1u l=3.48u
XRSn00_31 cn30 cn31 vss rppd w=1u l=3.48u
XRSn00_32 cn31 cn32 vss rppd w=1u l=3.48u
XRSn00_33 cn32 cn33 vss rppd w=1u l=3.48u
XRSn00_34 cn33 cn34 vss rppd w=1u l=3.48u
XRSn00_35 cn34 cn35 vss rppd w=1u l=3.48u
XRSn00_36 cn35 tapn0 vss rppd w=1u l=3.66u
XRSn01 tapn0 tapn1 vss rppd w=1u l=2.84u
XRSn02 tapn1 tapn2 vss rppd w=1u l=2.91u
XRSn03 tapn2 tapn3 vss rppd w=1u l=2.98u
XRSn04 tapn3 tapn4 vss rppd w=1u l=3.06u
XRSn05 tapn4 tapn5 vss rppd w=1u l=3.14u
XRSn06 tapn5 tapn6 vss rppd w=1u l=3.21u
XRSn07 tapn6 tapn7 vss rppd w=1u l=3.29u
XRSn08 tapn7 tapn8 vss rppd w=1u l=3.38u
XRSn09 tapn8 tapn9 vss rppd w=1u l=3.46u
XRSn10 tapn9 tapn10 vss rppd w=1u l=3.55u
XRSn11 tapn10 tapn11 vss rppd w=1u l=3.63u
XRSn12 tapn11 tapn12 vss rppd w=1u l=3.72u
XRSn13 tapn12 tapn13 vss rppd w=1u l=3.81u
XRSn14 tapn13 tapn14 vss rppd w=1u l=3.91u
XRSn15 tapn14 tapn15 vss rppd w=1u l=4.01u
XRSn16 tapn15 rin_n vss rppd w=1u l=4.10u
XRSn17 rin_n tapn17 vss rppd w=1u l=3.26u
XRSn18 tapn17 tapn18 vss rppd w=1u l=3.33u
XRSn19 tapn18 tapn19 vss rppd w=1u l=3.39u
XRSn20 tapn19 tapn20 vss rppd w=1u l=3.46u
XRSn21 tapn20 tapn21 vss rppd w=1u l=3.53u
XRSn22 tapn21 tapn22 vss rppd w=1u l=3.60u
XRSn23 tapn22 tapn23 vss rppd w=1u l=3.67u
XRSn24 tapn23 tapn24 vss rppd w=1u l=3.74u
XRSn25 tapn24 tapn25 vss rppd w=1u l=3.81u
XRSn26 tapn25 tapn26 vss rppd w=1u l=3.88u
XRSn27 tapn26 tapn27 vss rppd w=1u l=3.96u
XRSn28 tapn27 tapn28 vss rppd w=1u l=4.04u
XRSn29 tapn28 tapn29 vss rppd w=1u l=4.12u
XRSn30 tapn29 tapn30 vss rppd w=1u l=4.20u
XRSn31 tapn30 tapn31 vss rppd w=1u l=4.28u
* Trim bit complements (static inverters, minimum size)
XTIn0 trimb0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XTIp0 trimb0 trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XTIn1 trimb1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XTIp1 trimb1 trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XTIn2 trimb2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XTIp2 trimb2 trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XTIn3 trimb3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XTIp3 trimb3 trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XTIn4 trimb4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XTIp4 trimb4 trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* Tap trees: NMOS pass switches W/L = 0.3/0.2 (taps at 0.18-0.36 V, gates at vdd: on);
* level b picks the upper of each pair when trim<b> = 1. Outputs refp, refn (gates only).
XTSp0_0a tp0_0 trimb0 tapp0 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_0b tp0_0 trim0 tapp1 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_1a tp0_1 trimb0 tapp2 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_1b tp0_1 trim0 tapp3 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_2a tp0_2 trimb0 tapp4 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_2b tp0_2 trim0 tapp5 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_3a tp0_3 trimb0 tapp6 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_3b tp0_3 trim0 tapp7 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_4a tp0_4 trimb0 tapp8 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_4b tp0_4 trim0 tapp9 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_5a tp0_5 trimb0 tapp10 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_5b tp0_5 trim0 tapp11 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_6a tp0_6 trimb0 tapp12 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_6b tp0_6 trim0 tapp13 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_7a tp0_7 trimb0 tapp14 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_7b tp0_7 trim0 tapp15 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_8a tp0_8 trimb0 rin_p vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_8b tp0_8 trim0 tapp17 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_9a tp0_9 trimb0 tapp18 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_9b tp0_9 trim0 tapp19 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_10a tp0_10 trimb0 tapp20 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_10b tp0_10 trim0 tapp21 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_11a tp0_11 trimb0 tapp22 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_11b tp0_11 trim0 tapp23 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_12a tp0_12 trimb0 tapp24 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_12b tp0_12 trim0 tapp25 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_13a tp0_13 trimb0 tapp26 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_13b tp0_13 trim0 tapp27 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_14a tp0_14 trimb0 tapp28 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_14b tp0_14 trim0 tapp29 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_15a tp0_15 trimb0 tapp30 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp0_15b tp0_15 trim0 tapp31 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp1_0a tp1_0 trimb1 tp0_0 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp1_0b tp1_0 trim1 tp0_1 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp1_1a tp1_1 trimb1 tp0_2 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp1_1b tp1_1 trim1 tp0_3 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp1_2a tp1_2 trimb1 tp0_4 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp1_2b tp1_2 trim1 tp0_5 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp1_3a tp1_3 trimb1 tp0_6 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp1_3b tp1_3 trim1 tp0_7 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp1_4a tp1_4 trimb1 tp0_8 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp1_4b tp1_4 trim1 tp0_9 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp1_5a tp1_5 trimb1 tp0_10 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp1_5b tp1_5 trim1 tp0_11 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp1_6a tp1_6 trimb1 tp0_12 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp1_6b tp1_6 trim1 tp0_13 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp1_7a tp1_7 trimb1 tp0_14 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp1_7b tp1_7 trim1 tp0_15 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp2_0a tp2_0 trimb2 tp1_0 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp2_0b tp2_0 trim2 tp1_1 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp2_1a tp2_1 trimb2 tp1_2 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp2_1b tp2_1 trim2 tp1_3 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp2_2a tp2_2 trimb2 tp1_4 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp2_2b tp2_2 trim2 tp1_5 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp2_3a tp2_3 trimb2 tp1_6 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp2_3b tp2_3 trim2 tp1_7 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp3_0a tp3_0 trimb3 tp2_0 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp3_0b tp3_0 trim3 tp2_1 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp3_1a tp3_1 trimb3 tp2_2 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp3_1b tp3_1 trim3 tp2_3 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp4_0a refp trimb4 tp3_0 vss sg13_lv_nmos w=0.3u l=0.2u
XTSp4_0b refp trim4 tp3_1 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_0a tn0_0 trimb0 tapn0 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_0b tn0_0 trim0 tapn1 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_1a tn0_1 trimb0 tapn2 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_1b tn0_1 trim0 tapn3 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_2a tn0_2 trimb0 tapn4 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_2b tn0_2 trim0 tapn5 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_3a tn0_3 trimb0 tapn6 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_3b tn0_3 trim0 tapn7 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_4a tn0_4 trimb0 tapn8 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_4b tn0_4 trim0 tapn9 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_5a tn0_5 trimb0 tapn10 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_5b tn0_5 trim0 tapn11 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_6a tn0_6 trimb0 tapn12 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_6b tn0_6 trim0 tapn13 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_7a tn0_7 trimb0 tapn14 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_7b tn0_7 trim0 tapn15 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_8a tn0_8 trimb0 rin_n vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_8b tn0_8 trim0 tapn17 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_9a tn0_9 trimb0 tapn18 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_9b tn0_9 trim0 tapn19 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_10a tn0_10 trimb0 tapn20 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_10b tn0_10 trim0 tapn21 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_11a tn0_11 trimb0 tapn22 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_11b tn0_11 trim0 tapn23 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_12a tn0_12 trimb0 tapn24 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_12b tn0_12 trim0 tapn25 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_13a tn0_13 trimb0 tapn26 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_13b tn0_13 trim0 tapn27 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_14a tn0_14 trimb0 tapn28 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_14b tn0_14 trim0 tapn29 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_15a tn0_15 trimb0 tapn30 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn0_15b tn0_15 trim0 tapn31 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn1_0a tn1_0 trimb1 tn0_0 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn1_0b tn1_0 trim1 tn0_1 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn1_1a tn1_1 trimb1 tn0_2 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn1_1b tn1_1 trim1 tn0_3 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn1_2a tn1_2 trimb1 tn0_4 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn1_2b tn1_2 trim1 tn0_5 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn1_3a tn1_3 trimb1 tn0_6 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn1_3b tn1_3 trim1 tn0_7 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn1_4a tn1_4 trimb1 tn0_8 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn1_4b tn1_4 trim1 tn0_9 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn1_5a tn1_5 trimb1 tn0_10 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn1_5b tn1_5 trim1 tn0_11 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn1_6a tn1_6 trimb1 tn0_12 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn1_6b tn1_6 trim1 tn0_13 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn1_7a tn1_7 trimb1 tn0_14 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn1_7b tn1_7 trim1 tn0_15 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn2_0a tn2_0 trimb2 tn1_0 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn2_0b tn2_0 trim2 tn1_1 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn2_1a tn2_1 trimb2 tn1_2 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn2_1b tn2_1 trim2 tn1_3 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn2_2a tn2_2 trimb2 tn1_4 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn2_2b tn2_2 trim2 tn1_5 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn2_3a tn2_3 trimb2 tn1_6 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn2_3b tn2_3 trim2 tn1_7 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn3_0a tn3_0 trimb3 tn2_0 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn3_0b tn3_0 trim3 tn2_1 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn3_1a tn3_1 trimb3 tn2_2 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn3_1b tn3_1 trim3 tn2_3 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn4_0a refn trimb4 tn3_0 vss sg13_lv_nmos w=0.3u l=0.2u
XTSn4_0b refn trim4 tn3_1 vss sg13_lv_nmos w=0.3u l=0.2u
* ---- END trim section ----
.ends bias_gen
