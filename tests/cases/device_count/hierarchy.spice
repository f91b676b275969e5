
.subckt leaf a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn y a vss vss sg13_lv_nmos w=0.5u
+ l=0.13u
xc y vss cparasitic c=1f
.ends leaf
.subckt pair a y vdd vss
x1 a m vdd vss leaf
x2 m y vdd vss leaf
xcap a y cap_cmim w=1u l=1u
.ends pair
