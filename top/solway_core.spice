* solway_core: the signal path of SOLWAY-LADDER, a level above the leaf cells.
* Fifth-order Butterworth leapfrog (lossless/lossy integrator) realisation of the doubly
* terminated RLC ladder: g = 0.618 1.618 2.000 1.618 0.618, eleven transconductors of one G.
* It takes its bias lines as ports; solway_filter (top/solway_filter.spice) adds bias_gen and
* the replica. The leaf cells come from cells/*.spice, which the benches include.
*
* Single-ended equivalent (signs from crossing the differential pair):
*   C1 dV1/dt = G*Vin - G*V1 - G*V2      (G_in, G_s, G21)
*   C2 dV2/dt = G*V1 - G*V3              (G12, G32)
*   C3 dV3/dt = G*V2 - G*V4              (G23, G43)
*   C4 dV4/dt = G*V3 - G*V5              (G34, G54)
*   C5 dV5/dt = G*V4 - G*V5              (G45, G_L)
* DC gain 0.5 from inp/inn to n5; the buffer follows.
*
* Test mode (tm_sw = 1): the muxes put vcm on the inputs of G_in, G_s and G32, so n1-n2 is a
* lossless resonator at w0 = G/sqrt(C1*C2) = wc; neg_gm (enabled by tm_en) starts it and the
* comparator squares n1 into osc.
*
* Node capacitance C_k = g_k * tau, tau = G/wc = 1.8506 pF (G = 50 uS per terminal). The
* floating MIM (two antiparallel halves, bottom plates balanced) is C_k less what the node holds
* already: the transconductors' grounded MIMs (0.4 pF a side, 0.2 pF differential) and
* phase-lead MIMs, gates, drains and wires, taken from Im(Y)/w of a differential AC current
* into each node of the whole filter at 100-300 MHz.
* cap_cmim: C = 1.5 fF/um^2 * w*l + 40 aF/um * 2(w+l) (typical); sizes solved for each half.
* Bottom-plate parasitic (Metal5 to substrate, ~0.01 fF/um^2, plus its wire) is estimated as
* 1% of the half's value plus 2 fF, as kit cparasitic.
* The nodes' common-mode capacitance is the transconductors' own grounded MIM (their CMFB's).

.subckt solway_core inp inn outp outn tm_en tm_sw osc vc1 vc2 vcm vx vbn vbp vdd vss

* --- test-mode select: sel = tm_sw buffered, selb its complement (real edges, kit devices) ---
* first inverter W 1u/0.5u (n/p), second 2u/1u: drives six transmission-gate gates per line.
XIS1n tsb tm_sw vss vss sg13_lv_nmos w=0.5u l=0.13u
XIS1p tsb tm_sw vdd vdd sg13_lv_pmos w=1u l=0.13u
XIS2n sel tsb vss vss sg13_lv_nmos w=1u l=0.13u
XIS2p sel tsb vdd vdd sg13_lv_pmos w=2u l=0.13u
XIS3n selb sel vss vss sg13_lv_nmos w=1u l=0.13u
XIS3p selb sel vdd vdd sg13_lv_pmos w=2u l=0.13u

* --- input muxes: a = normal path, b = vcm in test mode ---
xmux_in inp inn vcm vcm gin_p gin_n sel selb vdd vss input_mux
xmux_s n1p n1n vcm vcm gs_p gs_n sel selb vdd vss input_mux
xmux_32 n3p n3n vcm vcm g32_p g32_n sel selb vdd vss input_mux

* --- node 1: G_in (+), G_s (-, self), G21 (-) ---
xg_in gin_p gin_n n1p n1n cm1 cm1 vc1 vc2 vcm vx vbn vbp vdd vss transconductor
xg_s gs_p gs_n n1n n1p cm1 cm1 vc1 vc2 vcm vx vbn vbp vdd vss transconductor
xg21 n2p n2n n1n n1p cm1 cm1 vc1 vc2 vcm vx vbn vbp vdd vss transconductor
* --- node 2: G12 (+), G32 (-) ---
xg12 n1p n1n n2p n2n cm2 cm2 vc1 vc2 vcm vx vbn vbp vdd vss transconductor
xg32 g32_p g32_n n2n n2p cm2 cm2 vc1 vc2 vcm vx vbn vbp vdd vss transconductor
* --- node 3: G23 (+), G43 (-) ---
xg23 n2p n2n n3p n3n cm3 cm3 vc1 vc2 vcm vx vbn vbp vdd vss transconductor
xg43 n4p n4n n3n n3p cm3 cm3 vc1 vc2 vcm vx vbn vbp vdd vss transconductor
* --- node 4: G34 (+), G54 (-) ---
xg34 n3p n3n n4p n4n cm4 cm4 vc1 vc2 vcm vx vbn vbp vdd vss transconductor
xg54 n5p n5n n4n n4p cm4 cm4 vc1 vc2 vcm vx vbn vbp vdd vss transconductor
* --- node 5: G45 (+), G_L (-, self) ---
xg45 n4p n4n n5p n5n cm5 cm5 vc1 vc2 vcm vx vbn vbp vdd vss transconductor
xg_l n5p n5n n5n n5p cm5 cm5 vc1 vc2 vcm vx vbn vbp vdd vss transconductor

* --- node capacitors: two antiparallel MIM halves a node, each with its bottom plate ---
* n1: C = 1.144 pF, of which 0.892 pF is on the node already (three cells' grounded MIM, two
* cells' phase-lead MIMs, gates, drains, neg_gm, comparator, mux dummy, wires); MIM 0.252 pF
XC1a n1p n1n cap_cmim w=9.12u l=9.12u
XC1b n1n n1p cap_cmim w=9.12u l=9.12u
XB1a n1n vss cparasitic c=3.4f
XB1b n1p vss cparasitic c=3.4f
* n5: C = 1.144 pF, 0.638 pF on the node already (two cells, the buffer); MIM 0.506 pF
XC5a n5p n5n cap_cmim w=12.93u l=12.93u
XC5b n5n n5p cap_cmim w=12.93u l=12.93u
XB5a n5n vss cparasitic c=4.6f
XB5b n5p vss cparasitic c=4.6f
* n2, n4: C = 2.994 pF, 0.601 pF on the node already (two cells); MIM 2.393 pF
XC2a n2p n2n cap_cmim w=28.19u l=28.19u
XC2b n2n n2p cap_cmim w=28.19u l=28.19u
XB2a n2n vss cparasitic c=13.9f
XB2b n2p vss cparasitic c=13.9f
XC4a n4p n4n cap_cmim w=28.19u l=28.19u
XC4b n4n n4p cap_cmim w=28.19u l=28.19u
XB4a n4n vss cparasitic c=13.9f
XB4b n4p vss cparasitic c=13.9f
* n3: C = 3.701 pF, 0.607 pF on the node already (two cells); MIM 3.094 pF
XC3a n3p n3n cap_cmim w=32.06u l=32.06u
XC3b n3n n3p cap_cmim w=32.06u l=32.06u
XB3a n3n vss cparasitic c=17.4f
XB3b n3p vss cparasitic c=17.4f

* --- wire loads of the long node and CM nets (estimate: ~100 um of Metal2 each, ~10 fF) ---
XW1p n1p vss cparasitic c=10f
XW1n n1n vss cparasitic c=10f
XW2p n2p vss cparasitic c=10f
XW2n n2n vss cparasitic c=10f
XW3p n3p vss cparasitic c=10f
XW3n n3n vss cparasitic c=10f
XW4p n4p vss cparasitic c=10f
XW4n n4n vss cparasitic c=10f
XW5p n5p vss cparasitic c=10f
XW5n n5n vss cparasitic c=10f
XWc1 cm1 vss cparasitic c=5f
XWc2 cm2 vss cparasitic c=5f
XWc3 cm3 vss cparasitic c=5f
XWc4 cm4 vss cparasitic c=5f
XWc5 cm5 vss cparasitic c=5f

* --- test path: negative conductance across n1 and the comparator on n1 ---
xneg n1p n1n tm_en vbn vbp vdd vss neg_gm
xcmp n1p n1n osc vbn vbp vdd vss test_comparator

* --- output buffer into the ADC input (the 2 pF loads are the bench's) ---
xbuf n5p n5n outp outn vbp vdd vss out_buffer
.ends solway_core
