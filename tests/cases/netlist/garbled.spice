* cell, extracted by Magic, cut short
.subckt cell inp inn out vdd vss
X0 vss vss vss vss sg13_lv_nmos w=1u l=0.5u
X1 vdd a out vdd sg13_lv_pmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.5u
X2 out a vdd vdd sg13_lv_pmos ad=1.52p pd=8.
