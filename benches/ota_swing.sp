ota linear output range of both integrators in their feedback

.include $ROOT/top/int1.spice
.include $ROOT/top/int2.spice

vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
* int2 runs at its own half bias current
ibias1 vbias ibias1 10u
ibias2 vbias ibias2 5u
ven en 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}

* ladder taps through their source resistance
vvcm vcm_s 0 {vdd/2}
rvcm vcm_s vcm 500
vvcmi vcmi_s 0 {vdd/4}
rvcmi vcmi_s vcmi 500
xdcm vcm 0 cap_cmim w=20u l=20u
xdcmi vcmi 0 cap_cmim w=20u l=20u

* inputs at vcm through the source impedance
rinp1 vcm vinp1 50
rinn1 vcm vinn1 50
rinp2 vcm vinp2 50
rinn2 vcm vinn2 50

* dac code held at four ones
vd0 d0 0 {vdd}
vd1 d1 0 {vdd}
vd2 d2 0 {vdd}
vd3 d3 0 {vdd}
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0

* switch gates in the hold network
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph1d ph1d 0 {vdd}
vph1db ph1db 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}
vph2d ph2d 0 0
vph2db ph2db 0 {vdd}

xint1 vinp1 vinn1 outp1 outn1 vcm vcmi d0 d1 d2 d3 d4 d5 d6 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb ibias1 en vdd 0 int1
xint2 vinp2 vinn2 outp2 outn2 vcm vcmi d0 d1 d2 d3 d4 d5 d6 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb ibias2 en vdd 0 int2

* int1 load: the sampling branch of int2
xlsnp outp1 ph1d loadbp 0 sg13_lv_nmos w=14u l=0.13u ng=2
xlspp outp1 ph1db loadbp vdd sg13_lv_pmos w=28u l=0.13u ng=4
xlsnn outn1 ph1d loadbn 0 sg13_lv_nmos w=14u l=0.13u ng=2
xlspn outn1 ph1db loadbn vdd sg13_lv_pmos w=28u l=0.13u ng=4
xlcp loadtp loadbp cap_cmim w=48.96u l=48.96u
xlcn loadtn loadbn cap_cmim w=48.96u l=48.96u
xltp loadtp ph1 vcmi 0 sg13_lv_nmos w=4u l=0.13u
xltn loadtn ph1 vcmi 0 sg13_lv_nmos w=4u l=0.13u

* dc feedback around each ota with a differential offset, so that the sweep walks the outputs across their range
vofs offset 0 0
bsump1 shiftp1 0 v = v(outp1) - v(vcm) + v(vcmi) - v(offset)/2
bsumn1 shiftn1 0 v = v(outn1) - v(vcm) + v(vcmi) + v(offset)/2
lsump1 shiftp1 xint1.sump 1e6
lsumn1 shiftn1 xint1.sumn 1e6
bcmc1 shiftc1 0 v = (v(outp1) + v(outn1))/2 - v(vcm) + v(ibias1)
lcmc1 shiftc1 xint1.xota.cmc 1e6
bsump2 shiftp2 0 v = v(outp2) - v(vcm) + v(vcmi) - v(offset)/2
bsumn2 shiftn2 0 v = v(outn2) - v(vcm) + v(vcmi) + v(offset)/2
lsump2 shiftp2 xint2.sump 1e6
lsumn2 shiftn2 xint2.sumn 1e6
bcmc2 shiftc2 0 v = (v(outp2) + v(outn2))/2 - v(vcm) + v(ibias2)
lcmc2 shiftc2 xint2.xota.cmc 1e6

.nodeset v(outp1)={vdd/2} v(outn1)={vdd/2} v(outp2)={vdd/2} v(outn2)={vdd/2}

.control
set num_threads=1
* floating plates need a dc path
option rshunt=1e10
* the sweep starts at mid-range, where the operating point is found, and walks each way
dc vofs 0 1.2 0.005
set upper = $curplot
dc vofs 0 -1.2 -0.005
set lower = $curplot

foreach stage 1 2
  set first = 1
  foreach sweep $upper $lower
    setplot $sweep
    if $stage = 1
      let out = v(outp1) - v(outn1)
      let in = v(xint1.sumn) - v(xint1.sump)
    else
      let out = v(outp2) - v(outn2)
      let in = v(xint2.sumn) - v(xint2.sump)
    end
    * abs, since far outside the range the slope can change sign
    let gain_db = db(abs(deriv(out))/abs(deriv(in)) + 1e-12)
    let edge = 1e3
    meas dc edge when gain_db=50 fall=1
    if edge > 1e2
      echo "error: stage $stage: the gain does not fall below 50 dB within the sweep"
      quit 1
    end
    meas dc mid find gain_db at=0
    if mid < 50
      echo "error: stage $stage: the gain is below 50 dB at mid-range"
      quit 1
    end
    meas dc limit find out at=edge
    if $first = 1
      set limit_upper = "$&limit"
      set mid_gain = "$&mid"
    else
      set limit_lower = "$&limit"
    end
    set first = 0
  end
  let window = min(abs($limit_upper), abs($limit_lower))
  echo "swing{$stage}_lo_v = $limit_lower"
  echo "swing{$stage}_hi_v = $limit_upper"
  echo "swing{$stage}_v = $&window"
  echo "gain{$stage}_mid_db = $mid_gain"
end
.endc
.end
