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
the integrator gains are re-fitted to the swings that the OTA benches measure at the slow, cold
corner (doc/loop_fit.md). DAC1 is driven through data-weighted averaging.

```
 vinp,vinn -->[ int1 ]--y1-->[ int2 ]--y2-->[ quantizer: ladder + 7 comparators ]--therm[6:0]--+
               ^  ota+cmfb    ^  ota+cmfb                                                       |
               |              +------[ dac2 ]<---- therm ------------------------------------------+
               +-----[ dac1 ]<--[ rotator ]<---- therm, ptr[2:0] <--[ spandel_ctrl ]<-------------+
 clk --[ clkgen ]-- ph1 ph1d ph2 ph2d lat clk_logic          spandel_ctrl --> code[2:0], valid
 ibias, en --[ bias ]-- OTA and comparator biases, power-down
```

## Results

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| sndr (model, 10 draws, -6 dBFS) | >= 78 dB | 84.04 | 84.23 | 83.97 | model on the DAC units and thresholds simulated for each draw |
| thr1 to thr7 (30 draws, mean +- 3 sigma) | within +-0.25 LSB | 0.090 | 0.075 | 0.113 | schematic, quantizer |
| ota1_gain | >= 50 dB | 52.8 | 53.6 | 52.6 | schematic, int1_ac |
| ota1_pm | >= 60 deg | 92.2 | 95.3 | 90.3 | schematic, int1_ac (worse of ph1 and ph2 networks) |
| ota1_cm_pm | >= 45 deg | 96.4 | 99.3 | 95.3 | schematic, int1_ac |
| ota2_pm | >= 60 deg | 73.5 | 63.7 | 75.3 | schematic, int2_ac |
| ota2_cm_pm | >= 45 deg | 86.7 | 96.5 | 86.8 | schematic, int2_ac |
| int1_settle | <= 150 ns | 70.3 | 79.6 | 61.9 | schematic, int1_step |
| function_tt, dc_error | <= 1 %FS | 0.134 | 0.097 | 0.158 | schematic, dc, worst of dcin -0.5, 0.05, 0.5 |
| wake (stretch 2 us) | <= 5 us | 1.88 | 1.88 | 1.88 | schematic, dc, worst of the three en phases |
| model_match | <= 0.5 %FS | 0.182 | 0.146 | 0.207 | ideal loop model against the schematic, dc |
| dwa (this design's own row) | 0 cycles | 0 | 0 | 0 | schematic, dc: DAC1 inputs against the reference rotation |
| power | <= 0.9 mW | 0.50 mW | | | schematic, power (logic as standard cells) |
| pd_current | <= 1 uA | | | 1.46 uA (not met) | schematic, pd (logic as standard cells) |

The figures come from `signoff run signoff/spandel.toml` in clean clones of this tree: the
thresholds and int1_ac from the run after their convergence fixes
(doc/failures/int1-ac-operating-point.md, doc/failures/quantizer-bench-timestep.md), the rest from
the run before, whose circuits were the same. The stretch
rows: 84 dB SNDR is met at tt and ss_cold and missed at ff_hot (83.97 dB), and wake within 2 us is
met everywhere.

Every figure names its source: "schematic" is the transistor netlist with estimated wire loads,
"model" is the Python loop model of model/loop.py fed by block simulations. Nothing is drawn or
extracted yet. Rows that are not met, and every part of the specification that is not built yet,
are listed in signoff/pending, which CI prints.

## Using it

The project needs the `signoff` command (installed on the design machines), ngspice 45 with the
IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog, Yosys with read_slang, and Python 3 with numpy,
scipy and pytest. On a fresh machine:

    make          # builds the logic and runs the whole circuit at typical, three DC inputs
    make test     # what CI runs: build, then the pytest suite

`.ci/run` installs the packages, calls `make test`, then runs `signoff run` on every
configuration in signoff/ and prints signoff/pending; the whole run took 66 to 68 minutes on 8 cores
(about 380 CPU minutes, doc/cpu.md). Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

| target | what it does |
|---|---|
| `make rtl` | synthesises rtl/spandel_ctrl.sv onto the kit's cells (SPICE netlist) and builds the Icarus image for d_cosim |
| `make modulator` | whole circuit at typical, dcin -0.5, 0.05 and 0.5 FS |
| `make fit` | re-runs the ideal-loop fit from model/swing_worst.toml into doc/loop_fit.md |
| `make logic-test` | logic testbench and reset test in Icarus |
| `make flow` | the stock OpenROAD flow on the logic |
| `make crossings` | the shortest benches at the corner crossings outside CI |

## Files

| folder | contents |
|---|---|
| blocks/ | leaf cells, one SPICE subcircuit each |
| top/ | int1, int2, quantizer, the analog core and the logic's d_cosim wrapper |
| rtl/, tb/ | the control logic and its testbenches |
| benches/ | ngspice decks and the scripts of the command benches |
| model/ | the loop model and the gain fit |
| flow/ | the OpenROAD flow settings of the logic |
| signoff/ | the sign-off configuration, the locked rows and the pending list |
| tests/ | pytest tests, planted faults (tests/faults) |
| doc/ | datasheet, design review, loop fit, CPU record, design failures |
