# Spandel datasheet

Spandel is a second-order switched-capacitor sigma-delta modulator with an 8-level (3-bit) flash
quantizer, built on sg13_lv devices of the IHP SG13G2 PDK for a 1.2 V supply. It converts a
differential input about vdd/2 into a 3-bit code at 2.816 MHz, which a decimation filter reduces
to a 22 kHz band at an oversampling ratio of 64. Full scale is +-vdd differential, so each input
spans vss to vdd, and code k (0 to 7) stands for (2k - 7)/7 of full scale. Full scale, the
thresholds and the loop gain all follow the supply, so the converter is ratiometric.

The loop is the one of "Design and Simulation of a Second Order Sigma-Delta Modulator with 14-bit
Resolution" (Fig. 1, Table 1). Two delaying integrators have gains in whole multiples of one
200 fF unit capacitor, seven comparators sit on a resistor ladder, and a thermometer DAC of seven
unit capacitor pairs feeds each integrator. The 1 to 4 V integrator window of that 5 V design
does not exist at 1.2 V. An rppd ladder therefore places the seven thresholds inside the second
integrator's measured output range, and the integrator gains are re-fitted to the narrowest ranges
that the OTA benches measure over the corners and the crossings of the supply and temperature
ranges. DAC1 is driven through data-weighted averaging.

```
 vinp,vinn -->[ int1 ]--y1-->[ int2 ]--y2-->[ quantizer: ladder + 7 comparators ]--therm[6:0]--+
               ^  ota+cmfb    ^  ota+cmfb                                                       |
               |              +------[ dac2 ]<---- therm ------------------------------------------+
               +-----[ dac1 ]<--[ rotator ]<---- therm, ptr[2:0] <--[ spandel_ctrl ]<-------------+
 clk --[ clkgen ]-- ph1 ph1d ph2 ph2d lat clk_logic          spandel_ctrl --> code[2:0], valid
 ibias, en --[ bias ]-- OTA and comparator biases, power-down
```

Every figure below names its source and the run that made it (see Runs at the end). "Extracted"
is the first integrator's OTA as drawn and extracted (capacitance only) inside the schematic of the
rest. "Schematic" is the transistor netlist with junction areas and estimated wire loads. "Model"
is the loop model of model/loop.py fed by block simulations at the same corner and draw. The two
OTAs are instances of one cell, so every bench that holds an OTA simulates the extracted netlist
in both integrators.

## Ports

| port | direction | description |
|---|---|---|
| vinp, vinn | in | differential input, common mode vdd/2 |
| clk | in | 2.816 MHz clock |
| en | in | high to convert, low for power-down, and held low until vdd is within its operating range |
| ibias | in | 10 uA bias current, sunk by the IP |
| code[2:0] | out | number of ones in the quantizer's thermometer code, registered |
| valid | out | high once the integrators have run two cycles after their release |
| vdd, vss | supply | one supply for the analog core and the logic |

## Operating conditions

| parameter | value |
|---|---|
| supply vdd | 1.08 to 1.32 V, 1.2 V nominal |
| temperature | -40 to 85 C |
| clock | 2.816 MHz (355.1 ns period), 50 % duty, 0.5 ns edges through 50 Ohm in the benches |
| bias current into ibias | 10 uA |
| input common mode | vdd/2 |
| full scale | +-vdd differential |
| corners | tt (27 C, 1.2 V), ss_cold (ss, -40 C, 1.08 V, wcs passives), ff_hot (ff, 85 C, 1.32 V, bcs passives) |

## Operation

Both integrators sample in ph1 and integrate in ph2. In ph1, int1 samples the input on the bottom
plates of Cs1 (opened late by ph1d), int2 samples y1 on Cs2, and each DAC pair's bottom plates are
shorted together and held at VCM. In ph2 the sampled charges and the DAC charges are moved onto Cf1 and Cf2. The
comparators' input capacitors hold their ladder taps in ph1 and follow y2 through ph2, so each
preamp sees y2 less its own threshold. The comparators decide as lat rises at the end of ph2, and
their SR latches hold the decision through the next ph2. The same thermometer code drives DAC2
directly and DAC1 through a barrel rotator, whose pointer ptr advances by the previous code modulo
7 on every rising edge of clk_logic, early in ph1, before ph1d shorts the DAC pairs.

lat and clk_logic rise behind ph2d, through a guard and a delay stage of the clock generator, so
that the new code and the pointer reach DAC1's drivers only once ph2d has turned them off, and
both fall with clk. A code that changed while the drivers were on released DAC1's plates
mid-swing and pumped common-mode charge into int1's summing nodes every cycle
(doc/failures/dc-summing-common-mode.md). spandel_ctrl registers
the number of ones in the thermometer code on the falling edge of clk_logic, so code[2:0] changes
after the falling edge of clk and is read at the next rising edge. valid is registered on the
rising edge. The first code that counts is the one read at the first rising edge after valid has
risen.

