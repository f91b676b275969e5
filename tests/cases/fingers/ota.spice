.subckt ota a b y vdd vss
X0 vdd g1 src vdd sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X1 src g1 vdd vdd sg13_lv_pmos ad=1.5p pd=10u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X2 vdd g1 src vdd sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=0.5u pre_layout=0
X3 vdd g2 src vdd sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X4 y a vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X5 y a vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.13u pre_layout=0
C0 y vss 1.5f
.ends ota
.subckt inv a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xmq y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends inv
