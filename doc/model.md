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
| ktc | 2 kT (Cs + Cd)/(Cs^2 Cu), ph1 sampling of both sides, at the corner's temperature | Cu from the mean DAC1 unit charge |
| ota1_noise | OTA1 and ph2 switch noise across Cs1, and across int2's sampling capacitors in ph1 | noise: `.noise` of both integrators with their switches held |
| ota2_noise | OTA2 and ph2 switch noise across Cs2 | noise |

The step deck holds each measured ph2 for 120 ns beyond its normal width, so that the value at
the normal end of ph2 and the settled value come from one transient. The normal width is taken
from the first cycle of the same run, so the fraction follows the corner's own phases.

## Noise estimate

ngspice has no periodic noise analysis and its devices make no noise in transient, so the noise
terms are an estimate from `.noise`. The integrators are biased as in the loop-gain benches, with
the switches held in the ph2 network, and the differential noise density is taken across each
integrator's sampling capacitor (top plate less bottom plate, through noiseless controlled
sources) from 10 Hz to 10 GHz. The charge that ph2 leaves behind is this voltage times Cs plus the
DAC units, which takes the DAC units' own switch noise as fully correlated with that of Cs, so it
errs high. The spectrum holds OTA noise, flicker included, and the ph2 switches' kT/C, and the
ktc term counts ph1 alone. Neither a summing-node pin nor the voltage across Cf serves here. The
pin carries the switches' noise far above any bandwidth that moves charge, and the voltage
across Cf integrates the input pair's gate current noise, which in the modulator is a tiny input
current that the loop removes. The noise that int2 samples from OTA1 in ph1 is taken across int2's
sampling capacitors in the ph1 network and added to int2's input.

The density is folded as a clocked circuit samples it: at each frequency f of the band the
sampled density is S(f) + S(fs - f), plus everything above fs spread evenly over the band, so the
sampled variance equals the continuous one and flicker below fs/2 stays where it is. A sequence
with that spectrum is drawn from the sample's seed and added once per cycle. The ph1 and ph2
sequences are drawn independently, although in the circuit they share OTA1's low-frequency noise.
The ph1 one enters int2 only, where int1's gain shapes it, so its share is small either way.

## Block simulations and CPU time

| deck | devices simulated | CPU, nominal sample at tt |
|---|---|---|
| dac_units | two DACs | 5 s |
| quantizer | ladder, seven comparators, clkgen | 24 s |
| curves | int1, int2, int2's sampling load | 5 s |
| step | int1, clkgen, int2's sampling load | 23 s |
| noise | int1, int2, int2's sampling load | 5 s |
| loop model, 21 runs of 2^16 cycles | | about 5 s |

The deck times come from single runs of each deck at tt while other simulations shared the
machine. One whole draw took 51 to 92 s of CPU in the model bench runs below, more than the
minute that a draw should stay well under, and the quantizer and step decks take most of it.
The dc bench runs the same block decks in a subfolder of its run before the whole circuit, and
its model_mean runs the model with every term on those parameters.

## Results

The figures below come from the model bench on commit cf88f4d, run as
`signoff sim signoff/spandel.toml model --corner C -j 2` for each corner with its own --out
folder (build/model_tt, build/model_ss_cold, build/model_ff_hot), ten fixed-seed draws each,
extracted OTA in the schematic of the rest. The noise terms draw their sequences from the
sample's seed.

| corner | sndr, worst draw | sndr, all draws | same draw, every noise term off | same draw, without ota1_noise | same draw, without ktc |
|---|---|---|---|---|---|
| tt | 77.96 dB (8) | 77.96 to 78.92 | 89.48 | 86.24 | 80.23 |
| ss_cold | 78.29 dB (8) | 78.29 to 79.52 | 89.29 | 86.88 | 80.66 |
| ff_hot | 77.64 dB (8) | 77.64 to 78.63 | 88.89 | 85.96 | 79.97 |

The sndr row (78 dB) is missed at tt (one draw) and at ff_hot (two draws) and met at ss_cold; the
failure is recorded in failures/model-sndr-ota-noise.md. The sndr_stretch row (84 dB) is missed
at every corner. Draw 8 is the worst at all three corners, but with every noise term off it is
not the lowest (89.48 dB at tt against 89.40 dB for draw 9). The worst figure is therefore set by
the noise sequence of that seed more than by its mismatch, and other seeds move it by a few tenths
of a dB (78.0 to 78.5 dB for draw 8 with seeds 1 to 3 in the stretch table below).