| parameter | value |
|---|---|
| unit capacitor Cu | 200 fF cap_cmim |
| Cs1, Cf1 | 7 Cu, 36 Cu |
| Cs2, Cf2 | 18 Cu, 14 Cu |
| DAC | 7 unit pairs into each integrator, bottom plates switched to vdd and vss |
| LSB | vdd/14 differential (77.1, 85.7 and 94.3 mV at 1.08, 1.2 and 1.32 V) |
| thresholds | (k - 4) LSB for comparator k = 1 to 7 |
| ladder | 28 rppd units of 1 x 4 um under a PMOS header opened by en |
| OTA input common mode vcmi | vdd/4, a ladder tap |
| output common mode VCM | vdd/2, the ladder's middle tap |

The gain fit and its inputs are in doc/loop_fit.md. The ideal loop with these values keeps y1
within 0.270 V and y2 within 0.250 V differential at 1.08 V over a -6 dBFS sine and DC inputs of
-0.5, 0.05 and 0.5 of full scale, against OTA windows of +-0.279 and +-0.372 V.

### Clock phases

| parameter | limit | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|---|
| non-overlap, ph2 falling to ph1 rising (nonoverlap and its crossings) | 3 to 12 ns | 5.41 to 9.20 | 6.51 to 11.81 | 4.51 to 7.29 | schematic | CI abb5fec |
| non-overlap, ph1 falling to ph2 rising (nonoverlap_12 and its crossings) | 3 to 12 ns | 5.31 to 9.04 | 6.40 to 11.61 | 4.44 to 7.17 | schematic | CI abb5fec |
| ph1d behind ph1 (phase_delay and its crossings) | 1 to 4 ns | 1.90 to 3.16 | 2.16 to 3.82 | 1.65 to 2.63 | schematic | CI abb5fec |
| ph2d falling to the first of lat and clk_logic rising (code_after_ph2d and its crossings, project) | at least 1 ns | 1.69 to 2.95 | 2.06 to 3.85 | 1.39 to 2.29 | schematic | CI abb5fec |
| ph1 width, corner alone | | 170.4 ns | 167.0 ns | 172.1 ns | schematic | clkgen bench on 3c2dcc9 |

Each range covers the corner and its four crossings of supply and temperature. The clkgen bench
loads each phase with the switch gates that it drives in the modulator, as devices, beside the
wiring loads. The non-overlap is widest at ss, 85 C, 1.08 V (11.81 ns), 0.19 ns inside its limit; the buffers of ph1d and ph1db are a third wider than the other phase buffers for the DAC pairs' vcm switches, which took ph1 falling to ph2 rising to 12.04 ns with the plain buffer.

## Wake-up and power-down

While en is low the clock generator holds every phase low, every bias node is parked on the rail
that turns its mirror off, the ladder header is open, both integrators are held in reset and the
logic's core sits on a ground that en opens. doc/power_down.md gives the state of every block and
its leakage.

en must be held low while the supply rises. The logic has no power-on reset and is cleared only
while en is low, so with en held high through a slow supply ramp valid was seen to rise before the
integrators had been reset.

When en rises, clkgen retimes it on a falling clk edge before it lets the clock through, so the
first phase is whole. spandel_ctrl passes en through a two-flop synchroniser on clk_logic,
releases the integrators (int_rst falls) on the next rising edge and raises valid two edges
later. In reset the summing nodes sit on vcmi and the outputs on VCM, so Cf1 and Cf2 hold
VCM - vcmi at release. The release comes 2.5 to 3.5 clock periods after en (about 0.89 to
1.24 us), depending on the phase of en against clk, and valid two periods after the release.

