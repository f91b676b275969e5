# SNDR against input level

This file is written by benches/sweep.py (`make sweep`); edit the generator, not this file.

The figures come from the loop model with every term (model/loop.py) on the parameters of one run
of the model bench's block simulations at ff_hot (1.32 V, 85 C, nominal
sample without mismatch, extracted OTA) on commit ba84313. The tone lies in bin 61 of
65536 cycles, the band is 22 kHz at OSR 64, and the noise terms use seed 1.

| input (dBFS) | SNDR (dB) |
|---|---|
| -90 | -5.4 |
| -85 | 0.2 |
| -80 | 5.5 |
| -75 | 10.9 |
| -70 | 15.9 |
| -65 | 20.7 |
| -60 | 25.7 |
| -55 | 31.0 |
| -50 | 35.7 |
| -45 | 40.9 |
| -40 | 46.0 |
| -35 | 50.6 |
| -30 | 55.9 |
| -25 | 60.9 |
| -20 | 66.0 |
| -15 | 70.7 |
| -10 | 75.9 |
| -9 | 76.8 |
| -8 | 77.9 |
| -7 | 78.7 |
| -6 | 80.0 |
| -5 | 80.9 |
| -4 | 81.7 |
| -3 | 83.0 |
| -2 | 83.8 |
| -1 | 84.7 |
| -0.75 | 84.7 |
| -0.5 | 84.9 |
| -0.25 | 83.2 |
| 0 | 63.6 |

The peak SNDR is 84.9 dB at -0.5 dBFS. The overload level, the lowest
input above the peak at which SNDR has fallen 6 dB below it, is 0 dBFS. SNDR crosses 0 dB
85.2 dB below full scale. The spectrum at -6 dBFS is in plots/sweep_spectrum.png and the curve
in plots/sweep_sndr.png.
