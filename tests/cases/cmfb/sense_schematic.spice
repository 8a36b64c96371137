* transconductor's sense pairs as a schematic draws them (test case for cmfb.check_sense)
.subckt transconductor outp outn cmo tp tn vcm vdd vss
XKSp vss outp tp tp sg13_lv_pmos w=6u l=0.5u ng=2
XKRp1 cmo vcm tp tp sg13_lv_pmos w=1u l=0.5u ng=2
XKSn vss outn tn tn sg13_lv_pmos w=6u l=0.5u ng=2
XKRn1 cmo vcm tn tn sg13_lv_pmos w=1u l=0.5u ng=2
XMO outp vcm vss vss sg13_lv_nmos w=2u l=1u
.ends transconductor
