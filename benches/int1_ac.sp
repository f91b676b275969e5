int1 loop gain in the hold and integrating networks

.include $ROOT/top/int1.spice

vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
ibias vbias ibias 10u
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

* input at vcm through the source impedance
rinp vcm vinp 50
rinn vcm vinn 50

* dac code held at four ones
vd0 d0 0 {vdd}
vd1 d1 0 {vdd}
vd2 d2 0 {vdd}
vd3 d3 0 {vdd}
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0

* switch gates, altered for each network
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph1d ph1d 0 {vdd}
vph1db ph1db 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}
vph2d ph2d 0 0
vph2db ph2db 0 {vdd}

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

* dc paths for the capacitive nodes through inductors, open well below the loop band
* the summing nodes follow the outputs shifted by vcm - vcmi, the cmfb node as the charged capacitors would set it
bsump shiftp 0 v = v(outp) - v(vcm) + v(vcmi)
bsumn shiftn 0 v = v(outn) - v(vcm) + v(vcmi)
lsump shiftp xint.sump 1e6
lsumn shiftn xint.sumn 1e6
bcmc shiftc 0 v = (v(outp) + v(outn))/2 - v(vcm) + v(ibias)
lcmc shiftc xint.xota.cmc 1e6

* loop probes inside the feedback and cmfb capacitors (their series resistor is opened)
* the cmfb probes use instance names inside the ota, so an extracted ota must keep or map them
vdmp xint.xcfp.1 xint.sump dc 0 ac 0
vdmn xint.xcfn.1 xint.sumn dc 0 ac 0
idmp 0 xint.sump dc 0 ac 0
idmn 0 xint.sumn dc 0 ac 0
vcmp xint.xota.xccp.1 xint.xota.cmc dc 0 ac 0
vcmn xint.xota.xccn.1 xint.xota.cmc dc 0 ac 0
vcsp xint.xota.xcsp.1 xint.xota.sharep dc 0 ac 0
vcsn xint.xota.xcsn.1 xint.xota.sharen dc 0 ac 0
icm 0 xint.xota.cmc dc 0 ac 0

* starting point for the operating point, which fails at ss_cold without it
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xint.sump)={vdd/4} v(xint.sumn)={vdd/4} v(ibias)=0.45

.control
set num_threads=1
* floating plates in the held networks need a dc path
option rshunt=1e10
alter r.xint.xcfp.r1 resistance = 1e15
alter r.xint.xcfn.r1 resistance = 1e15
alter r.xint.xota.xccp.r1 resistance = 1e15
alter r.xint.xota.xccn.r1 resistance = 1e15
alter r.xint.xota.xcsp.r1 resistance = 1e15
alter r.xint.xota.xcsn.r1 resistance = 1e15

op
let vd = v(vdd)
set supply = "$&vd"
let idd = -i(vdd)*1e6
echo "ota_ua = $&idd"

set worst_gain = 1e3
set worst_pm = 1e3
set worst_cm = 1e3
set worst_ugf = 1e6
foreach net 1 2
  if $net = 2
    alter vph1 dc = 0
    alter vph1d dc = 0
    alter vph1b dc = $supply
    alter vph1db dc = $supply
    alter vph2 dc = $supply
    alter vph2d dc = $supply
    alter vph2b dc = 0
    alter vph2db dc = 0
  end

  * differential probes, voltage then current
  alter vdmp ac = 0.5
  alter vdmn ac = -0.5
  ac dec 20 10 10g
  set dmv = $curplot
  let dv = v(xint.sump) - v(xint.sumn)
  let di = i(vdmp) - i(vdmn)
  let gota = (v(outp) - v(outn))/dv
  alter vdmp ac = 0
  alter vdmn ac = 0
  alter idmp ac = 0.5
  alter idmn ac = -0.5
  ac dec 20 10 10g
  set dmi = $curplot
  let dv = v(xint.sump) - v(xint.sumn)
  let di = i(vdmp) - i(vdmn)
  alter idmp ac = 0
  alter idmn ac = 0

  * common-mode probes, the charge capacitors only in the hold network
  alter vcmp ac = 1
  alter vcmn ac = 1
  if $net = 1
    alter vcsp ac = 1
    alter vcsn ac = 1
  end
  ac dec 20 10 10g
  set cmv = $curplot
  let cv = v(xint.xota.cmc)
  let ci = i(vcmp) + i(vcmn) + i(vcsp) + i(vcsn)
  alter vcmp ac = 0
  alter vcmn ac = 0
  alter vcsp ac = 0
  alter vcsn ac = 0
  alter icm ac = 1
  ac dec 20 10 10g
  let cv = v(xint.xota.cmc)
  let ci = i(vcmp) + i(vcmn) + i(vcsp) + i(vcsn)
  alter icm ac = 0

  * loop gains from both injections
  let sd = 2*({$dmi}.di*{$dmv}.dv - {$dmv}.di*{$dmi}.dv) + {$dmv}.dv + {$dmi}.di
  let tdm = -sd/(1 + sd)
  let sc = 2*(ci*{$cmv}.cv - {$cmv}.ci*cv) + {$cmv}.cv + ci
  let tcm = -sc/(1 + sc)
  let tdm_db = db(tdm)
  let tdm_ph = ph(tdm)*180/pi
  let tcm_db = db(tcm)
  let tcm_ph = ph(tcm)*180/pi
  let gain = db({$dmv}.gota[0])

  let ugf = -1
  let cmugf = -1
  meas ac ugf when tdm_db=0 fall=1 from=100k
  meas ac cmugf when tcm_db=0 fall=1 from=100k
  if ugf < 0
    echo "error: no differential crossover in the $net network"
    quit 1
  end
  if cmugf < 0
    echo "error: no common-mode crossover in the $net network"
    quit 1
  end
  meas ac phase find tdm_ph at=ugf
  meas ac cmphase find tcm_ph at=cmugf
  let pm = 180 + phase
  let cmpm = 180 + cmphase
  let ugf_mhz = ugf/1e6
  let cmugf_mhz = cmugf/1e6
  echo "$net network: gain $&gain dB, ugf $&ugf_mhz MHz, pm $&pm deg, cm ugf $&cmugf_mhz MHz, cm pm $&cmpm deg"
  if gain < $worst_gain
    set worst_gain = "$&gain"
  end
  if pm < $worst_pm
    set worst_pm = "$&pm"
  end
  if cmpm < $worst_cm
    set worst_cm = "$&cmpm"
  end
  if ugf_mhz < $worst_ugf
    set worst_ugf = "$&ugf_mhz"
  end
end

echo "gain_db = $worst_gain"
echo "pm_deg = $worst_pm"
echo "cm_pm_deg = $worst_cm"
echo "ugf_mhz = $worst_ugf"
.endc
.end
