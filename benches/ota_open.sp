OTA open-loop gain with integrator loads

vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
ibias vbias ibias 10u
ven en 0 {vdd}
vvcm vcm_s 0 {vdd/2}
rvcm vcm_s vcm 500

* held in the integrating phase
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}

xota inp inn outp outn vcm ph1 ph1b ph2 ph2b ibias en vdd 0 ota

* integrator loads
cloadp outp 0 2p
cloadn outn 0 2p

* differential dc feedback through inductors, the input common mode held at vdd/4
* the input capacitors carry the ac drive once the inductors are open
bfbp shiftp 0 v = {vdd/4} + (v(outn) - v(outp))/2
bfbn shiftn 0 v = {vdd/4} + (v(outp) - v(outn))/2
lfbp shiftp inp 1e6
lfbn shiftn inn 1e6
vinp drivep 0 dc 0 ac 0.5
vinn driven 0 dc 0 ac -0.5
cinp drivep inp 1
cinn driven inn 1

* the cmfb node as the charged capacitors would set it, kept positive because a negative
* cmfb node turns on the ph2 switches to ibias through the share capacitors' nodes
bcmc shiftc 0 v = max((v(outp) + v(outn))/2 - v(vcm) + v(ibias), 0.1)
lcmc shiftc xota.cmc 1e6

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/4} v(inn)={vdd/4} v(ibias)=0.45 v(xota.cmc)=0.3

.control
set num_threads=1
option rshunt=1e10
op
let ota_ua = -i(vdd)*1e6
echo "ota_ua = $&ota_ua"

ac dec 20 10 10g
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_mag = db(gain)
let gain_db = gain_mag[0]
let ugf = -1
meas ac ugf when gain_mag=0 fall=1
if ugf < 0
  echo "error: no unity-gain crossing"
  quit 1
end
let ugf_mhz = ugf/1e6
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
