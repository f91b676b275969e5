# Loop gain fit

This file is written by model/fit_gains.py from the ota_swing bench, worst of the corners and crossings (ss, 85 C, 1.08 V, extracted OTA); edit the inputs, not this file.

The loop keeps the noise transfer (1 - z^-1)^2 of two delaying integrators with a quantizer gain kq.
With Cs1 = 7 Cu, the LSB vdd/n gives kq = 2n/7, so Cf2 = n Cu gives kq b2 = 2 and Cs2 = Cf1/2 gives
kq c2 a1 = 1. The fit takes the finest LSB in the 80 to 100 mV range at 1.2 V whose divider is even,
so that vcmi = vdd/4 stays a ladder tap, and then the smallest even Cf1 that keeps y1 inside the
OTA1 window. Both windows are the worst swings over the corners and their crossings of
temperature and supply, less 50 mV on each output.

| input | value |
|---|---|
| OTA1 linear swing, worst case (differential) | -0.379 to +0.379 V |
| OTA2 linear swing, worst case (differential) | -0.472 to +0.472 V |
| OTA1 window after margins | +-0.279 V |
| OTA2 window after margins | +-0.372 V |
| supply for the fit | 1.08 V |

| result | value |
|---|---|
| LSB | vdd/14 (85.7 mV at 1.2 V, 77.1 mV at 1.08 V) |
| Cs1, Cf1 | 7 Cu, 36 Cu |
| Cs2, Cf2 | 18 Cu, 14 Cu |
| DAC units | 7 x Cu on each integrator |
| y1 peak (ideal loop, 1.08 V) | 0.266 V of +-0.279 V |
| y2 peak (ideal loop, 1.08 V) | 0.243 V of +-0.372 V |
| thresholds | +-0.231 V at 1.08 V |

The peaks are taken over a -6 dBFS sine and the DC inputs -0.5, 0.05 and 0.5 FS, after 64 cycles.

## The OTA in the product

The fit above is kept on the ranges it was made with. The OTA in the product measures wider
ranges in the ota_swing bench on 656a45a at ss_cold and its crossings of -40 and 85 C, 1.08 and 1.32 V (extracted OTA), worst at ss, 85 C, 1.08 V. The table gives the fitted gains
against them, from the same ideal loop at 1.08 V. The largest DC input is the largest, in
steps of 0.01 FS, whose settled y1 peak stays inside the range or the window at either sign.

| figure | OTA1 | OTA2 |
|---|---|---|
| linear swing (differential) | -0.413 to +0.413 V | -0.488 to +0.488 V |
| window after margins | +-0.313 V | +-0.388 V |
| peak of the fit's test inputs | 0.266 V | 0.243 V |

| largest DC input | value |
|---|---|
| y1 inside OTA1's range | 0.84 FS |
| y1 inside OTA1's window | 0.60 FS |
