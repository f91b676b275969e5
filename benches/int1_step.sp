int1 full-scale step settling

.include $ROOT/top/int1.spice

vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
ibias vbias ibias 10u
ven en 0 {vdd}

* bench clock through its source resistance
vclk clks 0 pulse(0 {vdd} 0 0.5n 0.5n 177.06n 355.11n)
rclk clks clk 50
xclk clk en ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db lat latb clk_logic vdd 0 clkgen

* reset released in the fourth ph1, clear of the late ph2 edge at ss_cold
vrst rst 0 pwl(0 {vdd} 1120n {vdd} 1120.5n 0)
vrstb rstb 0 pwl(0 0 1120n 0 1120.5n {vdd})

* ladder taps through their source resistance
vvcm vcm_s 0 {vdd/2}
rvcm vcm_s vcm 500
vvcmi vcmi_s 0 {vdd/4}
rvcmi vcmi_s vcmi 500
xdcm vcm 0 cap_cmim w=20u l=20u
xdcmi vcmi 0 cap_cmim w=20u l=20u

* full-scale input against dac code three, the larger of the two steps (8/7 of full scale)
vinp vinps 0 {vdd}
rinp vinps vinp 50
vinn vinns 0 0
rinn vinns vinn 50
vd0 d0 0 {vdd}
vd1 d1 0 {vdd}
vd2 d2 0 {vdd}
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0

xint vinp vinn outp outn vcm vcmi d0 d1 d2 d3 d4 d5 d6 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb ibias en vdd 0 int1

* next stage: the sampling branch of int2 on each output
xlsnp outp ph1d loadbp 0 sg13_lv_nmos w=14u l=0.13u ng=2
xlspp outp ph1db loadbp vdd sg13_lv_pmos w=28u l=0.13u ng=4
xlsnn outn ph1d loadbn 0 sg13_lv_nmos w=14u l=0.13u ng=2
xlspn outn ph1db loadbn vdd sg13_lv_pmos w=28u l=0.13u ng=4
xlcp loadtp loadbp cap_cmim w=48.96u l=48.96u
xlcn loadtn loadbn cap_cmim w=48.96u l=48.96u
xltp loadtp ph1 vcmi 0 sg13_lv_nmos w=4u l=0.13u
xltn loadtn ph1 vcmi 0 sg13_lv_nmos w=4u l=0.13u
xlsump loadtp ph2 loadsp 0 sg13_lv_nmos w=8u l=0.13u
xlsumn loadtn ph2 loadsn 0 sg13_lv_nmos w=8u l=0.13u
xlshort loadbp ph2d loadbn 0 sg13_lv_nmos w=14u l=0.13u ng=2
xlshortb loadbp ph2db loadbn vdd sg13_lv_pmos w=28u l=0.13u ng=4
xlvsp loadsp 0 cparasitic c=50f
xlvsn loadsn 0 cparasitic c=50f

.control
set num_threads=1
* floating plates need a dc path for the operating point
option rshunt=1e10
save v(outp) v(outn) v(ph2) v(vdd) v(xint.sump) v(xint.sumn)
tran 1n 1430n 1100n
let half = v(vdd)[0]/2
let y = v(outp) - v(outn)

let t_rise = -1
let t_fall = -1
meas tran t_rise when v(ph2)=$&half rise=1 td=1120n
meas tran t_fall when v(ph2)=$&half fall=1 td=1120n
if t_rise < 0
  echo "error: no ph2 rise after the reset release"
  quit 1
end
if t_fall < t_rise
  echo "error: no ph2 fall after the step"
  quit 1
end
let t_end = t_fall - 1n
meas tran y_final find y at=t_end
meas tran y_start find y at=t_rise
let tol = 5e-4*abs(y_final)
* the band is checked up to the end of ph2 only, charge injection moves y after it
let inside = time le t_end
let err = inside*(abs(y - y_final) - tol) - (1 - inside)*tol
let t_out = -1
meas tran t_out when err=0 cross=last
if t_out < t_rise
  echo "error: the output never left the settling band"
  quit 1
end
let settle = (t_out - t_rise)*1e9
let step = y_final - y_start
echo "step_v = $&step"
echo "settle_ns = $&settle"
.endc
.end
