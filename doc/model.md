# Loop model

The loop model (model/loop.py) runs the modulator cycle by cycle in Python: two delaying SC
integrators, the seven comparators and both DACs, with DAC1 rotated by data-weighted averaging.
Every error term takes its parameter from block simulations that the model bench
(benches/model.py) runs at the same corner and mismatch sample through the netlist that signoff
hands over, so the first OTA is its extracted netlist. The sndr and sndr_stretch rows read its
sndr_db, and the dc bench compares the whole circuit's weighted mean code with the same model
(model_match).

## Loop equations

Capacitances are in units of Cu and voltages are differential. The state of each integrator is
the voltage x across its feedback capacitor, which holds its charge through ph1. The OTA's static
curve u(y) is the differential input that the OTA needs for the output y in its feedback
network. In ph2 the sampling capacitor Cs and the seven DAC units (Cd = 7 Cu) join the summing
node, and charge balance gives the output y at the end of ph2:

    Cf y + (Cf + Cs + Cd) u(y) = Cf x + Cs (vin + n_ktc) - q_dac + (Cs + Cd) n_ota
    x' = y + u(y)

In ph1 only Cf remains on the summing node, so the held output solves Cf (y + u(y)) = Cf x'. The
equation is solved by interpolation in the swept curve, and an output beyond the end of the sweep
stays at the end, which is how the OTA saturates in the model.

Incomplete settling and slewing scale the change of state in ph2 by the settled fraction s of a
step of the same size, x' = x + s (x'_settled - x). int2 samples int1's held output in ph1, plus
OTA1's output noise there, and integrates it in the same way with its own curve. The comparators
decide on y2 at the end of ph2 against thresholds (k - 4 + e_k) vdd/14. DAC1 takes the code of the
previous decision rotated by the pointer, which then advances by the code modulo 7. DAC2 takes the
plain code.

## Terms

Each term can be left out (the terms argument of Loop), and a term whose parameter is missing is
ideal. The model bench prints the SNDR with every term, with each term left out
(sndr_db_no_TERM) and with all noise left out (sndr_db_no_noise), and the in-band power that each
term adds alone to the quantization floor of the same run (noise_dbfs_TERM, relative to a
full-scale sine). A term that adds nothing measurable alone is printed as below the floor.

| term | parameter | block simulation |
|---|---|---|
| dac1_mismatch, dac2_mismatch | charge of each unit relative to the mean of its DAC | dac_units: DAC1 and DAC2 side by side, each unit stepped in turn, charge into the top-plate sources |
| thresholds | e_k of comparators 1 to 7 in LSB | quantizer: the quantizer bench's bisection, cut to 5 halvings (1/32 LSB) |
| ota1_curve, ota2_curve | u(y) of each OTA | curves: the ota_swing circuit, hold network, DC offset swept from -1.2 to 1.2 V in 10 mV steps |
| settling | settled fraction s against step size | step: int1 with clkgen and int2's sampling load, steps of -5 and +9 units of vdd/36 |
| ktc | 2 kT C/(Cs^2 Cu) of ph1 sampling at the corner's temperature, with C = Cs1 + 7 Cu at int1 and the seven DAC2 units at int2 | Cu from the mean DAC1 unit charge |
| ota1_noise | OTA1 and ph2 switch noise across Cs1, and OTA1 and int2's ph1 switch noise across int2's sampling capacitors | noise: `.noise` of both integrators with their switches held |
| ota2_noise | OTA2 and ph2 switch noise across Cs2 | noise |

int2's sampling capacitors are charged in ph1 through switches whose noise is part of the ph1
spectrum, together with OTA1's. That spectrum is the one source of their kT/C, because the
simulated network cannot be split into OTA and switch shares. The ktc term therefore counts at
int2 only the DAC2 units, which the noise deck leaves out.

The step deck holds each measured ph2 for 120 ns beyond its normal width, so that the value at
the normal end of ph2 and the settled value come from one transient. The normal width is taken
from the first cycle of the same run, so the fraction follows the corner's own phases.

## Noise estimate

ngspice has no periodic noise analysis and its devices make no noise in transient, so the noise
terms are an estimate from `.noise`. The integrators are biased as in the loop-gain benches, with
the switches held in the ph2 network, and the differential noise density is taken across each
integrator's sampling capacitor through noiseless controlled sources. The charge that ph2 leaves
behind is this voltage times Cs plus the DAC units, which takes the DAC units' own switch noise
as fully correlated with that of Cs, so it errs high. The spectrum holds OTA noise, flicker
included, and the ph2 switches' kT/C. Neither a summing-node pin nor the voltage across Cf serves
here. The pin carries the switches' noise far above any bandwidth that moves charge, and the
voltage across Cf integrates the input pair's gate current noise, which in the modulator is a
tiny input current that the loop removes. The noise that int2 samples from OTA1 in ph1 is taken
across int2's sampling capacitors in the ph1 network and added to int2's input.

