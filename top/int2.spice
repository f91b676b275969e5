* second integrator: cs2 = 18 cu and cf2 = 14 cu a side, dac2 on the sampling top plates

.subckt int2 vinp vinn outp outn vcm vcmi d0 d1 d2 d3 d4 d5 d6 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb ibias en vdd vss

* input sampling on the bottom plates
* 14/28 um keeps the gate under 5 kohm at mid-rail at ss_cold
xmsip botp ph1d vinp vss sg13_lv_nmos w=14u l=0.13u ng=2
xmsipb botp ph1db vinp vdd sg13_lv_pmos w=28u l=0.13u ng=4
xmsin botn ph1d vinn vss sg13_lv_nmos w=14u l=0.13u ng=2
xmsinb botn ph1db vinn vdd sg13_lv_pmos w=28u l=0.13u ng=4

* bottom plates shorted in ph2; the plates sit at mid-rail with little gate drive at ss, -40 C,
* 1.08 V, where 28/56 um took 57 ns to 14 bits and 56/112 um 40 ns (switches bench)
xmshort botp ph2d botn vss sg13_lv_nmos w=56u l=0.13u ng=8
xmshortb botp ph2db botn vdd sg13_lv_pmos w=112u l=0.13u ng=16

* top plates on vcmi in ph1, on the summing nodes in ph2
* nmos only, since the plates sit near vdd/4
xmtopp topp ph1 vcmi vss sg13_lv_nmos w=4u l=0.13u
xmtopn topn ph1 vcmi vss sg13_lv_nmos w=4u l=0.13u
xmsump topp ph2 sump vss sg13_lv_nmos w=8u l=0.13u
xmsumn topn ph2 sumn vss sg13_lv_nmos w=8u l=0.13u

* sampling and feedback capacitors
* single plates sized to the area and edge of 18 and 14 units
xcsp topp botp cap_cmim w=48.96u l=48.96u
xcsn topn botn cap_cmim w=48.96u l=48.96u
xcfp sump outp cap_cmim w=43.17u l=43.17u
xcfn sumn outn cap_cmim w=43.17u l=43.17u

xdac d0 d1 d2 d3 d4 d5 d6 ph1d ph1db ph2d ph2db topp topn vcm vdd vss dac

* sump drives outp through the inverting input
xota sumn sump outp outn vcm ph1 ph1b ph2 ph2b ibias en vdd vss ota

* reset: summing nodes to vcmi, outputs to vcm
* in reset the ph2 charge of cs2 returns through these, so 8 um; at 2 um the bottom-plate short
* took 112 ns to 14 bits at ss, -40 C, 1.08 V
xmrsp sump rst vcmi vss sg13_lv_nmos w=8u l=0.13u
xmrsn sumn rst vcmi vss sg13_lv_nmos w=8u l=0.13u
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
.ends int2
