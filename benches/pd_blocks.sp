spandel power-down current of each block, logic as standard cells
.include $ROOT/top/int1.spice
.include $ROOT/top/int2.spice
.include $ROOT/top/quantizer.spice
.include $ROOT/top/spandel_core.spice

* supply branches
* the operating point does not converge with en low, so the supply is ramped
vsup vdd 0 pwl(0 0 0.5u {vdd})
vclkgen vdd vdd_clkgen 0
vbias vdd vdd_bias 0
vreset vdd vdd_reset 0
vint1 vdd vdd_int1 0
vint2 vdd vdd_int2 0
vquantizer vdd vdd_quantizer 0
vrotator vdd vdd_rotator 0
vlogic vdd vdd_logic 0

* en low throughout, clock held low, no bench bias
ven en 0 0
vclk clk 0 0
bvip vinp 0 v=v(vdd)*0.6
bvin vinn 0 v=v(vdd)*0.4

* the instances of top/spandel_core.spice, each block on its own supply node
* keep them in step with that file; its wire loads are left out
xclk clk en ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db lat latb clk_logic vdd_clkgen 0 clkgen
xbias ibias en ib_ota1 ib_ota2 vbn_cmp vdd_bias 0 bias
xrst1 int_rst rstb_a vdd_reset 0 inv
xrst2 rstb_a rst vdd_reset 0 reset_driver
xrst3 rst rstb vdd_reset 0 reset_driver
xint1 vinp vinn y1p y1n vcm vcmi r0 r1 r2 r3 r4 r5 r6
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb ib_ota1 en vdd_int1 0 int1
xint2 y1p y1n y2p y2n vcm vcmi t0 t1 t2 t3 t4 t5 t6
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb ib_ota2 en vdd_int2 0 int2
xquant y2p y2n ph1d ph1db ph2 ph2b lat latb t0 t1 t2 t3 t4 t5 t6 vcm vcmi vbn_cmp en vdd_quantizer 0 quantizer
xrot t0 t1 t2 t3 t4 t5 t6 ptr0 ptr1 ptr2 r0 r1 r2 r3 r4 r5 r6 vdd_rotator 0 rotator
xctrl clk_logic en t0 t1 t2 t3 t4 t5 t6 int_rst ptr0 ptr1 ptr2 code0 code1 code2 valid vdd_logic 0 spandel_ctrl

* comparator latches set to code 4
* en low leaves the seven sr latches holding their last decision, so each is pulled to its state
* while the supply comes up and let go at 1 us. Mid-scale is the worst case, about 40 nA above
* code 0 or 7, from the high outputs to the low ones through the rotator's open switches.
vset set 0 pwl(0 1 1u 1 1.01u 0)
sset0 t0 vdd set 0 latch_set
sset1 t1 vdd set 0 latch_set
sset2 t2 vdd set 0 latch_set
sset3 t3 vdd set 0 latch_set
sset4 t4 0 set 0 latch_set
sset5 t5 0 set 0 latch_set
sset6 t6 0 set 0 latch_set
.model latch_set sw vt=0.5 vh=0 ron=1k roff=1e15

.control
set num_threads=1
save i(vsup) i(vclkgen) i(vbias) i(vreset) i(vint1) i(vint2) i(vquantizer) i(vrotator) i(vlogic)
+ v(vdd) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
tran 10n 10u

* some floating nodes take several us to settle after the supply ramp
foreach block clkgen bias reset int1 int2 quantizer rotator logic
  meas tran i_$block avg i(v$block) from=9u to=10u
  let na_$block = i_$block*1e9
end
meas tran i_total avg i(vsup) from=9u to=10u
let na_total = -i_total*1e9
echo "clkgen_na = $&na_clkgen"
echo "bias_na = $&na_bias"
echo "reset_na = $&na_reset"
echo "int1_na = $&na_int1"
echo "int2_na = $&na_int2"
echo "quantizer_na = $&na_quantizer"
echo "rotator_na = $&na_rotator"
echo "logic_na = $&na_logic"
echo "total_na = $&na_total"

* the code set at the start must still be held
let ones = (v(t0) + v(t1) + v(t2) + v(t3) + v(t4) + v(t5) + v(t6))/vecmax(v(vdd))
meas tran code_ones find ones at=10u
echo "code_ones = $&code_ones"
.endc
.end