Common mode at release (design review E16 and E17). The ladder, and with it VCM and vcmi, starts
with en; the dc bench prints vcm_settle_cycles, the clock cycles after en until VCM stays within
1 mV of its final value, and release_cycle, the cycle of the release: 3 cycles and cycle 3 at every corner and DC input in CI abb5fec, so VCM is within 1 mV of its final value by the release. In reset
the OTA outputs are tied to VCM. The switched-capacitor common-mode feedback runs only while the
clock runs, and after the release it halves the output common mode's distance from its settled
value about every cycle, so it is within 1 mV of it after the ten balanced cycles that int1_step
runs before its step (the deck checks this and prints the movement over the step's ph2). Those
first cycles fall inside the 96 codes after valid, and every dc row is met with them. The settled
output common mode sits above VCM by the common-mode feedback's offset: for OTA1 41.1 to 42.1 mV at tt, 33.7 to 34.5 mV at ss_cold and 51.7 to 51.8 mV at ff_hot, for OTA2 61.8 to 62.4, 54.8 to 55.1 and 74.4 to 74.6 mV (y1_cm_mv and y2_cm_mv of the dc bench, CI abb5fec). The ideal loop
with the fitted gains keeps y1 inside OTA1's worst measured range (+-0.413 V at ss, 85 C, 1.08 V)
for DC inputs up to 0.84 FS and inside its window with 50 mV a side to spare up to 0.60 FS
(doc/loop_fit.md, The OTA in the product).

Each integrator's summing nodes have no DC path after the release: in every ph1 the top plates of
Cs and of the DAC are reset to vcmi, and in ph2 they join the summing nodes, which otherwise hold
their charge. Since each DAC pair's bottom plates are held at VCM through ph1, that exchange pulls
the summing nodes' common mode back to vcmi every cycle. The dc bench prints the
summing nodes' common mode at the end of the run and its slope over the last 20 cycles, held by
the summing_cm rows: int1's within 5.5 to 6.4 mV of vcmi at tt, 0.4 to 3.3 mV at ss_cold and 7.3 to 8.9 mV at ff_hot, int2's within 12.8 to 13.4, 3.2 to 6.7 and 18.2 to 18.7 mV, each moving by at most 0.0072 mV a cycle (CI abb5fec), against 50 mV and 0.2 mV a cycle.

![wake-up at tt](plots/wake_up.png)

The wake-up above is the whole circuit at tt with a DC input of 0.5 FS (CI run of abb5fec,
extracted OTA). In that run en rises at the latest phase for the clock gate, 1 ns after a falling
clk edge, so valid rises 1.956 us after en, two periods after the release. The integrators leave
the reset state at release, and with 0.5 FS at the input y1 and y2 take a few cycles to reach
their operating range. Those cycles count among the 96 codes after valid, at the low end of the
triangle weights.

| parameter | limit | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|---|
| en to valid, worst of three en phases (wake) | at most 5 us | 1.956 | 1.958 | 1.955 | schematic, extracted OTA | CI abb5fec |
| en to valid, stretch row (wake_stretch) | at most 2 us | 1.956 | 1.958 | 1.955 | schematic, extracted OTA | CI abb5fec |
| power while converting (power), logic as standard cells | at most 0.9 mW | 0.549 | | | schematic, extracted OTA | CI abb5fec |
| power-down current (pd_current), ladder and bench bias open | at most 1 uA | | | not measured: the run stopped at 1.314 us on a time step too small (signoff/pending); 0.523 (logic 0.083) on the circuit of CI 5fbe461 | schematic, extracted OTA | CI abb5fec, CI 5fbe461 |

## Specification rows

Each figure is the worst at its corner over the mismatch draws, DC inputs or crossings that the
row names, from the CI run of abb5fec unless the run column says otherwise. Rows marked "project"
are this design's own and hold the short benches at the crossings of the supply and temperature
ranges (temp -40 and 85 C, vdd 1.08 and 1.32 V, at every corner). The ota_extracted runs on
f0e1936 give the same figures as the CI run for every OTA row, to the digits shown.

| row | limit | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|---|
| ota1_gain | at least 50 dB | 55.88 | 56.61 | 55.66 | extracted | CI abb5fec |
| ota1_pm, worse of the ph1 and ph2 networks | at least 60 deg | 84.2 | 83.4 | 81.9 | extracted | CI abb5fec |
| ota1_cm_pm | at least 45 deg | 94.4 | 96.3 | 94.0 | extracted | CI abb5fec |
| ota2_pm | at least 60 deg | 70.3 | 72.8 | 69.1 | extracted | CI abb5fec |
| ota2_cm_pm | at least 45 deg | 89.5 | 85.6 | 90.5 | extracted | CI abb5fec |
| int1_settle, 8/7 FS step to 0.05 % | at most 150 ns | 55.4 | 60.0 | 55.6 | extracted | CI abb5fec |
| the six rows above at the crossings (project) | as above | gain 53.71, pm 83.3, ota2 pm 69.7, settle 64.7 ns | gain 53.50, pm 83.4, ota2 pm 70.4, settle 74.1 ns | gain 53.94, pm 81.9, ota2 pm 69.1, settle 56.6 ns | extracted | CI abb5fec |
| ota1_swing at 1.2 V, 1.08 V and 1.32 V, both temperatures (project) | at least 0.400, 0.370 and 0.430 V | 0.607, 0.414, 0.635 | 0.600, 0.413, 0.633 | 0.641, 0.417, 0.641 | extracted | CI abb5fec |
| ota2_swing at 1.2 V, 1.08 V and 1.32 V, both temperatures (project) | at least 0.378, 0.350 and 0.406 V | 0.670, 0.489, 0.705 | 0.651, 0.488, 0.700 | 0.712, 0.493, 0.712 | extracted | CI abb5fec |
| ota_alone_gain, signoff/ota.toml | at least 50 dB | | | 55.54 (worst of the three corners) | extracted OTA alone | CI abb5fec |
| thr1 to thr7, worst mean +- 3 sigma of 30 draws | within +-0.25 LSB | | | 0.118 (thr5; worst of the three corners) | schematic | CI abb5fec |
| quantizer_undecided, 30 draws (project) | 0 | 0 | 0 | 0 | schematic | CI abb5fec |
| threshold_memory, prior decision 2 LSB away (project) | at most 0.05 LSB | 0.002 | 0.035 | 0 | schematic | CI abb5fec |
| switch_settle and its crossings, slowest group to 14 bits (project) | at most 100 ns | 51.7 (102.2 at -40 C, 1.08 V): missed | 164.8: missed, the DAC pairs' vcm hold (signoff/pending) | 52.8 (53.6) | schematic | CI abb5fec |
| function_tt, dcin -0.5, 0.05 and 0.5 FS | at most 1 %FS | 0.085 | | | schematic, extracted OTA | CI abb5fec |
| dc_error, the same three inputs | at most 1 %FS | 0.085 | 0.049 | 0.122 | schematic, extracted OTA | CI abb5fec |
| model_match, the same three inputs against the full loop model on block decks at the same corner | at most 0.5 %FS | 0.061 | 0.097 | 0.097 | schematic, extracted OTA, against the model | CI abb5fec |
| dwa, DAC1 against the reference rotation (project) | 0 cycles | 0 | 0 | 0 | schematic, extracted OTA | CI abb5fec |
| summing_cm1 and summing_cm2, summing nodes from vcmi at the end of the run (project) | at most 50 mV | 6.4, 13.4 | 3.3, 6.7 | 8.9, 18.7 | schematic, extracted OTA | CI abb5fec |
| their drift rows, over the last 20 cycles (project) | at most 0.2 mV a cycle | 0.0014, 0.0009 | 0.0028, 0.0072 | 0.0040, 0.0046 | schematic, extracted OTA | CI abb5fec |
| logic_bench, RTL and synthesised cells in Icarus | 0 failures | 0 | | | Icarus, 4384 checks each | CI abb5fec |
| logic_reset | 0 unknown outputs | 0 | | | Icarus | CI abb5fec |
| flow_violations | 0 | 0 | | | OpenROAD | CI abb5fec |
| setup_slack, worse of the slow and fast Liberty corners, 5 % derate | at least 0 ns | 49.24 | | | OpenROAD | CI abb5fec |
| hold_slack, worse of the slow and fast Liberty corners, 5 % derate | at least 0 ns | 0.109 | | | OpenROAD | CI abb5fec |

The wake, power and power-down rows are in the previous section and the clock rows under Clock
phases. The logic and flow rows have no corners. The flow takes its own Liberty corners (slow at
1.08 V and 125 C, fast at 1.32 V and -40 C) and reports 0 slew, capacitance, fanout and antenna
violations at both. The dc rows come from whole-circuit runs without mismatch. Mismatch enters
the thresholds (30 draws) and the model (10 draws).

Outside CI the whole circuit also ran (run crossings, doc/crossings.md, on 3c2dcc9, the circuit
of this revision) at ss, 85 C, 1.08 V over the three DC inputs (worst 0.073 %FS, model_match
0.073 %FS, valid at 1.958 us, summing nodes within 8.4 mV of vcmi), at ff, -40 C, 1.32 V with
-0.3 FS (0.068 %FS, summing nodes within 18.5 mV) and at tt with a 45 % duty clock of 2 ns edges
through 1 kOhm (0.0073 %FS), and for 420 cycles with 0.05 FS at ss_cold (0.029 %FS over the last
96 codes, summing nodes within 3.3 mV of vcmi, moving by at most 0.004 mV a cycle) and at ss,
85 C, 1.08 V (0.019 %FS, within 7.7 mV, 0.002 mV a cycle), every row met. The shortest bench of
each block at the six crossings of make crossings and the 30-sample threshold cases were not run
again on this revision; doc/crossings.md holds the whole-circuit cases only. CI holds every block
row at the supply and temperature crossings of each corner, but not at the two corners of
passives opposite to the transistors (ss_cold_rc_fast, ff_hot_rc_slow), which were last run on
d6097f3 and earlier commits.

## Loop model rows

The sndr rows are judged on the loop model of model/loop.py (doc/model.md). Each integrator's
charge balance runs through its OTA's swept static curve, int1's ph2 change is scaled by the
settled fraction of a step of the same size, DAC1 and DAC2 carry their measured unit charges with
the rotation on DAC1, the comparators their measured thresholds, ph1 kT/C comes from the measured
Cu and the temperature, and the noise of each OTA with its ph2 switches comes from `.noise`,
folded as the circuit samples it. Every parameter comes from block simulations that the model
bench runs at the same corner and mismatch draw through the netlist with the extracted OTA.
ngspice has no periodic noise analysis and its devices are silent in transient, so the noise terms
are an estimate from `.noise`, which errs high in taking the DAC units' switch noise as fully
correlated with that of Cs1.

| row | limit | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|---|
| sndr, -6 dBFS, worst of 10 draws | at least 78 dB | 81.16 | 81.73 | 80.96 | model, block decks on the schematic with the extracted OTA | CI abb5fec |
| sndr, the 10 draws | | 81.16 to 82.08 | 81.73 to 82.57 | 80.96 to 81.77 | as above | CI abb5fec |
| sndr_stretch (stretch row) | at least 84 dB | missed, 81.16 | missed, 81.73 | missed, 80.96 | as above | CI abb5fec |
| OTA1 noise alone, in band | | -89.9 to -88.9 dBFS | -90.5 to -89.4 dBFS | -89.5 to -88.4 dBFS | as above | CI abb5fec |
| ph1 kT/C alone, in band | | -97.3 to -95.1 dBFS | -97.5 to -95.5 dBFS | -95.9 to -94.9 dBFS | as above | CI abb5fec |
| quantization alone, in band | | -96.1 dBFS | -96.1 dBFS | -96.1 dBFS | model | CI abb5fec |

OTA1's noise is the largest term at every corner, and ph1 kT/C the second. Every other term (OTA
curves, settling, DAC and threshold mismatch, OTA2 noise) adds less than the quantization floor
alone. Without any noise term the draws give 89.2 to 90.8 dB. The noise streams are drawn
independently (design review E1); before that repair the same circuit read about 2 dB lower. The
model_match row, which compares the whole circuit's weighted mean code with this same model on
block decks run at the dc run's corner, is in the table of specification rows.

