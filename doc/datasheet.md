# Spandel datasheet

Spandel converts a differential input about vdd/2 into a 3-bit code at 2.816 MHz, for decimation
to a 22 kHz band at an oversampling ratio of 64. Full scale is +-vdd differential (each input
spans vss to vdd), and the code k (0 to 7) stands for (2k - 7)/7 of full scale. Full scale, the
thresholds and the loop gain all follow the supply, so the converter is ratiometric.

## Ports

| port | direction | description |
|---|---|---|
| vinp, vinn | in | differential input, common mode vdd/2 |
| clk | in | 2.816 MHz clock |
| en | in | high to convert, low for power-down |
| ibias | in | 10 uA bias current, sunk by the IP |
| code[2:0] | out | output code, registered at the falling edge of clk_logic |
| valid | out | high once the integrators have been released for two cycles |
| vdd, vss | supply | 1.08 to 1.32 V |

## Operation

Both integrators sample in ph1 and integrate in ph2. The comparators decide when ph2 ends, their
SR latches hold the decision through the next ph2, and the same code drives DAC2 directly and
DAC1 through a barrel rotator whose pointer advances by the previous code modulo 7 every cycle.
While en is low the clock is stopped, every bias is off and the logic is held clear. When en
rises, it is retimed on a falling clk edge, the logic synchronises it on clk_logic, releases the
integrators from reset on the third rising edge and raises valid two edges later.

| parameter | value |
|---|---|
| unit capacitor Cu | 200 fF cap_cmim |
| Cs1, Cf1 | 7 Cu, 28 Cu |
| Cs2, Cf2 | 14 Cu, 14 Cu |
| DAC | 7 unit pairs into each integrator, rail-switched bottom plates |
| LSB | vdd/14 differential (85.7 mV at 1.2 V) |
| OTA input common mode vcmi | vdd/4 |
| output common mode VCM | vdd/2 |

## Changes from the 5 V design

| published (5 V) | Spandel (1.2 V) | reason |
|---|---|---|
| poly capacitors | MIM capacitors, 200 fF unit | the kit's matched capacitor |
| diffused-resistor ladder across the 1 to 4 V window | rppd ladder, taps at vdd/2 +- j LSB/2 | the window is gone; thresholds sit inside int2's measured swing |
| Cf1 = 12 Cu | Cf1 = 28 Cu, Cs2 = 14 Cu, Cf2 = 14 Cu | fitted to the OTA swings at ss_cold (doc/loop_fit.md) |
| integrator common mode at mid-window | summing nodes at vdd/4, outputs at vdd/2 | room for the PMOS input pair and NMOS summing switches |
| plain thermometer DAC | data-weighted averaging on DAC1 | unit mismatch limits a plain DAC to 64 to 70 dB |
| comparator on the ladder tap | charge-domain threshold subtraction | the preamp decides near balance at its own common mode |

## Results

The rows and their figures are in the README's table, each with the run that made it. All come
from the schematic (transistor netlists with estimated wire loads) or from the loop model fed by
block simulations of the schematic; nothing is extracted yet.

![whole circuit at tt, dcin 0.5](plots/dc_run.png)

The whole circuit at tt with a DC input of 0.5 FS (dc bench, schematic): the integrators are
released about 1.2 us after en, valid follows two cycles later, and the codes settle between 4
and 7 with a triangle-weighted mean of 0.4987 against 0.5. The settled y1, sampled at the end of
each ph2, stays within 0.38 V; the spikes to about 0.57 V are the charge steps at the start of
ph2, before the OTA has settled.

![model spectrum](plots/model_spectrum.png)

The loop model with ideal blocks at -6 dBFS and 2.62 kHz, 2^16 cycles at tt. The second-order
shaping rises at 40 dB a decade above the band; the in-band floor is set by kT/C (12 kT/Cs1).
With the DAC units and thresholds of ten mismatch draws at each corner the model gives at least
83.97 dB.

Both plots are written by benches/plots.py from a dc run folder (`python3 benches/plots.py
build/signoff/spandel/spec/dc/tt_dcin_0.5 doc/plots`).

## Limits of this revision

| item | state |
|---|---|
| power-down current | 0.520 uA at ff_hot against 1 uA (pd bench, schematic with the extracted OTA, 0c27904), see doc/power_down.md |
| OTA1 slew rate | about 18 V/us differential (read off the int1_step waveform at tt) against the 40 V/us design target; settling still meets its row |
| OTA gain | 52 to 55 dB at mid-swing against the 60 dB design target; every row of 50 dB is met |
| int2 margin | 63.7 degrees in the ph1 hold network at ss_cold, above the 60 degree row and below the 70 degree design target; the dummy load on y2 in ph1 is not fitted |
| layout | only the OTA with its CMFB is drawn and extracted (doc/layout.md); every other block is simulated as its schematic |
| model | DAC units, thresholds and kT/C only; finite gain, settling and OTA noise are not modelled yet |
