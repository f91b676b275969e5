# SNDR against input level

This file is written by benches/sweep.py (`make sweep`); edit the generator, not this file.

The figures come from the loop model with every term (model/loop.py) on the parameters of one run
of the model bench's block simulations at ff_hot (1.32 V, 85 C, nominal
sample without mismatch, extracted OTA) on commit 3c2dcc9. The tone lies in bin 61 of
65536 cycles, the band is 22 kHz at OSR 64, and the noise terms use seed 1.

| input (dBFS) | SNDR (dB) |
|---|---|
| -90 | -2.3 |
| -85 | 2.7 |
| -80 | 7.6 |
| -75 | 12.3 |
| -70 | 17.6 |
| -65 | 22.4 |
| -60 | 27.8 |
| -55 | 32.5 |
| -50 | 37.2 |
| -45 | 42.4 |
| -40 | 47.6 |
| -35 | 52.5 |
| -30 | 57.4 |
| -25 | 62.3 |
| -20 | 67.4 |
| -15 | 72.3 |
| -10 | 77.7 |
| -9 | 78.3 |
| -8 | 79.3 |
| -7 | 80.4 |
| -6 | 81.3 |
| -5 | 82.2 |
| -4 | 83.3 |
| -3 | 84.4 |
| -2 | 85.3 |
| -1 | 86.4 |
| -0.75 | 86.5 |
| -0.5 | 86.0 |
| -0.25 | 84.2 |
| 0 | 63.2 |

The peak SNDR is 86.5 dB at -0.75 dBFS. The overload level, the lowest
input above the peak at which SNDR has fallen 6 dB below it, is 0 dBFS. SNDR crosses 0 dB
87.7 dB below full scale. The spectrum at -6 dBFS is in plots/sweep_spectrum.png and the curve
in plots/sweep_sndr.png.