The stretch row is missed by 2.84 dB at tt, 2.27 dB at ss_cold and 3.04 dB at ff_hot. The larger input pair and output sources of this
revision were the first change tried on the circuit (doc/failures/model-sndr-ota-noise.md). Three
more were recorded as patches and rerun on the repaired model at every corner, none in the
product (doc/model.md, Attempts on the circuit; doc/failures/model-sndr-stretch.md): twice the
unit capacitor with every switch twice as wide (82.56 dB at ff_hot in the worst draw), four
times the input pair's gate area on top of it (83.14 dB, int1_settle 157 ns at ss, 85 C, 1.32 V),
and 1.25 times the OTA currents besides (83.17 dB at ff_hot and 83.52 dB at tt, 0.659 mW,
int1_settle 122.8 ns at its worst ss_cold crossing). A fourth, three times the unit capacitor in
int1 alone with 1.5 times OTA1's current, gives 84.15 dB at ff_hot on the model but settles in
154 ns at ss, 85 C, 1.32 V. The best of the three recorded attempts, 83.17 dB, stands in
signoff/pending.

## First integrator's OTA, schematic and extracted

The OTA (blocks/ota.spice) is a fully differential folded cascode with a PMOS input pair at vcmi,
NMOS folding sinks, a replica-biased NMOS cascode and switched-capacitor common-mode feedback on
cap_cmim. One cell serves both integrators, int2's instance at half the bias current. The input
pair (160/0.75 um) and the output sources (54/2 um) are sized for flicker, which sets the
modulator's in-band noise. The drawing (layout/ota.tcl, doc/layout.md) passes DRC with zero errors
and LVS, and carries 1363 fF of extracted wiring capacitance on 40,563 um2 (run ota_f0e1936,
`signoff run signoff/ota.toml`).

