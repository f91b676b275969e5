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

* the cmfb takes a third to a half off its error every cycle after the release, from about 0.1 V,
* so the input first balances dac code three (-1/7 of full scale, no charge a cycle) for twenty
* cycles: after ten the common mode still moved 0.16 mV a cycle at ss, -40 C, 1.32 V. Full scale then
* arrives in the ph2 before the step, against the same code: 8/7 of full scale, the larger step.
vinp vinps 0 pwl(0 {vdd*6/14} 8078.75n {vdd*6/14} 8079.25n {vdd})
rinp vinps vinp 50
vinn vinns 0 pwl(0 {vdd*8/14} 8078.75n {vdd*8/14} 8079.25n 0)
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
save v(outp) v(outn) v(ph2) v(vdd) v(vcm)
tran 1n 8532.6n 7200n
let half = v(vdd)[0]/2
let y = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2 - v(vcm)

* the step's ph2, in the twenty-fourth cycle
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(ph2)=$&half rise=1 td=8222.1n
meas tran t_fall when v(ph2)=$&half fall=1 td=8222.1n
if t_rise < 0
  echo "error: no ph2 rise in the step cycle"
  quit 1
end
if t_fall < t_rise
  echo "error: no ph2 fall after the step"
  quit 1
end
let t_end = t_fall - 1n

* output common mode at the ends of ph2 two and three cycles before the step, before the input
* moves, and at the end of the step's ph2; the hold network in ph1 sits elsewhere, so all are taken
* in ph2. The cmfb settles geometrically, so a move under 0.1 mV over that cycle leaves it well
* within 1 mV of its settled value. The input's full-scale move and the step's own charge then move
* it too (cm_step_mv, about 1 mV), which is not settling: at ff, 85 C, 1.08 V the input's move alone
* took 0.1 mV in the ph2 in which it arrives
let t_before = -1
meas tran t_before when v(ph2)=$&half fall=1 td=8106.1n
if t_before > t_rise
  echo "error: no ph2 fall before the step"
  quit 1
end
let t_before_end = t_before - 1n
let t_settled_end = t_before_end - 355.11n
let t_earlier_end = t_before_end - 710.22n
meas tran cm_earlier find cm at=t_earlier_end
meas tran cm_settled find cm at=t_settled_end
meas tran cm_final find cm at=t_end
let cm_offset_mv = cm_settled*1e3
let cm_unsettled_mv = (cm_settled - cm_earlier)*1e3
let cm_step_mv = (cm_final - cm_settled)*1e3
echo "cm_offset_mv = $&cm_offset_mv"
echo "cm_unsettled_mv = $&cm_unsettled_mv"
echo "cm_step_mv = $&cm_step_mv"
if abs(cm_unsettled_mv) > 0.1
  echo "error: the output common mode still moved by more than 0.1 mV in a cycle before the input moved"
  quit 1
end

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
