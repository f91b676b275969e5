clock generator phase timing under the modulator's loads
* the supply is ramped, since the operating point of the clock generator at full supply does not
* converge at ss, -40 C, 1.32 V
vdd vdd 0 pwl(0 0 0.5u {vdd})
vclk clks 0 pulse(0 {vdd} 100n 0.5n 0.5n 177.06n 355.11n)
rclk clks clk 50
ven ens 0 pwl(0 0 1.03u 0 1.0305u {vdd})
ren ens en 50
x1 clk en ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db lat latb clk_logic vdd 0 clkgen
* loads as the modulator gives them: wiring
cl1 ph1 0 300f
cl2 ph2 0 300f
cl3 ph1d 0 300f
cl4 ph2d 0 300f
cl5 lat 0 200f
cl6 clk_logic 0 30f
cl7 ph1b 0 100f
cl8 ph2b 0 100f
cl9 ph1db 0 300f
cl10 ph2db 0 300f
* and the switch gates on each phase, summed over int1, int2, both otas, 14 dac units and the
* comparators (drain, source and bulk on the rail that turns each off)
xgph1 0 ph1 0 0 sg13_lv_nmos w=40u l=0.13u
xgph1b vdd ph1b vdd vdd sg13_lv_pmos w=32u l=0.13u
xgph1d 0 ph1d 0 0 sg13_lv_nmos w=116.2u l=0.13u
xgph1db vdd ph1db vdd vdd sg13_lv_pmos w=208.4u l=0.13u
xgph2 0 ph2 0 0 sg13_lv_nmos w=72u l=0.13u
xgph2b vdd ph2b vdd vdd sg13_lv_pmos w=64u l=0.13u
xgph2d 0 ph2d 0 0 sg13_lv_nmos w=104u l=0.13u
xgph2db vdd ph2db vdd vdd sg13_lv_pmos w=180u l=0.13u
xglat 0 lat 0 0 sg13_lv_nmos w=21u l=0.13u
.control
tran 0.05n 3u
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply/2
meas tran t_en when v(en)=$&half rise=1
meas tran t2r when v(ph2)=$&half rise=1
meas tran t2f when v(ph2)=$&half fall=2
meas tran t1r when v(ph1)=$&half rise=2
meas tran t1dr when v(ph1d)=$&half rise=2
meas tran t1f when v(ph1)=$&half fall=2
meas tran t1df when v(ph1d)=$&half fall=2
meas tran t2r3 when v(ph2)=$&half rise=3
meas tran t2dr3 when v(ph2d)=$&half rise=3
meas tran tlr when v(lat)=$&half rise=2
meas tran tlf when v(lat)=$&half fall=2
meas tran t2df when v(ph2d)=$&half fall=2
meas tran tcr when v(clk_logic)=$&half rise=2
let tenth = supply/10
meas tran t2d10 when v(ph2d)=$&tenth fall=2
let nonoverlap21_ns = (t1r - t2f)*1e9
let nonoverlap12_ns = (t2r3 - t1f)*1e9
let delay1_ns = (t1dr - t1r)*1e9
let delay2_ns = (t2dr3 - t2r3)*1e9
let lat_after_ph2_ns = (tlr - t2f)*1e9
let ph1_width_ns = (t1f - t1r)*1e9
let lat_after_ph2d_ns = (tlr - t2df)*1e9
let clk_logic_after_ph2d_ns = (tcr - t2df)*1e9
let code_after_ph2d_ns = lat_after_ph2d_ns
if clk_logic_after_ph2d_ns lt lat_after_ph2d_ns
  let code_after_ph2d_ns = clk_logic_after_ph2d_ns
end
let ph2d_off_ns = (t2d10 - t2df)*1e9
let ph1d_after_lat_ns = (t1dr - tlr)*1e9
let first_ph2_after_en_ns = (t2r - t_en)*1e9
print nonoverlap21_ns nonoverlap12_ns delay1_ns delay2_ns lat_after_ph2_ns ph1_width_ns first_ph2_after_en_ns
print lat_after_ph2d_ns clk_logic_after_ph2d_ns code_after_ph2d_ns ph2d_off_ns ph1d_after_lat_ns
let idd = -i(vdd)
meas tran iavg avg idd from=2u to=2.7102u
.endc
.end