In-band power that each term adds alone to the quantization floor (-96.1 dBFS), worst draw of each
corner, in dBFS:

| term | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota1_noise | -86.7 | -87.2 | -86.8 |
| ktc | -96.2 | -96.0 | -95.0 |
| ota2_curve | -104.4 | -106.9 | -99.3 |
| dac1_mismatch (rotated) | -104.7 | -115.2 | -105.4 |
| thresholds | -106.0 | -106.0 | -103.5 |
| ota1_curve | -108.0 | below the floor | -105.6 |
| settling | below the floor | -103.3 | -123.1 |
| dac2_mismatch, ota2_noise | below the floor | below the floor | below the floor |

The block figures of the same draws:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cu from the DAC1 unit charge | 199.9 fF | 219.8 fF | 179.7 fF |
| OTA1, OTA2 gain at mid-range (curve slope) | 54.7, 55.7 dB | 55.4, 56.8 dB | 54.4, 55.3 dB |
| unsettled fraction at the end of ph2 | -1.0e-4 to +2e-5 | -1.6e-4 to +1.9e-5 | -7e-5 to +2.2e-5 |
| noise across Cs1 in ph2, 10 Hz to 10 GHz | 99.5 uV rms | 83.4 uV rms | 116.6 uV rms |
| noise across Cs2 in ph2 | 66.8 uV rms | 55.9 uV rms | 76.9 uV rms |
| CPU of one draw, block decks and model | 51 to 67 s | 68 to 92 s | 51 to 63 s |

OTA1's noise density across Cs1 is about 190 nV/sqrt(Hz) at 1 kHz at tt, mostly flicker of the
input pair. It reaches the input doubled by the DAC units on the summing node, so OTA1 noise is
the largest term at every corner. The unsettled fraction is at the resolution of the simulation
(reltol 1e-4), so settling and slewing are not a limit.

The dc bench at tt and dcin 0.05 (`signoff sim signoff/spandel.toml dc --corner tt --samples 0
--at dcin=0.05` on commit 9918032, schematic with the extracted OTA) gave a weighted mean code of
0.050049 against 0.049441 from the model on its own block decks, a model_match of 0.061 %FS
(0.5 %FS allowed), in 1690 s of CPU. benches/model_match.py repeats the model part on the codes
that a dc run printed, and gives the same 0.0607 %FS on cf88f4d's model.

SNDR against input level, the spectrum at -6 dBFS and the overload level at ff_hot, the corner
with the lowest worst draw, are in sweep.md (`make sweep`).

## Stretch row

The stretch row needs about -90 dBFS of in-band error besides quantization. OTA1 noise is the
largest term at every corner and ph1 kT/C the second. The table gives the SNDR at -6 dBFS of the
worst draw of each corner (draw 8) with a design change applied to its parameters, the worst of
three noise seeds, from `python3 benches/stretch.py` on the three model runs above. Doubling Cu
doubles OTA1's load, so its current must about double to keep the 150 ns settling row, and the
rows with every noise spectrum halved assume that.

| change | tt_sample_8 | ss_cold_sample_8 | ff_hot_sample_8 |
|---|---|---|---|
| as drawn | 78.1 | 78.5 | 78.0 |
| OTA1 noise power / 2 | 80.1 | 80.6 | 79.8 |
| OTA1 noise power / 4 | 81.7 | 82.3 | 81.6 |
| OTA1 flicker removed (chopped or CDS) | 80.1 | 80.7 | 79.7 |
| Cu x 2, ph1 kT/C alone halved | 78.9 | 79.3 | 78.7 |
| Cu x 2, every noise spectrum halved | 80.9 | 81.4 | 80.7 |
| Cu x 2, every noise spectrum halved, OTA1 flicker removed | 82.6 | 83.4 | 82.5 |
| Cu x 2, every noise spectrum halved, OTA1 noise power / 4 besides | 84.3 | 84.5 | 83.7 |
| no noise terms | 89.5 | 89.3 | 88.9 |
| without ktc | 80.8 | 81.0 | 80.5 |
| without ota1_noise | 86.2 | 86.9 | 86.5 |
| without ota2_noise | 78.1 | 78.6 | 78.0 |

No single change reaches 84 dB. Halving OTA1's noise power or removing its flicker (chopping or
correlated double sampling) each gives about 2 dB and restores the 78 dB row. The stretch needs
twice the unit capacitor with twice the OTA current, and OTA1's noise power cut by a further 4
(a larger input pair for the flicker), which gives 83.7 to 84.5 dB.
