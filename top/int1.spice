* first integrator: cs1 = 7 cu and cf1 = 36 cu a side, dac1 on the sampling top plates

.subckt int1 vinp vinn outp outn vcm vcmi d0 d1 d2 d3 d4 d5 d6 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb ibias en vdd vss

* input sampling on the bottom plates
* 14/28 um keeps the gate under 5 kohm at mid-rail at ss_cold
xmsip botp ph1d vinp vss sg13_lv_nmos w=14u l=0.13u ng=2
xmsipb botp ph1db vinp vdd sg13_lv_pmos w=28u l=0.13u ng=4
xmsin botn ph1d vinn vss sg13_lv_nmos w=14u l=0.13u ng=2
xmsinb botn ph1db vinn vdd sg13_lv_pmos w=28u l=0.13u ng=4

* bottom plates shorted in ph2; 14/28 um took 96 ns to 14 bits at ss_cold
xmshort botp ph2d botn vss sg13_lv_nmos w=20u l=0.13u ng=2
xmshortb botp ph2db botn vdd sg13_lv_pmos w=40u l=0.13u ng=4

* top plates on vcmi in ph1, on the summing nodes in ph2
* nmos only, since the plates sit near vdd/4
xmtopp topp ph1 vcmi vss sg13_lv_nmos w=4u l=0.13u
xmtopn topn ph1 vcmi vss sg13_lv_nmos w=4u l=0.13u
xmsump topp ph2 sump vss sg13_lv_nmos w=8u l=0.13u
xmsumn topn ph2 sumn vss sg13_lv_nmos w=8u l=0.13u

* sampling and feedback capacitors
* single plates sized to the area and edge of 7 and 36 units
xcsp topp botp cap_cmim w=30.51u l=30.51u
xcsn topn botn cap_cmim w=30.51u l=30.51u
xcfp sump outp cap_cmim w=69.27u l=69.27u
xcfn sumn outn cap_cmim w=69.27u l=69.27u

xdac d0 d1 d2 d3 d4 d5 d6 ph1d ph1db ph2d ph2db topp topn vcm vdd vss dac

* sump drives outp through the inverting input
xota sumn sump outp outn vcm ph1 ph1b ph2 ph2b ibias en vdd vss ota

* reset: summing nodes to vcmi, outputs to vcm
xmrsp sump rst vcmi vss sg13_lv_nmos w=2u l=0.13u
xmrsn sumn rst vcmi vss sg13_lv_nmos w=2u l=0.13u
* as wide as the input gates, the ota drives against them through each reset ph2
xmrop outp rst vcm vss sg13_lv_nmos w=14u l=0.13u ng=2
xmropb outp rstb vcm vdd sg13_lv_pmos w=28u l=0.13u ng=4
xmron outn rst vcm vss sg13_lv_nmos w=14u l=0.13u ng=2
xmronb outn rstb vcm vdd sg13_lv_pmos w=28u l=0.13u ng=4

* wire loads
xwbotp botp vss cparasitic c=10f
xwbotn botn vss cparasitic c=10f
xwtopp topp vss cparasitic c=20f
xwtopn topn vss cparasitic c=20f
xwsump sump vss cparasitic c=10f
xwsumn sumn vss cparasitic c=10f
xwoutp outp vss cparasitic c=20f
xwoutn outn vss cparasitic c=20f
.ends int1
