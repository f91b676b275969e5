# Model SNDR below 78 dB once the OTA noise is in the loop model

## Symptom
With its full error set, the loop model misses the sndr row (78 dB at -6 dBFS, worst of ten
draws) at tt and ff_hot and meets it at ss_cold. Model bench on commit cf88f4d, `signoff sim signoff/spandel.toml model
--corner C -j 2`, extracted OTA in the schematic of the rest:

| corner | worst draw | all ten draws | with every noise term off, same draw |
|---|---|---|---|
| tt | 77.96 dB (draw 8) | 77.96 to 78.92 | 89.48 dB |
| ss_cold | 78.29 dB (draw 8) | 78.29 to 79.52 | 89.29 dB |
| ff_hot | 77.64 dB (draw 8) | 77.64 to 78.63 | 88.89 dB |

The model used before (DAC and threshold mismatch with 12 kT/Cs1, no OTA terms) gave 83.88 to
84.17 dB on the same blocks.

## Cause
OTA1's noise is the largest term at every corner. Alone it adds -86.7 dBFS in band at tt and
ff_hot, against -96.1 dBFS of quantization and -95 to -96 dBFS of ph1 kT/C. Across the sampling
capacitor in the ph2 network its density is about 190 nV/sqrt(Hz) at 1 kHz at tt, mostly flicker
of the input pair, and the seven DAC units on the summing node double it at the input. The
architecture's budget assumed 8 uV rms in band for OTA1, flicker included. The .noise run gives
about 16 uV rms between 10 Hz and 22 kHz across Cs1 before that doubling.

The noise terms are an estimate from `.noise` (doc/model.md). Two parts of it err high. The DAC
units' switch noise is taken as fully correlated with that of Cs1, which is about 0.5 dB of SNDR
by a hand estimate, and OTA1's ph1 and ph2 noise are drawn independently. The worst draw is set
by the noise sequence of its seed, which moves the figure by a few tenths of a dB.

## Fix
The flicker was cut at the devices that make it. In-band `.noise` of int1 at tt (10 Hz to 22 kHz
across Cs1, schematic OTA) gave 16.5 uV rms, 98 % of it flicker: the input pair 75 %, the PMOS
output sources 19 %, the CMFB and folding sinks the rest. The input pair went from 80/0.5 um to
160/0.75 um (three times the gate area) and the output sources from 27/1 um to 54/2 um (four
times, the same w/l), which gives 9.9 uV rms in band (commit f0e1936). The model bench then gives
79.23, 79.76 and 78.85 dB in the worst draw at tt, ss_cold and ff_hot (doc/model.md). The OTA
rows stay met, and gain, range and settling improve: ota1_gain 55.88 dB, ota1_swing 0.607 V,
int1_settle 57.3 ns at tt on the extracted OTA, and ota1_swing_low 0.413 V at ss, 85 C, 1.08 V
(0.379 V before). signoff/ota.toml passes DRC, LVS and its gain row on the new drawing.
