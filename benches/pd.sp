spandel power-down current, logic as standard cells
.include $ROOT/top/spandel_core.spice
.include $ROOT/top/int1.spice
.include $ROOT/top/int2.spice
.include $ROOT/top/quantizer.spice
.param period=355.1n edge=0.5n

* convert for a few cycles so that every latch holds a state, then power down
* every edge that the bench drives is drawn in eight straight pieces, so that no time step spans
* the switching it sets off (doc/failures/dc-clock-breakpoint.md); the high clock carries a
* breakpoint every nanosecond after each rising edge, where lat rises 3 to 8 ns into it
vsup vdd 0 pwl(0 0 0.5u {vdd})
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
+ {0.8u+edge*6/8} {vdd*6/8} {0.8u+edge*7/8} {vdd*7/8} {0.8u+edge*8/8} {vdd} 3.5u {vdd}
+ {3.5u+edge*1/8} {vdd*7/8} {3.5u+edge*2/8} {vdd*6/8} {3.5u+edge*3/8} {vdd*5/8}
+ {3.5u+edge*4/8} {vdd*4/8} {3.5u+edge*5/8} {vdd*3/8} {3.5u+edge*6/8} {vdd*2/8}
+ {3.5u+edge*7/8} {vdd*1/8} {3.5u+edge*8/8} 0)
ren ens en 50
* bench bias disconnected with en
iib vdd ibias pwl(0 10u 3.5u 10u {3.5u+1n*1/8} {10u*7/8} {3.5u+1n*2/8} {10u*6/8}
+ {3.5u+1n*3/8} {10u*5/8} {3.5u+1n*4/8} {10u*4/8} {3.5u+1n*5/8} {10u*3/8}
+ {3.5u+1n*6/8} {10u*2/8} {3.5u+1n*7/8} {10u*1/8} 3.501u 0)
bvip vips 0 v=v(vdd)*0.6
bvin vins 0 v=v(vdd)*0.4
rvip vips vinp 100
rvin vins vinn 100

xcore vinp vinn clk en ibias clk_logic int_rst ptr0 ptr1 ptr2 t0 t1 t2 t3 t4 t5 t6 y1p y1n y2p y2n vcm vcmi vdd 0 spandel_core
* the logic on its own branch of the supply, so its share is printed apart
vlogic vdd vddl 0
xctrl clk_logic en t0 t1 t2 t3 t4 t5 t6 int_rst ptr0 ptr1 ptr2 code0 code1 code2 valid vddl 0 spandel_ctrl

* long whole-circuit run at reltol 1e-3, as in the dc bench
.option reltol=1e-3 maxord=2

.control
set num_threads=1
save v(vdd) v(valid) i(vsup) i(vlogic) v(en)
tran 1n 6u
let half = vecmax(v(vdd))/2
meas tran t_valid when v(valid)=$&half rise=1
meas tran i_pd avg i(vsup) from=5u to=6u
meas tran i_logic avg i(vlogic) from=5u to=6u
let current_ua = -i_pd*1e6
let logic_ua = i_logic*1e6
echo "current_ua = $&current_ua"
echo "logic_ua = $&logic_ua"
.endc
.end
