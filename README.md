# Spandel

Spandel is a second-order switched-capacitor sigma-delta modulator with an 8-level (3-bit) flash
quantizer, designed at transistor level on sg13_lv devices of the IHP SG13G2 open PDK for a 1.2 V
supply. It samples at 2.816 MHz, so a 22 kHz band is oversampled 64 times, and it is meant as the
audio and sensor ADC front end of a microcontroller that runs it in bursts. The loop is the one of
"Design and Simulation of a Second Order Sigma-Delta Modulator with 14-bit Resolution" (Fig. 1,
Table 1): two delaying integrators whose gains are whole multiples of one 200 fF unit capacitor,
seven comparators on a resistor ladder, and a thermometer DAC of seven unit capacitor pairs into
each integrator. The 1 to 4 V integrator window of that 5 V design does not exist at 1.2 V, so an
rppd ladder places the seven thresholds inside the second integrator's measured output swing and
the integrator gains are re-fitted to the narrowest swing that the OTA benches measure over the
corners and the crossings of the supply and temperature ranges (doc/loop_fit.md). DAC1 is driven
through data-weighted averaging. The first integrator's OTA with its CMFB is drawn in Magic
(layout/ota.tcl, doc/layout.md), and every bench that holds an OTA simulates its extracted netlist.

```
 vinp,vinn -->[ int1 ]--y1-->[ int2 ]--y2-->[ quantizer: ladder + 7 comparators ]--therm[6:0]--+
               ^  ota+cmfb    ^  ota+cmfb                                                       |
               |              +------[ dac2 ]<---- therm ------------------------------------------+
               +-----[ dac1 ]<--[ rotator ]<---- therm, ptr[2:0] <--[ spandel_ctrl ]<-------------+
 clk --[ clkgen ]-- ph1 ph1d ph2 ph2d lat clk_logic          spandel_ctrl --> code[2:0], valid
 ibias, en --[ bias ]-- OTA and comparator biases, power-down
```

## Results

The figures below come from the CI run of `signoff run signoff/spandel.toml` on commit d8f0231 in a
clean clone (int1_ac, int2_ac, int1_step, quantizer, model) and from `signoff sim` runs of the same
commit (the crossing rows, clkgen, pd). "Extracted" is the OTA's extracted netlist (C only) inside
the schematic of the rest; "schematic" is the transistor netlist with estimated wire loads; "model"
is the loop model of model/loop.py fed by block simulations. The whole-circuit rows (function_tt,
dc_error, wake, model_match, dwa) and power on this revision had not finished when this was
written; the figures of the previous revision (schematic OTA, Cf1 = 28 Cu) were 0.134 %FS at tt,
1.88 us, 0.21 %FS and 0.50 mW.

