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

The figures below come from the CI run on commit abb5fec in a clean clone (`.ci/run`, which runs
`signoff run signoff/ota.toml` and `signoff run signoff/spandel.toml`). signoff/ota.toml ended in
SIGNOFF PASS. signoff/spandel.toml ended in SIGNOFF FAIL on three items: switch_settle and its
crossings (missed at ss_cold, where the DAC pairs' new vcm hold settles in 164.8 ns against
100 ns), pd_current (not measured: the pd run at ff_hot stopped on a time step too small), and the
dac_bit_swap fault, whose patch no longer applied to the DAC's new port list. The first two are in
signoff/pending; the fault's patch is mended after that run, and CI has not been run again since.
So this revision is not signed off. Each figure is the worst value at its corner, over the mismatch
draws, DC inputs or crossings that the row names. "Extracted" is the OTA's extracted netlist
(capacitance only) inside the schematic of the rest, "schematic" is the transistor netlist with
estimated wire loads, and "model" is the loop model of model/loop.py (doc/model.md), fed by block
simulations at the same corner and draw. doc/datasheet.md gives every row with the run that made
it, the OTA's schematic and extracted figures side by side, and the main curves.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| sndr (10 draws, -6 dBFS) | >= 78 dB | 81.16 | 81.73 | 80.96 | model |
| sndr_stretch | >= 84 dB | 81.16, missed | 81.73, missed | 80.96, missed | model, stretch row |
| thr1 to thr7 (30 draws, worst mean +- 3 sigma) | within +-0.25 LSB | | | 0.118, worst of the corners | schematic |
| quantizer_undecided (30 draws) | 0 | 0 | 0 | 0 | schematic |
| threshold_memory (project row) | <= 0.05 LSB | 0.002 | 0.035 | 0 | schematic |
| ota1_gain | >= 50 dB | 55.88 | 56.61 | 55.66 | extracted |
| ota1_pm (worse of the ph1 and ph2 networks) | >= 60 deg | 84.2 | 83.4 | 81.9 | extracted |
| ota1_cm_pm | >= 45 deg | 94.4 | 96.3 | 94.0 | extracted |
| ota2_pm | >= 60 deg | 70.3 | 72.8 | 69.1 | extracted |
| ota2_cm_pm | >= 45 deg | 89.5 | 85.6 | 90.5 | extracted |
| int1_settle (8/7 FS step) | <= 150 ns | 55.4 | 60.0 | 55.6 | extracted |
| OTA rows at the four supply and temperature crossings (project rows) | as above | gain 53.71, pm 83.3, ota2 pm 69.7, settle 64.7 ns | gain 53.50, pm 83.4, ota2 pm 70.4, settle 74.1 ns | gain 53.94, pm 81.9, ota2 pm 69.1, settle 56.6 ns | extracted |
| ota1_swing at 1.2 V, 1.08 V and 1.32 V (project rows) | >= 0.400, 0.370 and 0.430 V | 0.607, 0.414, 0.635 | 0.600, 0.413, 0.633 | 0.641, 0.417, 0.641 | extracted |
| ota2_swing at 1.2 V, 1.08 V and 1.32 V (project rows) | >= 0.378, 0.350 and 0.406 V | 0.670, 0.489, 0.705 | 0.651, 0.488, 0.700 | 0.712, 0.493, 0.712 | extracted |
| ota_alone_gain (signoff/ota.toml) | >= 50 dB | | | 55.54, worst of the corners | extracted OTA alone |
| nonoverlap and nonoverlap_12, with crossings (project rows) | 3 to 12 ns | 5.31 to 9.20 | 6.40 to 11.81 | 4.44 to 7.29 | schematic, clkgen with the phase gate loads |
| phase_delay, with crossings (project rows) | 1 to 4 ns | 1.90 to 3.16 | 2.16 to 3.82 | 1.65 to 2.63 | schematic |
| code_after_ph2d, with crossings (project rows) | >= 1 ns | 1.69 | 2.06 | 1.39 | schematic |
| switch_settle, with crossings (project rows) | <= 100 ns | 51.7; 102.2 at -40 C, 1.08 V, missed | 164.8, missed | 52.8 | schematic |
| function_tt (dcin -0.5, 0.05, 0.5) | <= 1 %FS | 0.085 | | | schematic |
| dc_error | <= 1 %FS | 0.085 | 0.049 | 0.122 | schematic |
| model_match | <= 0.5 %FS | 0.061 | 0.097 | 0.097 | schematic against the model |
| summing_cm1, summing_cm2 (project rows) | <= 50 mV | 6.4, 13.4 | 3.3, 6.7 | 8.9, 18.7 | schematic |
| their drift rows (project rows) | <= 0.2 mV a cycle | 0.0014, 0.0009 | 0.0028, 0.0072 | 0.0040, 0.0046 | schematic |
| wake | <= 5 us | 1.956 | 1.958 | 1.955 | schematic |
| wake_stretch | <= 2 us | 1.956 | 1.958 | 1.955 | schematic, stretch row |
| dwa (project row) | 0 cycles | 0 | 0 | 0 | schematic |
| power | <= 0.9 mW | 0.549 | | | schematic, logic as standard cells |
| pd_current | <= 1 uA | | | not measured (0.523 on the circuit of 5fbe461) | schematic, logic as standard cells |
| logic_bench, logic_reset | 0 failures | 0 | | | Icarus |
| flow_violations, setup_slack, hold_slack | 0, >= 0, >= 0 | 0, 49.24 ns, 0.109 ns | | | OpenROAD, worse of its own slow and fast Liberty corners |