The top plate is probed at the inner node of the kit's cap_cmim, behind its 55 mOhm plate
resistor. Across the pins that resistor adds a white floor of about 42 pV/rtHz, which passes the
capacitor's own density between 10 and 60 GHz and would keep the spectrum from ever falling off.
The sweep runs from 10 Hz to 100 GHz, where the density falls as f^-1.5 to f^-2. read_noise
carries the spectrum on above 100 GHz with the slope of its last decade. Because the spectra
still steepen there, the tail errs high. It is refused if it falls more slowly than f^-1.2 or
holds more than 3 % of the variance, which stops a sweep that ends too early. Between points the
density is integrated as a power law, the same form in which it is interpolated.

The density is folded as a clocked circuit samples it: at each frequency f of the band the
sampled density is S(f) + S(fs - f), plus everything above fs spread evenly over the band, so the
sampled variance equals the continuous one and flicker below fs/2 stays where it is. A sequence
with that spectrum is added once per cycle. The five sequences (ktc1, ktc2, sum1, hold1, sum2)
are each drawn from their own child of `np.random.SeedSequence(seed).spawn(5)`, with the sample's
seed. A term therefore draws the same sequence alone as with every term on, and the terms add in
power. The ph1 and ph2 sequences are drawn independently, although in the circuit they share
OTA1's low-frequency noise. The ph1 one enters int2 only, where int1's gain shapes it, so its
share is small either way.

## Block simulations and CPU time

Each block deck is filled from a template in benches/ (dac_units.sp.in, model_quantizer.sp.in,
model_curves.sp.in, model_step.sp.in and model_noise.sp.in) and written to the sample's run
folder beside its log. The quantizer and curves templates take their circuit from the quantizer
and ota_swing benches, so both follow those benches. A filled deck runs by itself in its folder
with the run's start-up file, for example
`SPICE_USERINIT_DIR=build/model_c_tt/spice ngspice -b noise.sp`, and then rewrites that folder's
tables.

| deck | devices simulated | CPU, nominal sample at tt |
|---|---|---|
| dac_units | two DACs | 5 s |
| quantizer | ladder, seven comparators, clkgen | 24 s |
| curves | int1, int2, int2's sampling load | 5 s |
| step | int1, clkgen, int2's sampling load | 23 s |
| noise | int1, int2, int2's sampling load | 5 s |
| loop model, 21 runs of 2^16 cycles | | about 5 s |

The deck times come from single runs of each deck at tt while other simulations shared the
machine. One whole draw took 50 to 96 s of CPU in the model bench runs below, more than the
minute that a draw should stay well under, and the quantizer and step decks take most of it.
The dc bench runs the same block decks in a subfolder of its run before the whole circuit, and
its model_mean runs the model with every term on those parameters.

## Results

Every figure in this section comes from the model, on the parameters of the block simulations
of the model bench on commit fb38e2f, run as
`signoff sim signoff/spandel.toml model --corner C -j 2 --out build/model_c_C` for C = tt,
ss_cold and ff_hot, one corner at a time. Each run holds ten fixed-seed draws of DAC and
threshold mismatch, with the extracted OTA in the schematic of the rest, and the noise terms
draw their sequences from the sample's seed.

| corner | sndr, worst draw | sndr, all draws | every noise term off | without ota1_noise | without ktc |
|---|---|---|---|---|---|
| tt | 81.36 dB (2) | 81.36 to 82.48 | 89.17 to 90.34 | 86.37 to 87.95 | 81.84 to 83.01 |
| ss_cold | 81.55 dB (2) | 81.55 to 82.92 | 89.06 to 90.40 | 86.63 to 87.36 | 82.32 to 83.63 |
| ff_hot | 80.65 dB (2) | 80.65 to 82.00 | 89.19 to 90.79 | 86.36 to 87.16 | 81.70 to 82.83 |

