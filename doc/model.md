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
| ota1_noise | OTA1 and ph2 switch noise at int1's top plates, OTA1's output noise in ph1 | noise: `.noise` of both integrators with their switches held |
| ota2_noise | the same at int2's top plates | noise |

The step deck holds each measured ph2 for 120 ns beyond its normal width, so that the value at
the normal end of ph2 and the settled value come from one transient. The normal width is taken
from the first cycle of the same run, so the fraction follows the corner's own phases.

## Noise estimate

ngspice has no periodic noise analysis and its devices make no noise in transient, so the noise
terms are an estimate from `.noise`. The integrators are biased as in the loop-gain benches, with
the switches held in the ph2 network, and the differential noise density is taken at each
integrator's top plates (Cs and the DAC units) from 10 Hz to 1 GHz. Above about 1 GHz the pin
voltage is set by the capacitors' series resistance, which moves no charge, so the spectrum stops
there. The ph2 share of the switch noise is in this spectrum, and the ktc term counts ph1 alone.
OTA1's output noise in the ph1 network is taken the same way and added to what int2 samples.

The density is folded as a clocked circuit samples it: at each frequency f of the band the
sampled density is S(f) + S(fs - f), plus everything above fs spread evenly over the band, so the
sampled variance equals the continuous one and flicker below fs/2 stays where it is. A sequence
with that spectrum is drawn from the sample's seed and added once per cycle. The hold-phase noise
of OTA1 is drawn independently of the ph2 noise, and its low-frequency part, which the two share
in the circuit, enters int2 only, where it is shaped by int1.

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
machine. One whole draw took 55 to 97 s of CPU in the model bench runs below, more than the
minute that a draw should stay well under, and the quantizer and step decks take most of it. The dc bench runs the same block decks in a subfolder of its run before the whole
circuit, and its model_mean runs the model with every term on those parameters.

## Results

The figures below come from the model bench on commit 36bfdd6 (9918032 changes only the seed of
the nominal run), run as `signoff sim signoff/spandel.toml model --corner C -j 3`
for each corner with its own --out folder (build/model_tt, build/model_ss_cold,
build/model_ff_hot), ten fixed-seed draws each, extracted OTA in the schematic of the rest. The
noise terms draw their sequences from the sample's seed.

| corner | sndr worst (draw) | sndr over the draws | sndr_db_no_noise (worst draw) | sndr_db_no_ota1_noise | sndr_db_no_ktc |
|---|---|---|---|---|---|
| tt | 78.30 dB (8) | 78.30 to 79.12 | 89.48 | 86.24 | 80.61 |
| ss_cold | 78.59 dB (8) | 78.59 to 79.65 | 89.29 | 86.87 | 80.97 |
| ff_hot | 78.04 dB (8) | 78.04 to 79.09 | 88.89 | 85.98 | 80.66 |

The sndr row (78 dB) holds on every draw at every corner, by 0.04 dB at ff_hot. Draw 8 is the
worst at all three corners. With every noise term off it is not the lowest (89.48 dB at tt
against 89.40 dB for draw 9), so the worst figure is set by the noise sequence of that seed
rather than by its mismatch, and another set of seeds can move it by a few tenths of a dB.
The sndr_stretch row (84 dB) is missed at every corner.

In-band power that each term adds alone to the quantization floor (-96.1 dBFS), worst draw of each
corner, in dBFS:

| term | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota1_noise | -87.2 | -87.6 | -87.1 |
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
| OTA1 noise at int1's top plates, 10 Hz to 1 GHz | 89.0 uV rms | 76.4 uV rms | 100.8 uV rms |
| OTA2 noise at int2's top plates | 65.7 uV rms | 55.5 uV rms | 74.5 uV rms |
| CPU of one draw, block decks and model | 55 to 73 s | 64 to 97 s | 55 to 72 s |

OTA1's noise density at its summing node is about 190 nV/sqrt(Hz) at 1 kHz at tt, mostly flicker,
and it reaches the input doubled by the DAC units on the summing node, so OTA1 noise is the
largest term at every corner. The unsettled fraction is at the resolution of the simulation
(reltol 1e-4), so settling and slewing are not a limit.

SNDR against input level, the spectrum at -6 dBFS and the overload level at ff_hot, the corner
with the lowest worst draw, are in sweep.md (`make sweep`).

## Stretch row

The stretch row needs about -90 dBFS of in-band error besides quantization. OTA1 noise is the
largest term at every corner and kT/C the second. The table gives the SNDR at -6 dBFS of the
worst draw of each corner (draw 8) with a design change applied to its parameters, the worst of
three noise seeds, from `python3 benches/stretch.py` on the three model runs above.

| change | tt_sample_8 | ss_cold_sample_8 | ff_hot_sample_8 |
|---|---|---|---|
| as drawn | 78.5 | 78.8 | 78.4 |
| OTA1 noise power / 2 | 80.5 | 80.8 | 80.3 |
| OTA1 noise power / 4 | 81.8 | 82.6 | 81.8 |
| OTA1 flicker removed (chopped or CDS) | 80.9 | 81.4 | 80.5 |
| Cu x 2 (kT/C / 2, OTA noise unchanged) | 79.1 | 79.5 | 79.3 |
| Cu x 2 and OTA1 noise power / 4 | 82.7 | 83.4 | 82.8 |
| Cu x 2 and OTA1 noise power / 8 | 84.4 | 84.7 | 84.0 |
| OTA1 flicker removed and Cu x 2 | 81.8 | 82.0 | 81.5 |
| OTA1 flicker removed, its white noise power / 2, Cu x 2 | 83.5 | 83.6 | 82.9 |
| no noise terms | 89.5 | 89.3 | 88.9 |
| without ktc | 81.0 | 81.3 | 81.1 |
| without ota1_noise | 86.2 | 86.9 | 86.5 |
| without ota2_noise | 78.3 | 78.9 | 78.5 |

No single change reaches 84 dB. Removing OTA1's flicker (chopping or correlated double sampling)
gives 80.5 to 81.4 dB, and halving kT/C alone (Cu doubled) gives about 1 dB. The stretch needs OTA1
noise power cut by about 8 (for example a larger input pair for the flicker and more current for
the white part) together with twice the unit capacitor, which gives 84.0 to 84.7 dB. Doubling Cu
also doubles OTA1's load, so its current must about double to keep the 150 ns settling row.
