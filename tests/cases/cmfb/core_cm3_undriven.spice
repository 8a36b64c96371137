* solway_core with node 3's transconductors on another common-mode net (test case for cmfb.drivers)
.subckt solway_core vdd vss
xg12 n1p n1n n2p n2n cm2 cm2 vc1 vc2 vcm vx vbn vbp vdd vss transconductor
xg23 n2p n2n n3p n3n cm2 cm2 vc1 vc2 vcm vx vbn vbp vdd vss transconductor
xg34 n3p n3n n4p n4n cm4 cm4 vc1 vc2 vcm vx vbn vbp vdd vss transconductor
xg_in ip in n1p n1n cm1 cm1 vc1 vc2 vcm vx vbn vbp vdd vss transconductor
xg45 n4p n4n n5p n5n cm5 cm5 vc1 vc2 vcm vx vbn vbp vdd vss transconductor
.ends solway_core
