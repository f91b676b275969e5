# SNDR against input level

This file is written by benches/sweep.py (`make sweep`); edit the generator, not this file.

The figures come from the loop model with every term (model/loop.py) on the parameters of one run
of the model bench's block simulations at ff_hot (1.32 V, 85 C, nominal
sample without mismatch, extracted OTA) on commit 8529731. The tone lies in bin 61 of
65536 cycles, the band is 22 kHz at OSR 64, and the noise terms use seed 1.

| input (dBFS) | SNDR (dB) |
|---|---|
| -90 | -6.9 |
| -85 | -0.8 |
| -80 | 4.4 |
| -75 | 9.8 |
| -70 | 15.0 |
| -65 | 19.9 |
| -60 | 24.8 |
| -55 | 30.1 |
| -50 | 35.0 |
| -45 | 40.0 |
| -40 | 45.0 |
| -35 | 50.0 |
| -30 | 54.9 |
| -25 | 60.1 |
| -20 | 64.9 |
| -15 | 70.1 |
| -10 | 75.1 |
| -9 | 76.1 |
| -8 | 76.9 |
| -7 | 78.1 |
| -6 | 78.9 |
| -5 | 80.1 |
| -4 | 81.0 |
| -3 | 81.9 |
| -2 | 83.1 |
| -1 | 84.0 |
| -0.75 | 84.1 |
| -0.5 | 84.2 |
| -0.25 | 82.9 |
| 0 | 63.9 |

The peak SNDR is 84.2 dB at -0.5 dBFS. The overload level, the lowest
input above the peak at which SNDR has fallen 6 dB below it, is 0 dBFS. SNDR crosses 0 dB
84.2 dB below full scale. The spectrum at -6 dBFS is in plots/sweep_spectrum.png and the curve
in plots/sweep_sndr.png.
