* the same, extracted: one device a finger, drain and source as Magic writes them (test case)
.subckt transconductor outp outn cmo tp tn vcm vdd vss
X0 vss outp tp tp sg13_lv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.5u pre_layout=0
X1 tp outp vss tp sg13_lv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.5u pre_layout=0
X2 tn outn vss tn sg13_lv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.5u pre_layout=0
X3 vss outn tn tn sg13_lv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.5u pre_layout=0
X4 cmo vcm tp tp sg13_lv_pmos w=0.5u l=0.5u
X5 cmo vcm tp tp sg13_lv_pmos w=0.5u l=0.5u
X6 tn vcm cmo tn sg13_lv_pmos w=0.5u l=0.5u
X7 cmo vcm tn tn sg13_lv_pmos w=0.5u l=0.5u
X8 outp vcm vss vss sg13_lv_nmos w=2u l=1u
C0 outp vss 4.2f
.ends transconductor