The sndr row (78 dB) is met on every draw at every corner, by 2.65 dB at ff_hot. On the circuit
of abb5fec (the DAC pairs held at vcm through ph1), the model bench in that commit's CI run gives
81.16, 81.73 and 80.96 dB in the worst draws at tt, ss_cold and ff_hot (81.16 to 82.08, 81.73 to
82.57 and 80.96 to 81.77 over the draws), with OTA1's noise alone at -89.5 to -88.4 dBFS at
ff_hot. The
sndr_stretch row (84 dB) is missed at every corner, by 2.64 dB at tt, 2.45 dB at ss_cold and
3.35 dB at ff_hot. The worst draw is set by the noise sequence of its seed more than by its
mismatch. Before the noise sequences were drawn independently (finding E1 of the design
review), the model added int1's kT/C and OTA1's white noise in amplitude, and the worst draws
read 79.44 dB at tt and 78.95 dB at ff_hot in the CI run of 70af9cd.

In-band power that each term adds alone to the quantization floor (-96.13 dBFS at every
corner), over the ten draws, in dBFS, largest first. The count in parentheses is the number of
draws in which the term added nothing measurable. Below about -100 dBFS the figure is mostly the
scatter of the floor as the term moves the quantization pattern, so those terms are not ranked
among themselves by their size alone.

| term | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota1_noise | -89.95 to -88.55 | -90.42 to -89.23 | -89.75 to -88.50 |
| ktc | -96.79 to -95.20 | -97.46 to -95.48 | -96.05 to -94.94 |
| dac1_mismatch | -119.78 to -100.48 (5) | -115.31 to -102.49 (2) | -107.01 to -105.37 (7) |
| ota2_noise | -110.97 to -104.21 (4) | -113.16 to -102.44 (4) | -110.42 to -101.21 (4) |
| ota2_curve | -106.75 to -105.31 (7) | -107.80 to -104.77 (7) | -119.04 to -101.33 (5) |
| settling | -118.33 to -103.05 (2) | -110.41 to -105.33 (5) | -117.73 to -103.91 (6) |
| dac2_mismatch | -111.47 to -103.22 (3) | -118.25 to -103.45 (4) | -115.57 to -103.55 (4) |
| thresholds | -116.60 to -104.21 (4) | -112.21 to -104.55 (4) | -110.69 to -103.53 (4) |
| ota1_curve | -110.73 to -104.30 (4) | -115.37 to -103.97 (4) | -117.25 to -104.30 (2) |

The block figures of the same draws:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cu from the DAC1 unit charge | 199.90 to 200.12 fF | 219.74 to 219.91 fF | 179.71 to 179.88 fF |
| OTA1 gain at mid-range (curve slope) | 55.76 to 55.94 dB | 56.51 to 56.65 dB | 55.53 to 55.73 dB |
| OTA2 gain at mid-range | 56.52 to 56.66 dB | 57.50 to 57.76 dB | 56.17 to 56.29 dB |
| noise across Cs1 in ph2, with the tail | 97.2 to 97.4 uV rms | 81.1 to 81.4 uV rms | 115.6 to 115.9 uV rms |
| noise across int2's sampling capacitors in ph1 | 84.3 to 84.9 uV rms | 57.3 to 60.6 uV rms | 124.0 to 128.2 uV rms |
| noise across Cs2 in ph2 | 63.5 to 63.7 uV rms | 52.9 to 53.1 uV rms | 74.0 to 74.5 uV rms |
| share of the variance above 100 GHz, Cs1 and Cs2 | 0.7 to 0.8 %, 0.4 % | 1.2 to 1.3 %, 0.6 % | 0.9 to 1.0 %, 0.6 % |
| CPU of one draw, block decks and model | 65 to 94 s | 61 to 96 s | 50 to 68 s |

In band, `.noise` of int1 at tt on commit cf88f4d (input pair 80/0.5 um, output sources
27/1 um) gave 16.5 uV rms across Cs1 from 10 Hz to 22 kHz, 98 % of it flicker: the input pair
75 %, the output sources 19 %, the CMFB and folding sinks the rest. With three times the pair's
gate area and four times the sources' (commit f0e1936) it gives 9.9 uV rms. The wideband part,
folded into the band by the sampling, now weighs about as much as the flicker, and it grows
slightly with the pair's transconductance. The unsettled fraction at the end of ph2 stays at the
resolution of the simulation (reltol 1e-4), so settling and slewing are not a limit.