The table gives the same benches on the schematic OTA (run ota_schematic) and on the extracted
OTA (run ota_extracted), at each corner, both on f0e1936. The OTA's schematic lost its wire loads
when it was drawn, so its figures carry no wiring capacitance on the OTA's own nodes. Each gain
and margin is taken in the integrator's own feedback networks, and the worse of the ph1 and ph2
networks is given.

| figure | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted |
|---|---|---|---|---|---|---|
| OTA1 supply current (uA) | 168.2 | 168.2 | 151.6 | 151.6 | 179.2 | 179.3 |
| OTA1 gain in int1 (dB) | 55.88 | 55.88 | 56.61 | 56.61 | 55.66 | 55.66 |
| int1 phase margin (deg) | 87.0 | 84.2 | 87.4 | 83.4 | 84.9 | 81.9 |
| int1 common-mode margin (deg) | 92.1 | 94.4 | 94.2 | 96.3 | 91.4 | 94.0 |
| int1 loop crossover (MHz) | 23.8 | 23.1 | 30.7 | 29.4 | 23.0 | 22.2 |
| OTA2 supply current (uA) | 91.9 | 92.0 | 82.1 | 82.1 | 98.9 | 98.9 |
| OTA2 gain in int2 (dB) | 56.69 | 56.69 | 57.73 | 57.73 | 56.33 | 56.33 |
| int2 phase margin (deg) | 74.7 | 70.3 | 77.6 | 72.8 | 73.6 | 69.1 |
| int2 common-mode margin (deg) | 87.7 | 89.5 | 84.2 | 85.6 | 88.3 | 90.5 |
| int2 loop crossover (MHz) | 10.7 | 10.3 | 11.2 | 10.8 | 10.7 | 10.2 |
| int1 settling, 8/7 FS step to 0.05 % (ns; step_schematic on 72bdf19, CI abb5fec) | 62.7 | 55.4 | 68.3 | 60.0 | 60.1 | 55.6 |
| OTA1 50 dB range (V differential) | 0.607 | 0.607 | 0.600 | 0.600 | 0.642 | 0.641 |
| OTA2 50 dB range (V differential) | 0.670 | 0.670 | 0.651 | 0.651 | 0.712 | 0.712 |
| OTA alone, 2 pF a side: gain (dB), unity gain (MHz) | | 55.80, 45.7 | | 56.56, 53.4 | | 55.54, 43.1 |

