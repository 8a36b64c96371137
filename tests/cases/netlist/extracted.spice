* cell, extracted by Magic
.subckt cell inp inn out vdd vss
X0 vss vss vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X1 vdd a out vdd sg13_lv_pmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.5u pre_layout=0
X2 out a vdd vdd sg13_lv_pmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.5u pre_layout=0
X3 x1 g out x1 sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.3u pre_layout=0
X4 out g x1 x1 sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.3u pre_layout=0
X5 vdd a a vdd sg13_lv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.5u pre_layout=0
X6 vss inp a vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p
+ ps=4.68u w=2u l=1u pre_layout=0
X7 vdd vdd vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X8 vss cml x1 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u pre_layout=0
X9 cml cml vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X10 g inn vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X11 g vss cap_cmim w=7u l=7u
C0 out vss 4.2f
C1 g x1 0.31f
C2 a vss 1.1f
.ends cell