The dc bench at tt and dcin 0.05 (`signoff sim signoff/spandel.toml dc --corner tt --samples 0
--at dcin=0.05` on commit 9918032, schematic with the extracted OTA) gave a weighted mean code of
0.050049 against 0.049441 from the model on its own block decks, a model_match of 0.061 %FS
(0.5 %FS allowed), in 1690 s of CPU. benches/model_match.py repeats the model part on the codes
that a dc run printed, and gives the same 0.0607 %FS on cf88f4d's model.

SNDR against input level, the spectrum at -6 dBFS and the overload level at ff_hot are in
sweep.md (`make sweep`), from the model before the noise sequences were drawn independently.

## Stretch row

The stretch row needs about -90 dBFS of in-band error besides quantization. OTA1 noise is the
largest term at every corner and ph1 kT/C the second. The table gives the SNDR at -6 dBFS of the
worst draw of each corner (draw 2) with a design change applied to its parameters, the worst of
three noise seeds, from `python3 benches/stretch.py` on the three model runs above. Doubling Cu
doubles OTA1's load, so its current must about double to keep the 150 ns settling row, and the
rows with every noise spectrum halved assume that.

| change | tt_sample_2 | ss_cold_sample_2 | ff_hot_sample_2 |
|---|---|---|---|
| as drawn | 81.4 | 81.5 | 80.7 |
| OTA1 noise power / 2 | 83.1 | 83.2 | 83.0 |
| OTA1 noise power / 4 | 84.4 | 84.7 | 84.1 |
| OTA1 flicker removed (chopped or CDS) | 81.7 | 82.9 | 82.0 |
| Cu x 2, ph1 kT/C alone halved | 81.8 | 81.9 | 81.3 |
| Cu x 2, every noise spectrum halved | 83.7 | 83.9 | 83.4 |
| Cu x 2, every noise spectrum halved, OTA1 flicker removed | 85.0 | 85.1 | 84.0 |
| Cu x 2, every noise spectrum halved, OTA1 noise power / 4 besides | 86.1 | 86.6 | 86.1 |
| no noise terms | 89.7 | 90.3 | 89.7 |
| without ktc | 82.2 | 82.7 | 81.9 |
| without ota1_noise | 86.9 | 86.8 | 86.7 |
| without ota2_noise | 81.4 | 81.6 | 80.8 |

A quarter of OTA1's noise power reaches 84 dB at every corner, by 0.1 dB at ff_hot, and so does
twice the unit capacitor with twice the OTA current and OTA1's flicker removed. Twice the unit
capacitor alone, with every noise spectrum halved, gives 83.4 to 83.9 dB.

### Attempts on the circuit

Each attempt is a patch in doc/attempts/ that applies with `git apply` to commit ba0b26c; none is
in the product. The model figures are the repaired model (independent noise streams, design
review E1) on the block decks of each attempt, run on ba0b26c with the patch applied as
`signoff sim signoff/spandel.toml model --corner C --samples 10 -j 2` for C = tt, ss_cold and
ff_hot, with `--schematic` where the attempt changes the OTA. Each sndr is the worst of the ten
draws at -6 dBFS, with the draw in parentheses. The circuit figures of attempts 2, 3a and 3b
come from their runs on a3c815b (runs a2_*, a3_* and a3b_* there); the patches change only the
blocks that those runs exercised, and those runs were not repeated. Those of attempt 4 come from
runs on ba0b26c with its patch.