Over the three corners and the four crossings of each, the worst figures are these.

| figure | schematic | extracted | where |
|---|---|---|---|
| OTA1 gain in int1 (dB) | 53.50 | 53.50 | ss, 85 C, 1.08 V |
| int1 phase margin (deg) | 84.9 | 81.9 | ff_hot |
| int2 phase margin (deg) | 73.6 | 69.1 | ff_hot |
| int1 settling (ns; step_schematic, CI abb5fec) | 78.3 | 74.1 | ss, 85 C, 1.08 V |
| OTA1 50 dB range at 1.08 V (V) | 0.413 | 0.413 | ss, 85 C, 1.08 V |
| OTA2 50 dB range at 1.08 V (V) | 0.488 | 0.488 | ss, 85 C, 1.08 V |

The drawn wiring costs the int2 loop about 4.5 degrees of margin and the int1 loop 3 to 4
degrees. The gain and the ranges move by less than 0.01 dB and 1 mV. The extracted step settles 4.5 to 8.4 ns sooner than the schematic one at the corners and 4.2 ns sooner at the worst crossing; the runs here do not separate the cause. The step's
figures come from int1_step as it now runs (design review E5): twenty balanced cycles after the
release, the output common mode checked to move by less than 0.1 mV a cycle before the input
moves. The earlier deck released reset while the common mode still moved, and its extracted steps
read 8 to 18 ns sooner than the schematic ones (doc/failures/int1-step-common-mode-check.md).

![OTA layout](plots/ota_layout.png)

## Dynamic range

![SNDR against input level](plots/sweep_sndr.png)

![spectrum at -6 dBFS](plots/sweep_spectrum.png)

The curve and the spectrum are the loop model with every term at ff_hot, the corner with the
lowest worst draw, on the block decks of its nominal sample (run sweep: `make sweep`,
doc/sweep.md, on 3c2dcc9, the repaired model with independent noise streams). The nominal sample
gives 81.3 dB at -6 dBFS and a peak of 86.5 dB at -0.75 dBFS. SNDR falls to 63.2 dB at 0 dBFS,
so the loop overloads between -0.25 and 0 dBFS, and it crosses 0 dB at 87.7 dB below full scale,
which is the dynamic range on the model. The noise shaping rises
at 40 dB a decade above the 22 kHz band.

## Whole-circuit run

![whole circuit at tt, dcin 0.5](plots/dc_run.png)

The whole circuit at tt with a DC input of 0.5 FS (CI run of abb5fec, extracted OTA). The codes
settle between 4 and 7, and the triangle-weighted mean of the 96 codes after valid is 0.49927
against 0.5 (0.073 %FS). The full loop model on block decks at the same corner gives 0.49903, so
the model error is 0.024 %FS. The settled y1 and y2, sampled 2 ns before each ph2 opens, stay
within 0.295 and 0.266 V differential. The larger excursions, up to 0.447 V on y1 and 0.330 V on
y2, are the charge steps at the start of ph2, before the OTA has settled. DAC1's inputs matched
the reference rotation in all 115 cycles after release. The run took 1187 CPU s with its block
decks, for 43,260 time points on 870 transistors.

