# Stretch SNDR of 84 dB out of reach within the stretch's conditions

## Symptom
The sndr_stretch row (84 dB at -6 dBFS, worst of ten draws) is missed at every corner on the
repaired loop model (independent noise streams, design review E1): 81.36, 81.55 and 80.65 dB at
tt, ss_cold and ff_hot on the block decks of fb38e2f (doc/model.md, Results).

## Cause
Besides quantization (-96.1 dBFS in band), OTA1's noise adds -89.8 to -88.5 dBFS alone at ff_hot
and ph1 kT/C -96.1 to -94.9 dBFS. 84 dB at -6 dBFS needs all error except quantization near
-91 dBFS. OTA1's in-band noise is the flicker of its input pair and output sources plus wideband
noise folded into the band by the sampling. The first part does not scale with the capacitors,
and the second does, with the OTA current that settles them.

## Attempts
The stretch allows int1_settle of at most 135 ns at every corner and crossing, 0.75 mW at tt,
every other row met, and a figure of merit no lower than the product's. Every figure below is the
repaired model on each attempt's block decks on ba0b26c; doc/model.md (Attempts on the circuit)
gives the runs and the circuit figures.

| attempt | change | sndr, worst draw, tt / ss_cold / ff_hot | why it stops there |
|---|---|---|---|
| 1, in the product (f0e1936) | input pair 160/0.75 um, output sources 54/2 um | 81.36 / 81.55 / 80.65 dB | OTA1 noise |
| 2, doc/attempts/stretch-2.patch | Cu doubled with every switch of int1, int2 and the DACs | 82.64 / 83.10 / 82.56 dB | OTA1 flicker stays, -91.1 to -90.3 dBFS at ff_hot |
| 3a, stretch-3a.patch | and the input pair at four times its gate area | 83.68 / 84.15 / 83.14 dB | int1_settle 157.1 ns at ss, 85 C, 1.32 V |
| 3b, stretch-3b.patch | and 1.25 times the OTA currents, 0.659 mW | 83.52 / 83.90 / 83.17 dB | 0.83 dB short at ff_hot |
| 4, stretch-4.patch | int1 and DAC1 at three times Cu, int2 as in the product, the pair of 3a, OTA1 at 15 uA | 84.31 / 84.79 / 84.15 dB | int1_settle 154.3 ns at ss, 85 C, 1.32 V, and the step moves OTA1's output common mode by up to 3.8 mV |

## Fix
None within the stretch's conditions. The three recorded attempts (2, 3a and 3b) all miss on the
repaired model, and attempt 4, which meets 84 dB on the model, misses int1_settle with 1.5 times
OTA1's current. What remains is that attempt with about 1.8 times OTA1's current and a
common-mode feedback sized for three times the load, in a redrawn OTA, or chopping or correlated
double sampling in OTA1, a change of architecture. The product keeps attempt 1, which meets the
78 dB row at every corner; the stretch row is printed as missed, and signoff/pending carries it
with attempt 3b's 83.17 dB as its best figure.
