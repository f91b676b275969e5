* flash comparator: threshold subtracted on the input capacitors, offset stored by the preamp

.subckt comparator inp inn refp refn ph1d ph1db ph2 ph2b lat latb q qb ibias en vdd vss

* input plates on the taps in ph1d and on the input otherwise
* they stay on the input until ph1d rises, after the decision, so that no switch injects charge
* while the latch decides; ph2, ph2b and latb are therefore not used
xmsrp ap ph1d refp vss sg13_lv_nmos w=0.5u l=0.13u
xmsrpb ap ph1db refp vdd sg13_lv_pmos w=1u l=0.13u
xmsrn an ph1d refn vss sg13_lv_nmos w=0.5u l=0.13u
xmsrnb an ph1db refn vdd sg13_lv_pmos w=1u l=0.13u
xmsip ap ph1db inp vss sg13_lv_nmos w=0.5u l=0.13u
xmsipb ap ph1d inp vdd sg13_lv_pmos w=1u l=0.13u
xmsin an ph1db inn vss sg13_lv_nmos w=0.5u l=0.13u
xmsinb an ph1d inn vdd sg13_lv_pmos w=1u l=0.13u

* input capacitors, 150 fF, top plate on the preamp gate
xcinp gp ap cap_cmim w=10u l=10u
xcinn gn an cap_cmim w=10u l=10u

* offset storage: each gate tied to its own drain in ph1d
xmazp gp ph1d dp vss sg13_lv_nmos w=0.3u l=0.13u
xmazn gn ph1d dn vss sg13_lv_nmos w=0.3u l=0.13u

* preamp, 8 uA tail mirrored from the 2 uA bias diode, in fingers of the diode width
xmt tail ibias foot vss sg13_lv_nmos w=8u l=1u ng=4
* footer: the tail alone leaks about 80 nA at ff and 85 C in power-down, the stack a few nA
xmen foot en vss vss sg13_lv_nmos w=4u l=0.13u
xm1 dp gp tail vss sg13_lv_nmos w=4u l=0.5u
xm2 dn gn tail vss sg13_lv_nmos w=4u l=0.5u
* diode loads with cross-coupled pmos at 0.8 of their width, gain about 7
xm3 dp dp vdd vdd sg13_lv_pmos w=3u l=0.5u
xm4 dn dn vdd vdd sg13_lv_pmos w=3u l=0.5u
xm5 dp dn vdd vdd sg13_lv_pmos w=2.4u l=0.5u
xm6 dn dp vdd vdd sg13_lv_pmos w=2.4u l=0.5u

* dynamic latch, evaluates while lat is high
* sb falls when gp is above gn
xml0 ls lat vss vss sg13_lv_nmos w=2u l=0.13u
xml1 xs dn ls vss sg13_lv_nmos w=2u l=0.26u
xml2 xr dp ls vss sg13_lv_nmos w=2u l=0.26u
xml3 sb rb xs vss sg13_lv_nmos w=1u l=0.13u
xml4 rb sb xr vss sg13_lv_nmos w=1u l=0.13u
xml5 sb rb vdd vdd sg13_lv_pmos w=1u l=0.13u
xml6 rb sb vdd vdd sg13_lv_pmos w=1u l=0.13u
xml7 sb lat vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xml8 rb lat vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* buffers give both latch outputs the same load at the decision, since a gate of the sr latch
* loads its input by the latch state and turns that into hysteresis
* pmos at 0.18 um, which leaks a third of the minimum length when off at ff and 85 C
xmb1 s sb vdd vdd sg13_lv_pmos w=0.5u l=0.18u
xmb2 s sb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmb3 r rb vdd vdd sg13_lv_pmos w=0.5u l=0.18u
xmb4 r rb vss vss sg13_lv_nmos w=0.3u l=0.13u

* nor sr latch holds the decision through the next ph2, pmos lengthened as in the buffers
xmq1 nq s vdd vdd sg13_lv_pmos w=1u l=0.18u
xmq2 qb q nq vdd sg13_lv_pmos w=1u l=0.18u
xmq3 qb s vss vss sg13_lv_nmos w=0.5u l=0.13u
xmq4 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u
xmq5 nqb r vdd vdd sg13_lv_pmos w=1u l=0.18u
xmq6 q qb nqb vdd sg13_lv_pmos w=1u l=0.18u
xmq7 q r vss vss sg13_lv_nmos w=0.5u l=0.13u
xmq8 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u

* wire loads
xcw1 ap vss cparasitic c=5f
xcw2 an vss cparasitic c=5f
xcw3 gp vss cparasitic c=3f
xcw4 gn vss cparasitic c=3f
xcw5 dp vss cparasitic c=3f
xcw6 dn vss cparasitic c=3f
xcw7 tail vss cparasitic c=2f
xcw14 foot vss cparasitic c=2f
xcw8 sb vss cparasitic c=3f
xcw9 rb vss cparasitic c=3f
xcw10 q vss cparasitic c=5f
xcw11 qb vss cparasitic c=5f
xcw12 s vss cparasitic c=2f
xcw13 r vss cparasitic c=2f
.ends comparator
