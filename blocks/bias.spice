* bias distribution from the 10 uA bench current

.subckt bias ibias en ib_ota1 ib_ota2 vbn_cmp vdd vss
xien en enb vdd vss inv

* input diode sinks the bench current
* l=2u for mirror accuracy at 10 uA
xmn0 ibias ibias vss vss sg13_lv_nmos w=8u l=2u
xmn1 mir ibias vss vss sg13_lv_nmos w=8u l=2u
* opens the mirror drain in power-down, where vbp sits at vdd: the 8/2 um nmos alone leaks
* about 110 nA there at ff and 85 C, the short switch about 4 nA; 2 um keeps its drop near 0.1 V
xmsw vbp en mir vss sg13_lv_nmos w=2u l=0.13u

* pmos side, 10 uA reference
xmp1 vbp vbp vdd vdd sg13_lv_pmos w=16u l=2u
xmp2 ib_ota1 vbp vdd vdd sg13_lv_pmos w=16u l=2u
xmp3 ib_ota2 vbp vdd vdd sg13_lv_pmos w=8u l=2u
xmp4 vbn_cmp vbp vdd vdd sg13_lv_pmos w=3.2u l=2u

* comparator bias diode, 2 uA, the unit that the comparators mirror
xmn2 vbn_cmp vbn_cmp vss vss sg13_lv_nmos w=2u l=1u

* power-down: gates to their off rails
xpd1 vbp en vdd vdd sg13_lv_pmos w=1u l=0.5u
xpd2 ibias enb vss vss sg13_lv_nmos w=1u l=0.5u
xpd3 vbn_cmp enb vss vss sg13_lv_nmos w=1u l=0.5u

xc1 vbp vss cparasitic c=10f
xc2 ibias vss cparasitic c=10f
xc4 mir vss cparasitic c=2f
xc3 vbn_cmp vss cparasitic c=20f
.ends bias
