# Layout: fingers drawn from a misread ng

## Cause

The script's schematic reader accepted only values with a "u" suffix, so ng (a bare number) was never read and every device got one finger. The tail was drawn as one 144 um finger and the input pair as two of 24 um. LVS still matched, because the compare adds parallel widths. In the extracted netlist the OTA drew about 47 uA in place of 143 uA at tt and the gain bench found no unity-gain crossing. A single 144 um lv PMOS finger at Vsg 0.455 V carries 0.18 uA in the kit's model against 85 uA for 16 fingers of 9 um (debug deck, tt, schematic model).

## Fix

The reader takes values with or without the unit suffix, and a unit width is computed in floating point so that 27 um over 6 fingers is not truncated. Check the finger widths in build/extracted/ota.spice after a change of size.