The OTA's drawing passes DRC (kit deck, zero errors) and LVS, with 1363 fF of extracted wiring
capacitance on 40,563 um2. OTA1's noise is the largest term of the model, and the 84 dB stretch
row stays missed after three recorded attempts (doc/failures/model-sndr-stretch.md). Each DAC
pair is held at vcm through ph1 so that the integrators' summing nodes keep their common mode
(doc/failures/dc-summing-common-mode.md). Five whole-circuit cases outside CI, two of 420 cycles,
met every row on 3c2dcc9 (doc/crossings.md); the block benches at the passive corners of make
crossings were not run again on this revision. Rows that are not met, and every part of the
specification that is not built yet, are listed in signoff/pending, which CI prints.

## Using it

The project needs the `signoff` command (installed on the design machines), ngspice 45 with the
IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog, Yosys with read_slang, Magic, Netgen, KLayout,
OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (the flow's Makefile and its
ihp-sg13g2 platform), and Python 3. The Python packages (requirements.txt) are installed by make itself. On a
fresh machine:

    make          # builds the logic and runs the whole circuit at typical, three DC inputs
    make test     # what CI runs: Python packages, logic, layout, then the pytest suite

In a fresh clone of 3c2dcc9 with an empty HOME, `make` took 31.5 minutes of wall time on this
machine, which other simulations shared at the time (the three dc runs side by side, 3664 CPU s in
all), and met every row of the dc bench at tt; `make test` then took 51 s and passed its 275 tests.

`.ci/run` installs the packages, calls `make test`, then runs `signoff run` on every
configuration in signoff/ and prints signoff/pending. The run of abb5fec took 57 minutes on 8
cores and 431 CPU minutes (doc/cpu.md). Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

| target | what it does |
|---|---|
| `make rtl` | synthesises rtl/spandel_ctrl.sv onto the kit's cells (SPICE netlist) and builds the Icarus image for d_cosim |
| `make modulator` | whole circuit at typical, dcin -0.5, 0.05 and 0.5 FS |
| `make fit` | re-runs the ideal-loop fit from model/swing_worst.toml into doc/loop_fit.md |
| `make logic-test` | logic testbench and reset test in Icarus |
| `make flow` | the stock OpenROAD flow on the logic |
| `make layout` | draws the OTA with its CMFB (build/layout/ota.gds) from layout/ota.tcl and the OTA's schematic |
| `make sweep` | SNDR against input level, the spectrum at -6 dBFS and the overload level on the full loop model at ff_hot, outside CI, written to doc/sweep.md and doc/plots/ |
| `make crossings` | the shortest bench of each block at six crossings of the ranges and three whole-circuit cases, outside CI, written to doc/crossings.md |
| `make plots` | redraws the datasheet's whole-circuit, wake-up and layout plots in doc/plots from a dc run folder (DC_RUN) |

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
| doc/ | datasheet, design review, loop fit, loop model, CPU record, design failures |
