# OTA output range lost at 85 C and 1.08 V

The first OTA's 50 dB output range in its feedback was +-0.470 V differential at ss_cold, and the
gain fit used that figure. At the crossings of the ranges it was much narrower (ota_swing bench,
schematic, before the fix):

| condition | 50 dB range | gain at mid-swing |
|---|---|---|
| ss, 85 C, 1.08 V | +-0.181 V | 50.4 dB |
| tt, 85 C, 1.08 V | +-0.230 V | 50.7 dB |
| ff, 85 C, 1.08 V | +-0.275 V | 51.0 dB |
| ss, -40 C, 1.08 V (ss_cold) | +-0.470 V | 53.6 dB |

With the fitted Cf1 = 28 Cu the first integrator peaks at 0.347 V, so at the hot, low-supply
crossings y1 ran where the gain was 42.5 dB.

## Cause

Three things added up at 85 C, where every saturation voltage of the weak-inversion stack grows with
the thermal voltage (0.174 V for the sinks against 0.118 V at -40 C):

- The gain at mid-swing was only 0.4 dB above the limit. The NMOS side set the output resistance,
  with 2 um sinks carrying 70 uA and 1 um cascodes at a gm/gds of 19, so any move off mid-swing
  took the gain below 50 dB.
- The cascode gate came from a 0.5/1 um diode in strong inversion, which put the folding node
  75 to 90 mV above the sinks' saturation voltage at every corner. That margin was taken from the
  cascode's own headroom.
- The PMOS sources delivered about 9 % less than the sinks' share on vbn, so the CMFB held the
  output common mode 30 mV below VCM (0.510 V against 0.540 V) and the NMOS side, which was already
  the short one, lost another 30 mV.

## Fix

- The folding sinks and the mirrors that bias them are 4 um long (gain at mid-swing 52.4 dB at
  ss, 85 C, 1.08 V). The CMFB sinks stay short, at 16/2 um. A first attempt with 40/4 um CMFB
  sinks put 320 um2 of gate on the CMFB node against 200 fF sense capacitors, so the output common
  mode rose 0.35 V during the int1_step step and settling took 169 ns at tt.
- The NMOS cascode gate comes from a replica: a 14/4 um copy of the sinks that could carry 7 uA is
  fed about 5 uA through a diode-connected cascode of 1.5/1 um. The replica sits at the knee of its
  own curve, and the folding node follows the sinks' saturation voltage at 42 to 50 mV above it
  (0.159 V at ss_cold, 0.197 V at tt, 0.216 V at ss and ff, 85 C, 1.08 V).
- The input pair is 80/0.5 um, the PMOS cascodes 60/0.3 um, and the vcasp diode puts the output
  sources 50 mV past saturation. The CMFB sink width places the output common mode at 0.542 V for
  VCM = 0.540 V at ss, 85 C, 1.08 V.
- The cell drives a 300 fF capacitor on each output. In the hold network the second integrator
  drives almost no load. Without the capacitors the crossover there is 123 MHz and the phase margin
  of int2_ac 62 degrees at ss_cold; with them it is 83 MHz and 71 degrees.

The ota_swing bench now measures both integrators in one run. The worst condition is ss, 85 C,
1.08 V, with +-0.379 V for OTA1 and +-0.472 V for OTA2 on the extracted OTA (+-0.379 V and
+-0.478 V on the schematic). At the other crossings and corners the extracted ranges are +-0.381
to +-0.775 V and +-0.473 to +-0.856 V. model/swing_worst.toml holds the worst pair, and
model/fit_gains.py refits to it: Cf1 = 36 Cu, Cs2 = 18 Cu, Cf2 = 14 Cu and LSB = vdd/14, with the
y1 peak at 0.270 V inside the +-0.279 V window (doc/loop_fit.md).