## Changes from the published 5 V design

The published design is described in "Design and Simulation of a Second Order Sigma-Delta
Modulator with 14-bit Resolution". Spandel keeps its loop, its 0.2 pF unit, its 2.816 MHz clock,
its oversampling ratio of 64, its folded-cascode OTA with switched-capacitor common-mode feedback
and its seven-unit capacitor DAC. What changed, and why, is listed here.

| item | published, 5 V | Spandel, 1.2 V | reason |
|---|---|---|---|
| integrator swing | The OTA output range is set at 60 % of the supply, 1 to 4 V (Section II, Table 2), and the OTA reaches 0.8 to 4.2 V (Section III.1, Table 3). | Each OTA's range is measured in its own integrator feedback as the output span over which its gain stays above 50 dB. The worst is +-0.379 V differential for OTA1 and +-0.472 V for OTA2, at ss, 85 C, 1.08 V (extracted). | A folded cascode at 1.08 V and 85 C keeps about 0.19 V a side of 50 dB range (design review D1), so no fixed fraction of the supply holds and the range is measured at every corner and crossing. |
| ladder | A string of 12 diffused resistors, whose reference voltages are moved inside the integrator output range (Section II, Fig. 2, and Section III.2, Fig. 11). | 28 rppd units under a PMOS header, taps at vdd/2 +- j LSB/2 with LSB = vdd/14, and vcm and vcmi from the same string. The outer thresholds sit at +-0.231 V at 1.08 V, inside OTA2's +-0.372 V window. | rppd is the kit's matched resistor. The header opens the ladder in power-down. The finest LSB of 80 to 100 mV at 1.2 V with an even divider keeps vcmi a tap. |
| gain fit | C1 = C2 = 7 Cu and C3 = 12 Cu in the first integrator, C4 = 9 Cu, C5 = 7 Cu and C6 = 6 Cu in the second (Section II, Table 1). | Cs1 = 7 Cu, Cf1 = 36 Cu, Cs2 = 18 Cu and Cf2 = 14 Cu, with seven 1 Cu DAC units on each integrator. | With Cf1 = 12 Cu int1 leaves its range at ss_cold and the mean code settles 7 %FS low (design review R1). The fit (model/fit_gains.py, doc/loop_fit.md) keeps the (1 - z^-1)^2 noise transfer for the quantizer gain of the vdd/14 LSB and takes the smallest even Cf1 that holds y1 within OTA1's worst range less 50 mV a side. |
| input common mode | The OTA works about a 2.5 V common mode at mid-supply (Section III.1, equation (4)), with 1.5 to 3.5 V of input range required (Table 3). | The summing nodes sit at vcmi = vdd/4 and the outputs at VCM = vdd/2. The input pair is PMOS. Reset ties the summing nodes to vcmi and the outputs to VCM. | At ss_cold an NMOS pair at vdd/2 keeps at most 0.16 V for its tail, and a 2/4 um transmission gate at mid-rail measures 47.6 kOhm (design review R3). At vdd/4 a PMOS pair keeps room for its tail, and the summing-node switches are single NMOS with full gate drive. |
| DAC linearity | Seven 0.2 pF units driven straight from the comparators, so that only capacitor mismatch remains (Section III.3, Fig. 13), against a 0.5 LSB limit (Table 2). | DAC1 is driven through a transmission-gate barrel rotator whose pointer advances by the code modulo 7 every cycle (data-weighted averaging). DAC2 takes the plain code, since int1's gain shapes its errors. | With 0.087 % unit mismatch drawn on both DACs, the loop model with ph1 kT/C and no OTA terms gives 69.79 dB at -6 dBFS in the worst of 10 draws with a plain DAC1, and 86.04 dB with rotation (run loop_budget), against the 78 dB row. |
| switches and clock | Two non-overlapping phases with delayed copies against charge injection, 17 ns of non-overlap and 5 ns of delay (Section III.4, Fig. 14 and 15). The switches are not sized there. | The same phase scheme, with 3 to 12 ns of non-overlap and 1 to 4 ns of delay. Input sampling on the bottom plates through 14/28 um transmission gates, single NMOS switches at vcmi, DAC plates switched by single devices at the rails with one transmission gate shorting each pair. Every switch group but the DAC pairs' vcm hold settles to 14 bits within 100 ns. | At 1.08 V, slow and cold, a transmission gate at mid-rail has little gate drive (design review R4 and D7), so each group is sized by the switches bench. The slowest group that meets the rule, the CMFB precharge, takes 82.0 ns at ss_cold; the DAC pairs' vcm hold takes 164.8 ns there and misses it (schematic, CI abb5fec, signoff/pending). |
| comparator | A comparator against a reference pair, D flip-flops after it and a thermal encoder in gates (Section III.2, Fig. 9, equation (7)). | Input capacitors subtract the tap pair in charge, the preamp stores its own offset, a dynamic latch decides and a NOR SR latch holds the decision through the DAC phase. The logic counts the ones. | A differential-difference preamp at comparators 1 and 7 runs in weak inversion at 1.08 V and its threshold follows the tail mismatch (design review R2). |

