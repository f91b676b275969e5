* fully differential folded-cascode ota with switched-capacitor cmfb

.subckt ota inp inn outp outn vcm ph1 ph1b ph2 ph2b ibias en vdd vss

* input pair and tail
* pmos mirrors at 1.5 times the density of the first cut, which cuts their power-down leakage by a third
xmtail src vbp vdd vdd sg13_lv_pmos w=96u l=1u ng=12
* flicker sets the in-band noise: 160/0.75 um has three times the gate area of 80/0.5 um, which took
* int1's in-band noise from 16.5 to 9.9 uV rms together with the longer output sources
xminp foldn inp src src sg13_lv_pmos w=160u l=0.75u ng=16
xminn foldp inn src src sg13_lv_pmos w=160u l=0.75u ng=16

* folding sinks, about 58 uA on vbn and 15 uA on the cmfb gate
* 4 um for the output resistance that sets the gain at 85 C
xmsinkp foldp ibias vss vss sg13_lv_nmos w=120u l=4u ng=12
xmsinkn foldn ibias vss vss sg13_lv_nmos w=120u l=4u ng=12
* short and narrow, since their gate area loads the cmfb sense capacitors
xmcmp foldp cmc vss vss sg13_lv_nmos w=16u l=2u ng=2
xmcmn foldn cmc vss vss sg13_lv_nmos w=16u l=2u ng=2

* cascodes, nmos at 1 um to keep the folding pole above the hold-phase crossover, pmos short for the pole
xmcasnp outp vcasn foldp vss sg13_lv_nmos w=40u l=1u ng=4
xmcasnn outn vcasn foldn vss sg13_lv_nmos w=40u l=1u ng=4
xmcaspp outp vcasp topp vdd sg13_lv_pmos w=60u l=0.3u ng=6
xmcaspn outn vcasp topn vdd sg13_lv_pmos w=60u l=0.3u ng=6

* output current sources at 25 uA, at the tail's w/l; 2 um for a quarter of the flicker of 1 um
xmtopp topp vbp vdd vdd sg13_lv_pmos w=54u l=2u ng=6
xmtopn topn vbp vdd vdd sg13_lv_pmos w=54u l=2u ng=6

* bias from the ibias current, 10 uA for ota1 and 5 uA for ota2
xmdiode ibias ibias vss vss sg13_lv_nmos w=20u l=4u ng=2
xmbpn vbp ibias foot vss sg13_lv_nmos w=10u l=4u
xmbpp vbp vbp vdd vdd sg13_lv_pmos w=5.3u l=1u

* nmos cascode bias from a replica of the sinks
* the replica sink could carry 7 uA but gets about 5 uA, so it sits at the knee of its own curve and
* the folding node follows the sinks' saturation voltage over process and temperature
xmcns vcasn vbp vdd vdd sg13_lv_pmos w=5.3u l=1u
* denser than the cascodes by the folding node's margin, about 45 mV over the sinks' saturation
xmrc vcasn vcasn rep vss sg13_lv_nmos w=1.5u l=1u
xmrs rep ibias vss vss sg13_lv_nmos w=14u l=4u

* pmos cascode bias, the narrow diode sets the output sources 50 mV past saturation
xmcps vcasp ibias foot vss sg13_lv_nmos w=10u l=4u
xmcpd vcasp vcasp vdd vdd sg13_lv_pmos w=1.25u l=1u

* power-down
xmenp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* 0.13 um leaks least of the lv nmos lengths with vdd across it
xmenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
* footer under the two mirrors whose drains power-down parks at vdd, so that their gates end up below
* their sources; its 4 mV at 10 uA is part of the pmos mirror ratio
xmfoot foot en vss vss sg13_lv_nmos w=2u l=0.13u
xmoffbn ibias enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmoffcn vcasn enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmoffcm cmc enb vss vss sg13_lv_nmos w=0.3u l=1u
xmoffbp vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmoffcp vcasp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* cmfb sense capacitors
xccp cmc outp cap_cmim w=11.5u l=11.5u
xccn cmc outn cap_cmim w=11.5u l=11.5u

* cmfb charge capacitors, precharged to vcm and vbn on ph2, across the sense pair on ph1
* equal to the sense pair so that the common mode halves its error every cycle from reset
xcsp sharep charp cap_cmim w=11.5u l=11.5u
xcsn sharen charn cap_cmim w=11.5u l=11.5u
* the switches to the outputs and to vcm pass mid-rail, where neither device has much drive at
* ss, -40 C, 1.08 V; 0.5/1 um took 167 ns to 14 bits there and 4/8 um 100 ns (switches bench),
* so the precharge to vcm, the slower of the two, is 8/16 um
xmsp1n charp ph1 outp vss sg13_lv_nmos w=4u l=0.13u
xmsp1p charp ph1b outp vdd sg13_lv_pmos w=8u l=0.13u
xmsn1n charn ph1 outn vss sg13_lv_nmos w=4u l=0.13u
xmsn1p charn ph1b outn vdd sg13_lv_pmos w=8u l=0.13u
* nmos only, the plates sit near the sinks' gate voltage; 2 um against the charge they carry
xmsp1c sharep ph1 cmc vss sg13_lv_nmos w=2u l=0.13u
xmsn1c sharen ph1 cmc vss sg13_lv_nmos w=2u l=0.13u
xmsp2n charp ph2 vcm vss sg13_lv_nmos w=8u l=0.13u
xmsp2p charp ph2b vcm vdd sg13_lv_pmos w=16u l=0.13u
xmsn2n charn ph2 vcm vss sg13_lv_nmos w=8u l=0.13u
xmsn2p charn ph2b vcm vdd sg13_lv_pmos w=16u l=0.13u
xmsp2c sharep ph2 ibias vss sg13_lv_nmos w=2u l=0.13u
xmsn2c sharen ph2 ibias vss sg13_lv_nmos w=2u l=0.13u

* output load, 300 fF a side
* holds the crossover of the hold network, where the integrator drives almost no load, below the folding pole
xcop outp vss cap_cmim w=14u l=14u
xcon outn vss cap_cmim w=14u l=14u

.ends ota
