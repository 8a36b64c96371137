.subckt transconductor inp inn outp outn cmo cmi vc1 vc2 vcm vx vbn vbp vdd vss

* triode cell, common n-well at vc2: Kp ~0.93 mA/V^2 at tt, so 50 uS needs dVc ~0.11 V;
* L = 0.5 um keeps each gate near 35 fF
XM1a x1 inp vc1 vc2 sg13_lv_pmos w=5.4u l=0.5u ng=2
XM2a x1 inn vc2 vc2 sg13_lv_pmos w=5.4u l=0.5u ng=2
XM1b x2 inn vc1 vc2 sg13_lv_pmos w=5.4u l=0.5u ng=2
XM2b x2 inp vc2 vc2 sg13_lv_pmos w=5.4u l=0.5u ng=2

* common-mode replica: the four cell devices at 0.27 of their width, drains joined at y, so its
* current follows the cell's common-mode current at any input level; 8 % above a quarter, so the
* sinks it sets take most of the common-mode current that the cell's inputs would pass on to the
* next node (between two such neighbours an inner node's common-mode loop loses its phase), yet
* not all of it at any corner, so G_s and G_L still damp nodes 1 and 5
XR1 y inp vc1 vc2 sg13_lv_pmos w=1.46u l=0.5u ng=2
XR2 y inn vc2 vc2 sg13_lv_pmos w=1.46u l=0.5u ng=2
XR3 y inn vc1 vc2 sg13_lv_pmos w=1.46u l=0.5u ng=2
XR4 y inp vc2 vc2 sg13_lv_pmos w=1.46u l=0.5u ng=2
* replica cascodes on the cell cascodes' gates at their current density hold y at vx
XYa d g1 y y sg13_lv_pmos w=5.4u l=0.3u ng=2
XYb d g2 y y sg13_lv_pmos w=5.4u l=0.3u ng=2
* mirror input at a low current density: d sits low, so the output sinks stay saturated with
* the outputs at 0.24 V (slow_hot); L = 1 um keeps d's node fast for the common-mode path
XD d d vss vss sg13_lv_nmos w=5u l=1u
* offload near the replica's extra 8 % takes it off d: the sinks' standing current stays a
* quarter-cell's while their share of a change grows
XDO d vbn vss vss sg13_lv_nmos w=2u l=1u

* X sinks: about half the cell current (0.9 of d's width: their drains sit higher)
XSa x1 d vss vss sg13_lv_nmos w=4.5u l=1u
XSb x2 d vss vss sg13_lv_nmos w=4.5u l=1u
* output sinks: most of what the cascode passes, so the output's common-mode current stays
* near zero at any input level; self-cascoded (a wide short top on a 3/1 bottom) for a lower
* output conductance within the 0.24 V the outputs leave
XOa1 so3 d vss vss sg13_lv_nmos w=3u l=1u
XOa2 outp d so3 vss sg13_lv_nmos w=16u l=0.5u ng=2
XOb1 so4 d vss vss sg13_lv_nmos w=3u l=1u
XOb2 outn d so4 vss sg13_lv_nmos w=16u l=0.5u ng=2

* local common-mode loop: small X sinks around the replica's estimate
XMLa x1 cml vss vss sg13_lv_nmos w=2u l=2u
XMLb x2 cml vss vss sg13_lv_nmos w=2u l=2u

* regulated cascodes in their own n-wells tied to X; short and wide for gm at a few uA, which
* keeps X's pole above the cascode loops' crossover
XMCa outp g1 x1 x1 sg13_lv_pmos w=8u l=0.3u ng=2
XMCb outn g2 x2 x2 sg13_lv_pmos w=8u l=0.3u ng=2

* trim sinks of the shared loop: cmi on the top device sets the current, at most 0.6 of the
* tracking current through the bottom one, so their range scales with the cell
XMSa1 ss1 d vss vss sg13_lv_nmos w=3u l=1u
XMSa2 outp cmi ss1 vss sg13_lv_nmos w=12u l=1u ng=2
XMSb1 ss2 d vss vss sg13_lv_nmos w=3u l=1u
XMSb2 outn cmi ss2 vss sg13_lv_nmos w=12u l=1u ng=2

* cascode amplifier for x1: large pair for offset and noise; mirrors at L = 0.5 um keep their
* poles well above the loop's crossover
XMA1a a1a x1 t1 vss sg13_lv_nmos w=8u l=2u ng=2
XMA2a a2a vx t1 vss sg13_lv_nmos w=8u l=2u ng=2
XMTa t1 vbn vss vss sg13_lv_nmos w=3u l=1u
XPA1a a1a a1a vdd vdd sg13_lv_pmos w=3u l=0.5u ng=2
XPA2a a2a a2a vdd vdd sg13_lv_pmos w=3u l=0.5u ng=2
XPO1a m1 a1a vdd vdd sg13_lv_pmos w=3u l=0.5u ng=2
XPO2a g1 a2a vdd vdd sg13_lv_pmos w=3u l=0.5u ng=2
XNMa m1 m1 vss vss sg13_lv_nmos w=3u l=0.5u ng=2
XNOa g1 m1 vss vss sg13_lv_nmos w=3u l=0.5u ng=2

* cascode amplifier for x2
XMA1b a1b x2 t2 vss sg13_lv_nmos w=8u l=2u ng=2
XMA2b a2b vx t2 vss sg13_lv_nmos w=8u l=2u ng=2
XMTb t2 vbn vss vss sg13_lv_nmos w=3u l=1u
XPA1b a1b a1b vdd vdd sg13_lv_pmos w=3u l=0.5u ng=2
XPA2b a2b a2b vdd vdd sg13_lv_pmos w=3u l=0.5u ng=2
XPO1b m2 a1b vdd vdd sg13_lv_pmos w=3u l=0.5u ng=2
XPO2b g2 a2b vdd vdd sg13_lv_pmos w=3u l=0.5u ng=2
XNMb m2 m2 vss vss sg13_lv_nmos w=3u l=0.5u ng=2
XNOb g2 m2 vss vss sg13_lv_nmos w=3u l=0.5u ng=2

* CMFB: two PMOS pairs sense the outputs against vcm; the vcm side splits 1 : 5 between the
* shared integrator (cmo) and the local diode (cml)
XKTp tp vbp vdd vdd sg13_lv_pmos w=8u l=1u
XKSp vss outp tp tp sg13_lv_pmos w=6u l=0.5u ng=2
XKRp1 cmo vcm tp tp sg13_lv_pmos w=1u l=0.5u ng=2
XKRp2 cml vcm tp tp sg13_lv_pmos w=5u l=0.5u ng=2
XKTn tn vbp vdd vdd sg13_lv_pmos w=8u l=1u
XKSn vss outn tn tn sg13_lv_pmos w=6u l=0.5u ng=2
XKRn1 cmo vcm tn tn sg13_lv_pmos w=1u l=0.5u ng=2
XKRn2 cml vcm tn tn sg13_lv_pmos w=5u l=0.5u ng=2
* integrator: the KR1 halves against 0.67 x the vbn reference into 0.8 pF, slow enough that the
* alternating common mode of neighbouring nodes crosses over below the replica path's lag
XKI cmo vbn vss vss sg13_lv_nmos w=0.67u l=1u
XCI cmo vss cap_cmim w=23u l=23u
* local diode, and an offload sink of one vbn reference so the local X sinks stay small
XKL cml cml vss vss sg13_lv_nmos w=1u l=2u
XKX cml vbn vss vss sg13_lv_nmos w=1.5u l=1u

* phase lead: the regulated cascodes' finite loop gain at 4.3 MHz lags G, which peaks the band
* edge and lifts fc above the n1-n2 resonance; a MIM from each input gate to the X node it
* drives takes most of the lag back (a MIM from input to output would not: the two cells
* between a pair of nodes make it a bridge of equal capacitors)
* 140 fF puts the test oscillation within 2 % of fc (ratio 0.98-0.99)
XCXa inp x1 cap_cmim w=9.6u l=9.6u
XCXb inn x2 cap_cmim w=9.6u l=9.6u

* cascode loops' dominant pole: 70 fF gives about 64 deg at 42 MHz
XCC1 g1 vss cap_cmim w=7u l=7u
XCC2 g2 vss cap_cmim w=7u l=7u

* grounded MIM a side for the common-mode loops
XCGp outp vss cap_cmim w=16.25u l=16.25u
XCGn outn vss cap_cmim w=16.25u l=16.25u

.ends transconductor
