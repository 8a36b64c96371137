* a small cell and the levels above it, as a schematic
.subckt cell inp inn out vdd vss
XP1 a a vdd vdd sg13_lv_pmos w=3u l=0.5u
XP2 out a vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
XC1 out g x1 x1 sg13_lv_pmos w=8u l=0.3u ng=2
XN1 a inp vss vss sg13_lv_nmos w=2u
+ l=1u
XL1 x1 cml vss vss sg13_lv_nmos w=2u l=2u
XK1 cml cml vss vss sg13_lv_nmos w=1u l=2u
XA1 g inn vss vss sg13_lv_nmos w=1u l=1u
XCC g vss cap_cmim w=7u l=7u
XW1 out vss cparasitic c=5f
.ends cell

.subckt core inp inn outp outn vdd vss
xg1 inp inn outp vdd vss cell
xg2 inn inp outn vdd vss cell
.ends core

xdut sp sn op on vdd 0 core
xrep sp sn ro vdd 0 cell