| row | limit | tt | ss_cold | ff_hot | source, run |
|---|---|---|---|---|---|
| sndr (10 draws, -6 dBFS) | >= 78 dB | 84.03 | 84.13 | 83.98 | model, CI run |
| sndr_stretch | >= 84 dB | met | met | missed (83.98) | model, CI run |
| thr1 to thr7 (30 draws, worst mean +- 3 sigma) | within +-0.25 LSB | 0.088 | 0.073 | 0.111 | schematic, quantizer, CI run |
| quantizer_undecided (30 draws) | 0 | 0 | 0 | 0 | schematic, quantizer, CI run |
| threshold_memory (own row) | <= 0.05 LSB | 0.002 | | | schematic, quantizer with prior 2 LSB, signoff sim |
| ota1_gain | >= 50 dB | 54.67 | 55.40 | 54.44 | extracted, int1_ac, CI run |
| ota1_pm | >= 60 deg | 87.6 | 80.1 | 85.2 | extracted, int1_ac (worse of ph1 and ph2 networks), CI run |
| ota1_cm_pm | >= 45 deg | 95.7 | 96.3 | 95.0 | extracted, int1_ac, CI run |
| ota2_pm | >= 60 deg | 71.7 | 65.2 | 69.9 | extracted, int2_ac, CI run |
| ota2_cm_pm | >= 45 deg | 90.7 | 91.8 | 92.6 | extracted, int2_ac, CI run |
| int1_settle (8/7 FS step) | <= 150 ns | 67.0 | 75.0 | 62.6 | extracted, int1_step, CI run |
| OTA rows at the 12 crossings (own rows) | as above | worst: gain 52.34 dB, pm 80.1, cm pm 86.3, ota2 pm 65.2, settle 85.3 ns | | | extracted, signoff sim of d8f0231 |
| ota_alone_gain (signoff/ota.toml) | >= 50 dB | 54.59 | 55.35 | 54.31 | extracted OTA alone, ota_open |
| nonoverlap, nonoverlap_12 (and crossings) | 3 to 12 ns | met | met | met | schematic, clkgen, signoff sim |
| phase_delay_crossings (own row) | 1 to 4 ns | | 4.14 at 85 C, 1.08 V (not met) | | schematic, clkgen, signoff sim |
| switch_settle (own row) | <= 100 ns | | 148 (not met) | | schematic, switches, signoff sim before the OTA change |
| pd_current | <= 1 uA | | | run stops (not met) | schematic, pd, signoff sim of d8f0231 |
| logic_bench, logic_reset, flow rows | 0 failures, 0 unknown, 0 violations, slack >= 0 | | | | Icarus and OpenROAD: not finished in the CI run when this was written |

The OTA's drawing passes DRC (kit deck, zero errors) and LVS (43 devices, 13 ports), with
1209 fF of extracted wiring capacitance on 37,951 um2 (`signoff run signoff/ota.toml`, SIGNOFF
PASS in the CI run). Rows that are not met, and every part of the specification that is not built
yet, are listed in signoff/pending, which CI prints.

## Using it

The project needs the `signoff` command (installed on the design machines), ngspice 45 with the
IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog, Yosys with read_slang, Magic, Netgen and
KLayout, and Python 3. The Python packages (requirements.txt) are installed by make itself. On a
fresh machine:

    make          # builds the logic and runs the whole circuit at typical, three DC inputs
    make test     # what CI runs: Python packages, logic, layout, then the pytest suite

`.ci/run` installs the packages, calls `make test`, then runs `signoff run` on every
configuration in signoff/ and prints signoff/pending; the previous revision's run took 66 to 68
minutes on 8 cores (about 380 CPU minutes, doc/cpu.md), and this one's is longer, with the
extracted OTA, the crossing rows and the switch bench. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

| target | what it does |
|---|---|
| `make rtl` | synthesises rtl/spandel_ctrl.sv onto the kit's cells (SPICE netlist) and builds the Icarus image for d_cosim |
| `make modulator` | whole circuit at typical, dcin -0.5, 0.05 and 0.5 FS |
| `make fit` | re-runs the ideal-loop fit from model/swing_worst.toml into doc/loop_fit.md |
| `make logic-test` | logic testbench and reset test in Icarus |
| `make flow` | the stock OpenROAD flow on the logic |
| `make layout` | draws the OTA with its CMFB (build/layout/ota.gds) from layout/ota.tcl and the OTA's schematic |
| `make crossings` | the shortest bench of each block at six crossings of the ranges, outside CI, written to doc/crossings.md |

## Files

| folder | contents |
|---|---|
| blocks/ | leaf cells, one SPICE subcircuit each |
| top/ | int1, int2, quantizer, the analog core and the logic's d_cosim wrapper |
| rtl/, tb/ | the control logic and its testbenches |
| benches/ | ngspice decks and the scripts of the command benches |
| model/ | the loop model and the gain fit |
| flow/ | the OpenROAD flow settings of the logic |
| layout/ | the Magic Tcl script of the drawn OTA |
| signoff/ | the sign-off configuration, the locked rows and the pending list |
| tests/ | pytest tests, planted faults (tests/faults) |
| doc/ | datasheet, design review, loop fit, CPU record, design failures |
