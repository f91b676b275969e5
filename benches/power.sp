spandel supply power while converting, logic as standard cells
.include $ROOT/top/spandel_core.spice
.include $ROOT/top/int1.spice
.include $ROOT/top/int2.spice
.include $ROOT/top/quantizer.spice
.param period=355.1n edge=0.5n

* supply, bench bias and input
vsup vdd 0 pwl(0 0 0.5u {vdd})
iib vdd ibias 10u
* every edge that the bench drives is drawn in eight straight pieces, so that no time step spans
* the switching it sets off (doc/failures/dc-clock-breakpoint.md); the high clock carries a
* breakpoint every nanosecond after each rising edge, where lat rises 3 to 8 ns into it
vclk clks 0 pwl(0 0 {edge*1/8} {vdd*1/8} {edge*2/8} {vdd*2/8} {edge*3/8} {vdd*3/8}
+ {edge*4/8} {vdd*4/8} {edge*5/8} {vdd*5/8} {edge*6/8} {vdd*6/8} {edge*7/8} {vdd*7/8}
+ {edge*8/8} {vdd} {edge+1n} {vdd} {edge+2n} {vdd} {edge+3n} {vdd} {edge+4n} {vdd} {edge+5n} {vdd}
+ {edge+6n} {vdd} {edge+7n} {vdd} {edge+8n} {vdd} {edge+9n} {vdd}
+ {period/2} {vdd} {period/2+edge*1/8} {vdd*7/8} {period/2+edge*2/8} {vdd*6/8}
+ {period/2+edge*3/8} {vdd*5/8} {period/2+edge*4/8} {vdd*4/8} {period/2+edge*5/8} {vdd*3/8}
+ {period/2+edge*6/8} {vdd*2/8} {period/2+edge*7/8} {vdd*1/8} {period/2+edge*8/8} 0 {period} 0) r=0 td=0.6u
rclk clks clk 50
ven ens 0 pwl(0 0 0.8u 0 {0.8u+edge*1/8} {vdd*1/8} {0.8u+edge*2/8} {vdd*2/8}
+ {0.8u+edge*3/8} {vdd*3/8} {0.8u+edge*4/8} {vdd*4/8} {0.8u+edge*5/8} {vdd*5/8}
+ {0.8u+edge*6/8} {vdd*6/8} {0.8u+edge*7/8} {vdd*7/8} {0.8u+edge*8/8} {vdd})
ren ens en 50
* -6 dBFS at 5.5 kHz, differential about vdd/2
bvip vips 0 v=v(vdd)*(0.5+0.25*sin(2*3.14159265*5.5k*time))
bvin vins 0 v=v(vdd)*(0.5-0.25*sin(2*3.14159265*5.5k*time))
rvip vips vinp 100
rvin vins vinn 100

xcore vinp vinn clk en ibias clk_logic int_rst ptr0 ptr1 ptr2 t0 t1 t2 t3 t4 t5 t6 y1p y1n y2p y2n vcm vcmi vdd 0 spandel_core
xctrl clk_logic en t0 t1 t2 t3 t4 t5 t6 int_rst ptr0 ptr1 ptr2 code0 code1 code2 valid vdd 0 spandel_ctrl
* output load: about one logic input and a short wire each
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
cvalid valid 0 5f

* long whole-circuit run at reltol 1e-3, as in the dc bench
.option reltol=1e-3 maxord=2

.control
set num_threads=1
save v(vdd) v(valid) v(clk_logic) i(vsup)
tran 1n 10.6u
let half = vecmax(v(vdd))/2
meas tran t_valid when v(valid)=$&half rise=1
let t_start = t_valid + 355.11n
let t_stop = t_start + 20*355.11n
meas tran i_supply avg i(vsup) from=$&t_start to=$&t_stop
* the bench's 10 uA enters at ibias, from the same supply
let power_mw = -vecmax(v(vdd))*i_supply*1e3
echo "power_mw = $&power_mw"
.endc
.end
