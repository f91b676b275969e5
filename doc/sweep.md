# SNDR against input level

This file is written by benches/sweep.py (`make sweep`); edit the generator, not this file.

The figures come from the loop model with every term (model/loop.py) on the parameters of one run
of the model bench's block simulations at ff_hot (1.32 V, 85 C, nominal
sample without mismatch, extracted OTA) on commit cf88f4d. The tone lies in bin 61 of
65536 cycles, the band is 22 kHz at OSR 64, and the noise terms use seed 1.

| input (dBFS) | SNDR (dB) |
|---|---|
| -90 | -7.3 |
| -85 | -1.1 |
| -80 | 4.1 |
| -75 | 9.4 |
| -70 | 14.5 |
| -65 | 19.4 |
| -60 | 24.7 |
| -55 | 29.7 |
| -50 | 34.6 |
| -45 | 39.8 |
| -40 | 44.7 |
| -35 | 49.6 |
| -30 | 54.6 |
| -25 | 59.7 |
| -20 | 64.6 |
| -15 | 69.6 |
| -10 | 74.6 |
| -9 | 75.5 |
| -8 | 76.5 |
| -7 | 77.8 |
| -6 | 78.6 |
| -5 | 79.7 |
| -4 | 80.7 |
| -3 | 81.6 |
| -2 | 82.4 |
| -1 | 83.5 |
| -0.75 | 83.4 |
| -0.5 | 83.7 |
| -0.25 | 82.9 |
| 0 | 63.7 |

The peak SNDR is 83.7 dB at -0.5 dBFS. The overload level, the lowest
input above the peak at which SNDR has fallen 6 dB below it, is 0 dBFS. SNDR crosses 0 dB
83.9 dB below full scale. The spectrum at -6 dBFS is in plots/sweep_spectrum.png and the curve
in plots/sweep_sndr.png.
