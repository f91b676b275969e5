# Stretch SNDR of 84 dB out of reach within 0.65 mW

## Symptom
The sndr_stretch row (84 dB at -6 dBFS, worst of ten draws) is missed at every corner on the full
loop model: 79.23, 79.76 and 78.85 dB at tt, ss_cold and ff_hot in CI 5fbe461, with the OTA of
f0e1936 (doc/model.md, Results).

## Cause
Besides quantization (-96.1 dBFS in band), OTA1's noise adds -89.0 dBFS alone in draw 8
at tt (CI ce48eab, the draw that attempts 2 and 3 report) and ph1 kT/C -96.2 dBFS. 84 dB at -6 dBFS needs all error except quantization near -91
dBFS. OTA1's in-band noise is flicker of the input pair and output sources plus wideband noise
folded into the band by the sampling. The first part does not scale with the capacitors, and
the second does, with the OTA current that settles them.

## Attempts
| attempt | change | sndr at tt, worst draw | why it stops there |
|---|---|---|---|
| 1, in the product (f0e1936) | input pair 160/0.75 um, output sources 54/2 um | 79.23 dB (draw 7; draw 8 79.43 dB) | OTA1 noise -89.0 dBFS in draw 8 |
| 2, doc/attempts/stretch-2.patch | Cu doubled with every switch of int1, int2 and the DACs | 81.21 dB | OTA1 flicker stays, -90.4 dBFS |
| 3a, stretch-3a.patch | and the input pair at four times its gate area | 81.58 dB | int1_settle 157 ns at ss_cold, 85 C, 1.32 V, over 150 |
| 3b, stretch-3b.patch | and 1.25 times the OTA currents | 81.88 dB | power 0.659 mW, over the 0.65 mW of the stretch |

doc/model.md (Attempts on the circuit) gives every figure and run.

## Fix
None within the stretch's power. With OTA1's noise left out the model gives 87.9 dB and with ph1
kT/C left out 84.5 dB (attempt 3b), so both must fall further: Cu at four times its first value
with twice the OTA current (about 0.86 mW), or chopping or correlated double sampling in OTA1.
The product keeps attempt 1, which meets the 78 dB row at every corner; the stretch row is
printed as missed.
