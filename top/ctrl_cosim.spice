* spandel_ctrl in Icarus through d_cosim, with transistor-level output drivers

* second driver stage for ptr
.subckt ctrl_drv a y vdd vss
* 3x the plain inverter: each ptr bit drives seven rotator multiplexers and a select inverter
xmp y a vdd vdd sg13_lv_pmos w=3u l=0.13u
* half the pmos width, as in blocks/inv.spice
xmn y a vss vss sg13_lv_nmos w=1.5u l=0.13u
.ends ctrl_drv

.subckt ctrl_cosim clk_logic en t0 t1 t2 t3 t4 t5 t6 int_rst int_rstb ptr0 ptr1 ptr2 ptr0b ptr1b ptr2b
+ code0 code1 code2 valid vdd vss

* inputs
aadc [t6 t5 t4 t3 t2 t1 t0 en clk_logic] [d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_en d_clk] ctrl_adc
.model ctrl_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* logic, one vector each way and most significant bit first, as ivlng maps them
actrl [d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_en d_clk]
+ [d_valid d_code2 d_code1 d_code0 d_ptr2 d_ptr1 d_ptr0 d_int_rst] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/spandel_ctrl_cosim.vvp"] delay=10p

* outputs
adac [d_int_rst d_ptr0 d_ptr1 d_ptr2 d_code0 d_code1 d_code2 d_valid]
+ [b_int_rst b_ptr0 b_ptr1 b_ptr2 b_code0 b_code1 b_code2 b_valid] ctrl_dac
.model ctrl_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)

* complements first, then the true outputs
* int_rst drives only the first reset inverter in spandel_core, whose own drivers carry rst and rstb
xi_rstb b_int_rst int_rstb vdd vss inv
xi_rst int_rstb int_rst vdd vss inv
xi_ptr0b b_ptr0 ptr0b vdd vss inv
xi_ptr0 ptr0b ptr0 vdd vss ctrl_drv
xi_ptr1b b_ptr1 ptr1b vdd vss inv
xi_ptr1 ptr1b ptr1 vdd vss ctrl_drv
xi_ptr2b b_ptr2 ptr2b vdd vss inv
xi_ptr2 ptr2b ptr2 vdd vss ctrl_drv
xi_code0b b_code0 code0b vdd vss inv
xi_code0 code0b code0 vdd vss inv
xi_code1b b_code1 code1b vdd vss inv
xi_code1 code1b code1 vdd vss inv
xi_code2b b_code2 code2b vdd vss inv
xi_code2 code2b code2 vdd vss inv
xi_validb b_valid validb vdd vss inv
xi_valid validb valid vdd vss inv

* wire loads
xc_rstb int_rstb vss cparasitic c=5f
xc_ptr0b ptr0b vss cparasitic c=5f
xc_ptr1b ptr1b vss cparasitic c=5f
xc_ptr2b ptr2b vss cparasitic c=5f
xc_code0b code0b vss cparasitic c=2f
xc_code1b code1b vss cparasitic c=2f
xc_code2b code2b vss cparasitic c=2f
xc_validb validb vss cparasitic c=2f
.ends ctrl_cosim