For comparison, the published OTA has 60 dB of gain, 89 degrees of phase margin and 45 V/us of
slew into 10 pF at 4 mW (Section III.1, Table 3). Spandel's OTA1 has 54.4 to 55.4 dB in its
integrator feedback at the corners (extracted) and draws 148 to 177 uA. Its slew rate has not
been measured.

## Limits of this revision

| item | state |
|---|---|
| noise | ngspice has no periodic noise analysis and its devices are silent in transient. The OTA and ph2 switch noise in the loop model is an estimate from `.noise`, folded as sampled (doc/model.md). |
| stretch SNDR | the 84 dB stretch row is missed at every corner on the model (80.96 dB at ff_hot in the worst draw, CI abb5fec). Three recorded attempts on the repaired model miss, the best at 83.17 dB at ff_hot and 0.659 mW; a fourth meets 84 dB on the model and misses int1_settle (doc/failures/model-sndr-stretch.md, signoff/pending sndr_stretch). |
| layout | only the OTA with its CMFB is drawn and extracted. Every other block is simulated as its schematic with estimated wire loads, and the logic in the power and pd runs is the synthesised netlist without wiring. |
| CPU time | one dc run at ss_cold took 1250 to 1309 CPU s with its block decks in CI abb5fec, against its budget of 600, and that CI run 57 minutes on 8 cores against 45 (doc/cpu.md, signoff/pending cpu_budget) |
| crossings | the block benches at the two corners of passives opposite to the transistors and the 30-sample threshold cases of make crossings were not run on this revision (doc/crossings.md) |
| int2 margin | 69.1 degrees at ff_hot (extracted), 9 degrees above the 60 degree row and about 4.5 degrees below the schematic. The dummy load on y2 in ph1 (design review R12) is not fitted. |
| OTA slew | not measured on its own. int1_settle includes slewing and meets its row, and the model's settled fraction comes from steps of -5 and +9 DAC units. |
| power-down | run at ff_hot only, without mismatch (doc/power_down.md) |
| incremental mode | the multiplexed incremental mode and its decimation filter are not built |

## Runs

| run | command | commit | source |
|---|---|---|---|
| CI abb5fec | `.ci/run` in a clean clone beside the shared lock with an empty HOME, which runs `make test`, `signoff run signoff/ota.toml` and `signoff run signoff/spandel.toml` SIGNOFF PASS for ota.toml; SIGNOFF FAIL for spandel.toml on switch_settle and its crossings, pd_current (not measured) and the dac_bit_swap fault, whose patch no longer applied; the first two are in signoff/pending and the patch is mended after it | abb5fec | every row of the tables above unless the run column names another, the whole-circuit and wake-up plots |
| step_schematic | `signoff sim signoff/spandel.toml int1_step --schematic --corner C --samples 0 -j 2` for C = tt, ss_cold and ff_hot, each with its four crossings | 72bdf19 (the check of abb5fec compares other cycles and leaves settle_ns as it is) | schematic OTA |
| ota_schematic | `signoff sim signoff/spandel.toml int1_ac int2_ac ota_swing --schematic --corner C --samples 0`, for each corner | f0e1936 | schematic OTA |
| ota_extracted | `signoff sim signoff/spandel.toml B --corner C --samples 0` for each of those benches and corners | f0e1936 | extracted OTA |
| ota_f0e1936 | `signoff run signoff/ota.toml` | f0e1936 | extracted OTA alone, DRC, LVS |
| sweep | `make sweep` (doc/sweep.md) | 3c2dcc9 | model at ff_hot, nominal sample |
| crossings | the five whole-circuit cases of `make crossings` (doc/crossings.md) | 3c2dcc9 | schematic, extracted OTA |
| attempts | the model bench and the rows named in doc/model.md (Attempts on the circuit), each in a worktree with its patch | ba0b26c, 72bdf19 and a3c815b, as named there | model and schematic |
| loop_budget | `python3 benches/loop_budget.py 10` | bb2dfa7 | model at tt, ph1 kT/C, unit mismatch drawn at 0.087 % |

The plots are written by `make plots DC_RUN=...` (benches/plots.py for the whole-circuit and
wake-up curves, benches/layout_plot.py through KLayout for the OTA drawing) and by `make sweep`
for the model's curves.
