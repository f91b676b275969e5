* two-phase non-overlapping clock generator with delayed phases

.subckt clkgen clk en ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db lat latb clk_logic vdd vss

* clock input, held while en is low so that the bench clock toggles no internal node
xiclk clk en clkb vdd vss clkgen_nand

* en retimed on a falling clk edge
* mb = !(en & (clk | m)): m sets once clk has been high with en high
xmm1 mb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmm2 mb clk x1 vdd sg13_lv_pmos w=1u l=0.13u
xmm3 x1 m vdd vdd sg13_lv_pmos w=1u l=0.13u
xmm4 mb en x2 vss sg13_lv_nmos w=0.5u l=0.13u
xmm5 x2 clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xmm6 x2 m vss vss sg13_lv_nmos w=0.5u l=0.13u
xim mb m vdd vss clkgen_inv
* qb = !(en & ((clkb & m) | q)): q sets at the first falling clk edge after m
xmq1 qb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmq2 qb clkb x3 vdd sg13_lv_pmos w=1u l=0.13u
xmq3 qb m x3 vdd sg13_lv_pmos w=1u l=0.13u
xmq4 x3 q vdd vdd sg13_lv_pmos w=1u l=0.13u
xmq5 qb en x4 vss sg13_lv_nmos w=0.5u l=0.13u
xmq6 x4 clkb x5 vss sg13_lv_nmos w=0.5u l=0.13u
xmq7 x5 m vss vss sg13_lv_nmos w=0.5u l=0.13u
xmq8 x4 q vss vss sg13_lv_nmos w=0.5u l=0.13u
xiq qb q vdd vss clkgen_inv

* phase requests
xna1 clk q na vdd vss clkgen_nand
xna2 clkb q nb vdd vss clkgen_nand

* cross-coupled nor pair, fed back from the delayed phases
xno1 na fb2 n1 vdd vss clkgen_nor
xno2 nb fb1 n2 vdd vss clkgen_nor

* phase 1 drivers and delays
* ph1d follows ph1 through one slow stage, and ph2 waits four slow stages behind ph1d
xb1a n1 ph1b vdd vss clkgen_buf
xb1b ph1b ph1 vdd vss clkgen_buf
xd1a ph1 d1a vdd vss clkgen_inv
xd1b d1a d1b vdd vss clkgen_delay
* ph1db and ph1d carry the most gate of any phase (208 and 116 um as 0.13 um gates, with the dac
* pairs' shorts and common-mode switches), so their buffers are a third wider: with the phase
* buffer ph1 falling to ph2 rising took 12.04 ns at ss, 85 C, 1.08 V, against at most 12, and
* 11.60 ns with these
xb1c d1b ph1db vdd vss clkgen_drv
xb1d ph1db ph1d vdd vss clkgen_drv
xd1c ph1d d1c vdd vss clkgen_guard
xd1d d1c d1d vdd vss clkgen_guard
xd1e d1d d1e vdd vss clkgen_guard
xd1f d1e fb1 vdd vss clkgen_guard

* phase 2 drivers and delays
xb2a n2 ph2b vdd vss clkgen_buf
xb2b ph2b ph2 vdd vss clkgen_buf
xd2a ph2 d2a vdd vss clkgen_inv
xd2b d2a d2b vdd vss clkgen_delay
xb2c d2b ph2db vdd vss clkgen_buf
xb2d ph2db ph2d vdd vss clkgen_buf
xd2c ph2d d2c vdd vss clkgen_guard
xd2d d2c d2d vdd vss clkgen_guard
xd2e d2d d2e vdd vss clkgen_guard
xd2f d2e fb2 vdd vss clkgen_guard

* latch strobe and logic clock: rise behind ph2d, fall with clk
* the code and pointer must reach dac1 only once ph2d has turned its drivers off, else the plates
* are released mid-swing and pump common-mode charge into int1 every cycle, so a guard and a delay
* stage hold lat and clk_logic back 1.4 ns or more behind ph2d
xlag1 ph2d lag1 vdd vss clkgen_guard
xlag2 lag1 lag2 vdd vss clkgen_delay
xno3 lag2 na nl vdd vss clkgen_nor
xbl1 nl latb vdd vss clkgen_buf
xbl2 latb lat vdd vss clkgen_buf
xbl3 latb clk_logic vdd vss clkgen_buf

* wire loads
xc1 ph1 vss cparasitic c=20f
xc2 ph2 vss cparasitic c=20f
xc3 ph1d vss cparasitic c=20f
xc4 ph2d vss cparasitic c=20f
xc5 lat vss cparasitic c=20f
xc6 clk_logic vss cparasitic c=5f
.ends clkgen

* phase buffer
* the pmos is 0.18 um long because off at ff and 85 C it leaks 5.7 nA there against 20.1 nA at
* 0.13 um, for 62 % of the drive
.subckt clkgen_buf a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=6u l=0.18u
xmn y a vss vss sg13_lv_nmos w=2u l=0.13u
.ends clkgen_buf

* phase buffer a third wider, for the delayed ph1 pair
.subckt clkgen_drv a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=8u l=0.18u
xmn y a vss vss sg13_lv_nmos w=2.67u l=0.13u
.ends clkgen_drv

* small inverter, pmos lengthened for leakage as in the buffer
.subckt clkgen_inv a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=1u l=0.18u
xmn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends clkgen_inv

* delay stage between a phase and its delayed phase, set by its slow pmos rise
* stacked short nmos: an off lv nmos leaks most near l = 0.5 um (37 nA per um at 0.15 um wide,
* ff and 85 C), a stack of two at 0.13 um well under 1 nA
.subckt clkgen_delay a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=0.42u l=0.5u
xmn1 y a x1 vss sg13_lv_nmos w=0.15u l=0.13u
xmn2 x1 a vss vss sg13_lv_nmos w=0.15u l=0.13u
xc y vss cparasitic c=10f
.ends clkgen_delay

* guard stage of the non-overlap feedback, slower than the delay stage in both edges
.subckt clkgen_guard a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=0.3u l=1u
xmn1 y a x1 vss sg13_lv_nmos w=0.15u l=0.13u
xmn2 x1 a x2 vss sg13_lv_nmos w=0.15u l=0.13u
xmn3 x2 a vss vss sg13_lv_nmos w=0.15u l=0.13u
xc y vss cparasitic c=10f
.ends clkgen_guard

.subckt clkgen_nand a b y vdd vss
xmp1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xmp2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn1 y a x vss sg13_lv_nmos w=1u l=0.13u
xmn2 x b vss vss sg13_lv_nmos w=1u l=0.13u
.ends clkgen_nand

.subckt clkgen_nor a b y vdd vss
xmp1 x a vdd vdd sg13_lv_pmos w=2.5u l=0.15u
xmp2 y b x vdd sg13_lv_pmos w=2.5u l=0.15u
xmn1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xmn2 y b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends clkgen_nor
