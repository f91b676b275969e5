spandel switch settling: sampling, bottom-plate shorts, dac and cmfb switches under the real phases
.include $ROOT/top/int1.spice
.include $ROOT/top/int2.spice
.param period=355.11n

vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
ibias1 vbias ib1 10u
ibias2 vbias ib2 5u
ibias3 vbias ib3 10u
ven en 0 {vdd}

* bench clock through its source resistance, phases from the clock generator
vclk clks 0 pulse(0 {vdd} 100n 0.5n 0.5n {period/2-0.5n} {period})
rclk clks clk 50
xclk clk en ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db lat latb clk_logic vdd 0 clkgen

* ladder taps through their source resistance
vvcm vcm_s 0 {vdd/2}
rvcm vcm_s vcm 500
vvcmi vcmi_s 0 {vdd/4}
rvcmi vcmi_s vcmi 500
xdcm vcm 0 cap_cmim w=44u l=44u
xdcmi vcmi 0 cap_cmim w=44u l=44u

* integrators held in reset, so their outputs stay at vcm while every switch runs
* settling is taken from 1 us on, after the reset cycles that precede every release
vrst rst 0 {vdd}
vrstb rstb 0 0

* inputs step across the rail-to-rail range in each ph2 (clk low), in opposite directions, through 100 Ohm
vsig sigs 0 pwl(0 0 0.7u 0 0.7005u {vdd} 1.05u {vdd} 1.0505u {0.25*vdd} 1.4u {0.25*vdd}
+ 1.4005u {0.75*vdd} 1.75u {0.75*vdd} 1.7505u {0.4*vdd} 2.1u {0.4*vdd} 2.1005u {0.6*vdd} 2.45u {0.6*vdd} 2.4505u 0)
bsigb sigbs 0 v = v(vdd) - v(sigs)
rsigp sigs vinp 100
rsign sigbs vinn 100

* dac codes change once a cycle, early in ph1 as the latches would change them
vda da 0 pulse(0 {vdd} 130n 0.2n 0.2n {period-0.2n} {2*period})
vdb db 0 pulse({vdd} 0 130n 0.2n 0.2n {period-0.2n} {2*period})

xi1 vinp vinn y1p y1n vcm vcmi da db da db da db da ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb ib1 en vdd 0 int1
xi2 vinp vinn y2p y2n vcm vcmi db da db da db da db ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb ib2 en vdd 0 int2

* a third ota with its outputs forced across the integrator window, for the cmfb switches
vop ops 0 pwl(0 {vdd/2} 0.7u {vdd/2} 0.7005u {vdd/2+0.2} 1.05u {vdd/2+0.2} 1.0505u {vdd/2-0.2}
+ 1.4u {vdd/2-0.2} 1.4005u {vdd/2+0.1} 1.75u {vdd/2+0.1} 1.7505u {vdd/2-0.1} 2.1u {vdd/2-0.1} 2.1005u {vdd/2}
+ 2.45u {vdd/2} 2.4505u {vdd/2+0.2})
bon ons 0 v = v(vdd) - v(ops)
rop ops op 100
ron ons on 100
xcm vcmi vcmi op on vcm ph1 ph1b ph2 ph2b ib3 en vdd 0 ota

.control
set num_threads=1
* floating plates need a dc path for the operating point
option rshunt=1e10
save v(vdd) v(ph1) v(ph1d) v(ph2) v(ph2d) v(vinp) v(vinn) v(vcm) v(da) v(db)
+ v(xi1.botp) v(xi1.botn) v(xi2.botp) v(xi2.botn)
+ v(xi1.xdac.xu0.bp) v(xi1.xdac.xu0.bn) v(xi2.xdac.xu0.bp) v(xi2.xdac.xu0.bn)
+ v(op) v(xcm.charp) v(xcm.sharep) v(xcm.cmc) v(ib3)
tran 0.1n 2.8u
wrdata switches.txt v(vdd) v(ph1) v(ph1d) v(ph2) v(ph2d) v(vinp) v(vinn) v(vcm) v(da) v(db)
+ v(xi1.botp) v(xi1.botn) v(xi2.botp) v(xi2.botn)
+ v(xi1.xdac.xu0.bp) v(xi1.xdac.xu0.bn) v(xi2.xdac.xu0.bp) v(xi2.xdac.xu0.bn)
+ v(op) v(xcm.charp) v(xcm.sharep) v(xcm.cmc) v(ib3)
.endc
.end
