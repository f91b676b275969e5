* seven-unit thermometer capacitor dac

.subckt dac d0 d1 d2 d3 d4 d5 d6 ph1d ph1db ph2d ph2db topp topn vcm vdd vss
xu0 d0 ph1d ph1db ph2d ph2db topp topn vcm vdd vss dac_unit
xu1 d1 ph1d ph1db ph2d ph2db topp topn vcm vdd vss dac_unit
xu2 d2 ph1d ph1db ph2d ph2db topp topn vcm vdd vss dac_unit
xu3 d3 ph1d ph1db ph2d ph2db topp topn vcm vdd vss dac_unit
xu4 d4 ph1d ph1db ph2d ph2db topp topn vcm vdd vss dac_unit
xu5 d5 ph1d ph1db ph2d ph2db topp topn vcm vdd vss dac_unit
xu6 d6 ph1d ph1db ph2d ph2db topp topn vcm vdd vss dac_unit
xct topp vss cparasitic c=30f
xcb topn vss cparasitic c=30f
.ends dac

* one unit pair: bottom plates to the rails in ph2, shorted together and held at vcm in ph1
.subckt dac_unit d ph1d ph1db ph2d ph2db topp topn vcm vdd vss
* input buffer, so a rotator or latch sees one small gate
xi1 d db vdd vss dac_inv
xi2 db dd vdd vss dac_inv

* p side: vdd when d is high
* the plate holds its rail against the off pair short, which leaks about 30 nA at ff and 85 C; at
* 1.08 V the 0.5 um nmos stack left 67 uV, over 14 bits, so the nmos are 1 um
xp1 bp_x db vdd vdd sg13_lv_pmos w=1u l=0.13u
xp2 bp ph2db bp_x vdd sg13_lv_pmos w=1u l=0.13u
xn1 bp_y db vss vss sg13_lv_nmos w=1u l=0.13u
xn2 bp ph2d bp_y vss sg13_lv_nmos w=1u l=0.13u

* n side: vss when d is high
xp3 bn_x dd vdd vdd sg13_lv_pmos w=1u l=0.13u
xp4 bn ph2db bn_x vdd sg13_lv_pmos w=1u l=0.13u
xn3 bn_y dd vss vss sg13_lv_nmos w=1u l=0.13u
xn4 bn ph2d bn_y vss sg13_lv_nmos w=1u l=0.13u

* pair short, twice the first cut: 1/2 um took 117 ns to 14 bits at mid-rail at ss_cold
xs1 bp ph1d bn vss sg13_lv_nmos w=2u l=0.13u
xs2 bp ph1db bn vdd sg13_lv_pmos w=4u l=0.13u

* the shorted pair held at vcm, so that the pair's common mode in ph1 is that of the rails in ph2:
* left floating, it followed the top plates and gave int1's and int2's summing nodes almost no
* path back to vcmi (doc/failures/dc-summing-common-mode.md). It corrects a common mode of tens of
* mV, not the differential charge, so the smallest gates serve; on bp alone, the short carries it
* to bn. The pmos is 0.18 um long as in the clock buffers, for its leakage (at 0.13 um the dc run
* at ss_cold stopped in the supply ramp with a time step too small)
xcm1 bp ph1d vcm vss sg13_lv_nmos w=0.5u l=0.13u
xcm2 bp ph1db vcm vdd sg13_lv_pmos w=1u l=0.18u

* unit capacitors, top plate on the summing side
xcp topp bp cap_cmim w=11.5u l=11.5u
xcn topn bn cap_cmim w=11.5u l=11.5u
xwp bp vss cparasitic c=5f
xwn bn vss cparasitic c=5f
.ends dac_unit

* the input buffer has the rest of ph1 to settle, so it is small: one stage leaks about 1 nA when
* off at ff and 85 C, the plain inverter 5 nA
.subckt dac_inv a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=0.5u l=0.18u
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends dac_inv
