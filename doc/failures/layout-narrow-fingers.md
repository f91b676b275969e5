# Layout: DRC on narrow fingers

## Cause

For fingers under 1 um wide the generator puts the bottom gate contact close to the drain and source contacts. Its Metal2 pads then broke M2.b (0.21 um) corner to corner and its Metal1 broke M1.b and M1.d, on the CMFB switches and the power-down devices. Via1 pads of the guard-ring ties had no Metal2 endcap (M2.c1), and the capacitor via stacks had Metal3 and Metal4 pads under the minimum area (M3.d, M4.d).

## Fix

Narrow fingers are generated with gate_to_polycont 0.5 um (the kit's default is 0.22 um) and get extra Metal1 on every pin. The ring-tie vias are 0.3 um and the stack pads 0.6 um square.
