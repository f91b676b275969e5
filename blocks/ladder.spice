* reference ladder: vcmi, thresholds and vcm as fractions of vdd

.subckt ladder en tp1 tp2 tp3 tn1 tn2 tn3 vcm vcmi vdd vss

* header gate
* the nmos holds off vdd in power-down; off at ff and 85 C it leaks 0.5 nA at 0.13 um against
* 5.6 nA at 1 um
xmip enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmin enb en vss vss sg13_lv_nmos w=0.3u l=0.13u

* header: wide for a few mV of drop at 40 uA, long for leakage
xmh top enb vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8

* 28 units of 1.1 kOhm, w=1u l=4u, the top one shortened by the header resistance
xr01 top n27 vss rppd w=1u l=3.28u b=0
xr02 n27 n26 vss rppd w=1u l=4u b=0
xr03 n26 n25 vss rppd w=1u l=4u b=0
xr04 n25 n24 vss rppd w=1u l=4u b=0
xr05 n24 n23 vss rppd w=1u l=4u b=0
xr06 n23 n22 vss rppd w=1u l=4u b=0
xr07 n22 n21 vss rppd w=1u l=4u b=0
xr08 n21 n20 vss rppd w=1u l=4u b=0
xr09 n20 n19 vss rppd w=1u l=4u b=0
xr10 n19 n18 vss rppd w=1u l=4u b=0
xr11 n18 tp3 vss rppd w=1u l=4u b=0
xr12 tp3 tp2 vss rppd w=1u l=4u b=0
xr13 tp2 tp1 vss rppd w=1u l=4u b=0
xr14 tp1 vcm vss rppd w=1u l=4u b=0
xr15 vcm tn1 vss rppd w=1u l=4u b=0
xr16 tn1 tn2 vss rppd w=1u l=4u b=0
xr17 tn2 tn3 vss rppd w=1u l=4u b=0
xr18 tn3 n10 vss rppd w=1u l=4u b=0
xr19 n10 n9 vss rppd w=1u l=4u b=0
xr20 n9 n8 vss rppd w=1u l=4u b=0
xr21 n8 vcmi vss rppd w=1u l=4u b=0
xr22 vcmi n6 vss rppd w=1u l=4u b=0
xr23 n6 n5 vss rppd w=1u l=4u b=0
xr24 n5 n4 vss rppd w=1u l=4u b=0
xr25 n4 n3 vss rppd w=1u l=4u b=0
xr26 n3 n2 vss rppd w=1u l=4u b=0
xr27 n2 n1 vss rppd w=1u l=4u b=0
xr28 n1 vss vss rppd w=1u l=4u b=0

* decoupling
* vcm and vcmi feed every integrator sample and cmfb charge, about 3 pF each
xcvcm vcm vss cap_cmim w=44u l=44u
xcvcmi vcmi vss cap_cmim w=44u l=44u
xctp1 tp1 vss cap_cmim w=8u l=8u
xctp2 tp2 vss cap_cmim w=8u l=8u
xctp3 tp3 vss cap_cmim w=8u l=8u
xctn1 tn1 vss cap_cmim w=8u l=8u
xctn2 tn2 vss cap_cmim w=8u l=8u
xctn3 tn3 vss cap_cmim w=8u l=8u

* wire loads
xcw1 enb vss cparasitic c=5f
xcw2 top vss cparasitic c=10f
.ends ladder