| attempt | change | OTA in the runs | sndr tt | sndr ss_cold | sndr ff_hot | ota1_noise, ktc alone at ff_hot (dBFS, over the draws) | circuit rows | result |
|---|---|---|---|---|---|---|---|---|
| 1 (f0e1936, in the product) | OTA input pair 80/0.5 to 160/0.75 um, output sources 27/1 to 54/2 um | extracted | 81.36 (2) | 81.55 (2) | 80.65 (2) | -89.75 to -88.50, -96.05 to -94.94 | every row met in CI; power 0.548 mW | kept; 3.35 dB short at ff_hot |
| 2 (stretch-2.patch) | every capacitor of int1, int2 and both DACs at twice its area, every switch there twice as wide; OTA currents unchanged | extracted | 82.64 (5) | 83.10 (2) | 82.56 (2) | -91.14 to -90.27, -98.82 to -97.67 | power 0.555 mW; int1_settle 121.9 ns, 127.2 ns at ss_cold, 145.6 ns at its ss_cold crossing; switch_settle 81.6 ns at ss_cold; OTA2 pm 69.2 deg | 1.44 dB short at ff_hot; int1_settle over 135 ns |
| 3a (stretch-3a.patch) | attempt 2 with the OTA input pair at 320/1.5 um, four times its gate area | schematic | 83.68 (5) | 84.15 (9) | 83.14 (2) | -92.45 to -91.11, -99.26 to -97.67 | int1_settle 157.1 ns at ss, 85 C, 1.32 V | 0.86 dB short at ff_hot; int1_settle over 150 ns |
| 3b (stretch-3b.patch) | attempt 3a with both OTAs' bias diode at 16/4 um, 1.25 times their currents | schematic | 83.52 (2) | 83.90 (2) | 83.17 (9) | -92.56 to -91.23, -99.26 to -97.67 | power 0.659 mW (a3c815b); int1_settle 104.5 ns at ss_cold and 122.8 ns at ss, 85 C, 1.08 V on the int1_step deck of 72bdf19 (131.4 ns at the ss_cold crossing on a3c815b, whose deck released reset early, E5) | 0.83 dB short at ff_hot, 0.48 dB at tt |
| 4 (stretch-4.patch) | int1's capacitors, DAC1's units and their switches at three times their size, int2 and DAC2 as in the product, the input pair of 3a, OTA1 at 15 uA | schematic | 84.31 (2) | 84.79 (9) | 84.15 (2) | -93.88 to -92.28, -102.69 to -98.12 | int1_settle 135.3 ns at ss_cold, 154.3 ns at ss, 85 C, 1.32 V and 150.9 ns at ss, 85 C, 1.08 V, on the patch's deck of twenty balanced cycles with its common-mode check taken out for that run; the 8/7 FS step moves OTA1's output common mode by 3.3 to 3.8 mV (0.34 to 0.97 mV in the product), which the check of that deck, 1 mV over the step's ph2, took for unsettled common mode; power not measured, the power bench stopped at tt on a time step too small at the ibias node (2.73 us) | meets 84 dB on the model; int1_settle over 150 ns |

The runs behind the table: the worktrees of each attempt hold build/model_tt, model_ss_cold and
model_ff_hot; attempt 4 also build/step_ss_cold, build/stepnc_ss_cold (int1_step at ss_cold and
its four crossings, `--schematic`, the deck's common-mode check taken out for that run only) and
build/power_tt, and attempt 3b's build/step_ss_cold (the int1_step deck of 72bdf19, `--schematic`, ss_cold and its four crossings). They are not committed.

On the repaired model the attempts gain 1.3 to 2.5 dB over the figures first recorded for them,
which were judged on the model of E1 (81.21, 81.58 and 81.88 dB at tt for attempts 2, 3a and 3b).
Twice the unit capacitor halves ph1 kT/C and the white part of OTA1's noise and gives about 1.3 dB
(attempt 2). Four times the pair's gate area takes OTA1's flicker down and gives about 0.8 dB
more (attempt 3a), but the pair's capacitance lowers the feedback factor and int1 no longer
settles in 150 ns at ss, 85 C, 1.32 V. A quarter more current restores the settling at 0.659 mW
(attempt 3b; 122.8 ns at ss, 85 C, 1.08 V), and leaves ff_hot 0.83 dB short, since its worst draw is set by OTA1's noise
(-91.2 to -92.6 dBFS) together with the quantization floor (-96.1 dBFS). Three times the unit
capacitor in int1 alone (attempt 4) takes OTA1's noise to -92.3 to -93.9 dBFS at ff_hot and meets 84 dB
at every corner on the model, but its step at ss, 85 C settles in 151 to 154 ns with 1.5 times
OTA1's current, and the step moves its output common mode by 3.3 to 3.8 mV (0.34 to 0.97 mV in
the product, schematic); the OTA's switched-capacitor common-mode feedback was sized for the
product's load and was not resized in this attempt. Scaling the settling time with the
tail current alone, 135 ns there would take about 1.8 times OTA1's first current, and the
common-mode feedback would have to be sized for the load, which also means a redrawn OTA.

Attempts 2, 3a and 3b, the three recorded attempts, all miss on the repaired model, and attempt
4 misses int1_settle. The stretch row therefore stays missed, and the product keeps attempt 1.
Its best figure among the three recorded attempts is attempt 3b's 83.17 dB in the worst draw at
ff_hot (83.52 dB at tt), at 0.659 mW, with int1_settle 122.8 ns at its worst ss_cold crossing
(tt and ff_hot not rerun on today's deck). Its
Schreier figure of merit, the worst-draw SNDR over the corners plus 10 log10 of 22 kHz over the
power at tt, is 158.4 dB against 156.7 dB for the product (80.65 dB at 0.548 mW).
