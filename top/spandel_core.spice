* analog core of the modulator: everything but the control logic

.subckt spandel_core vinp vinn clk en ibias clk_logic int_rst ptr0 ptr1 ptr2
+ t0 t1 t2 t3 t4 t5 t6 y1p y1n y2p y2n vcm vcmi vdd vss

* clocks and bias
xclk clk en ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db lat latb clk_logic vdd vss clkgen
xbias ibias en ib_ota1 ib_ota2 vbn_cmp vdd vss bias

* integrator reset drive, fans out to both integrators
xrst1 int_rst rstb_a vdd vss inv
xrst2 rstb_a rst vdd vss reset_driver
xrst3 rst rstb vdd vss reset_driver

* loop
xint1 vinp vinn y1p y1n vcm vcmi r0 r1 r2 r3 r4 r5 r6
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb ib_ota1 en vdd vss int1
xint2 y1p y1n y2p y2n vcm vcmi t0 t1 t2 t3 t4 t5 t6
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb ib_ota2 en vdd vss int2
xquant y2p y2n ph1d ph1db ph2 ph2b lat latb t0 t1 t2 t3 t4 t5 t6 vcm vcmi vbn_cmp en vdd vss quantizer
xrot t0 t1 t2 t3 t4 t5 t6 ptr0 ptr1 ptr2 r0 r1 r2 r3 r4 r5 r6 vdd vss rotator

* wire loads of the nets between blocks
xw1 y1p vss cparasitic c=20f
xw2 y1n vss cparasitic c=20f
xw3 y2p vss cparasitic c=15f
xw4 y2n vss cparasitic c=15f
xw5 rst vss cparasitic c=30f
xw6 rstb vss cparasitic c=30f
xwt0 t0 vss cparasitic c=10f
xwt1 t1 vss cparasitic c=10f
xwt2 t2 vss cparasitic c=10f
xwt3 t3 vss cparasitic c=10f
xwt4 t4 vss cparasitic c=10f
xwt5 t5 vss cparasitic c=10f
xwt6 t6 vss cparasitic c=10f
xwp0 ptr0 vss cparasitic c=10f
xwp1 ptr1 vss cparasitic c=10f
xwp2 ptr2 vss cparasitic c=10f
.ends spandel_core

* reset driver: rst carries 76 um of nmos gate and rstb 112 um of pmos gate across both
* integrators, each with 30 fF of wiring
* pmos at 0.18 um, since in power-down the driver of rstb holds vdd off across it
.subckt reset_driver a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=4u l=0.18u
xmn y a vss vss sg13_lv_nmos w=1.5u l=0.13u
.ends reset_driver
