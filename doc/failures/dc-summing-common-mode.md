# Summing-node common mode of int1 climbing to 0.6 V

## Symptom
In whole-circuit runs the common mode of int1's summing nodes, sampled at the end of each ph2, rose
from vcmi (vdd/4, 0.3 V at 1.2 V) at release to about 0.6 V and settled near 0.59 V at tt and
0.57 V at ss, 85 C, 1.08 V (design review E15). There OTA1's tail keeps 0.114 V against its
0.192 V saturation voltage. int2's summing nodes stayed at 0.31 to 0.35 V. No row measured the
summing nodes, and every OTA1 row holds its inputs at vcmi.

## Cause
lat and clk_logic rose as ph2 fell (the NOR xno3 took ph2), so the comparators' new code, through
the rotator, and the pointer that the logic advances on clk_logic reached DAC1's drivers while
ph2d still held them on. With data-weighted averaging six or seven units change every cycle. Their
bottom plates were driven towards the new rails and released mid-swing as ph2d fell, the pair
short then kept them at that common mode through ph1, and the next ph2 drove them back to the
rails and pushed the difference onto int1's summing nodes. The island of the summing nodes has
only a weak restoring path, because Cs1's bottom plates float in ph2 and DAC1's plates float in
ph1, so a small charge each cycle moves its common mode a long way.

The clkgen bench (plain ngspice on its deck with blocks/clkgen.spice of 2e63383) puts the timing
before the fix at:

| condition | lat after ph2 falls (ns) | ph2d falling to lat rising (ns) | ph2d falling to clk_logic rising (ns) |
|---|---|---|---|
| tt | 0.54 | -1.48 | -1.66 |
| ss, 85 C, 1.08 V | 0.86 | -2.35 | -2.62 |
| ff, -40 C, 1.32 V | 0.35 | -1.01 | -1.13 |

## Fix
lat and clk_logic are now timed from ph2d. A guard stage and a delay stage (the cells of the
non-overlap chain) lie between ph2d and the NOR that makes lat, so both rise 1.4 ns or more after
ph2d has fallen. Their falling edge still follows clk. The clkgen bench prints the margin as
code_after_ph2d_ns, the earlier of lat and clk_logic after ph2d, and the rows code_after_ph2d and
code_after_ph2d_crossings hold it at 1 ns or more. ph2d itself needs up to 0.64 ns from mid-rail
to a tenth of vdd (ss, 85 C, 1.08 V), so 1 ns leaves DAC1's drivers off before the code or the
pointer starts to move.

The stage in front of the NOR was chosen on the clkgen deck at the fastest and slowest crossings
(plain ngspice, ph2d falling to clk_logic rising, which is the earlier of the two):

| stage between ph2d and the NOR | ff, -40 C, 1.32 V (ns) | ss, 85 C, 1.08 V (ns) | transistors |
|---|---|---|---|
| none | 0.24 | 0.62 | 0 |
| two small inverters | 0.30 | 0.72 | 4 |
| delay stage and small inverter | 0.68 | 1.70 | 5 |
| guard stage and small inverter | 1.09 | 2.85 | 6 |
| guard stage and delay stage (kept) | 1.39 | 3.85 | 7 |

Moving lat had three side effects, each mended where it arose.

1. The quantizer bench read the latches 4 ns after clk rose, which the later lat leaves too short
   at ss. It now reads them 3.6 ns after lat rises, as its row states.
2. The clock generator's operating point at full supply does not converge at ss, -40 C, 1.32 V
   with the new stages (gmin and source stepping failed before as well, and the transient
   operating point then stopped). The clkgen bench ramps its supply from 0 V. int1_step and
   switches, which start from the full supply, converge there.
3. lat now rises in a quiet stretch 3 to 8 ns after the clock edge, where the time step grows.
   Both 420-cycle runs on 2838835 stopped with a time step of 2.5e-20 s, at ss_cold 4.7 ns after a
   rising edge (15.92 us) and at ss, 85 C, 1.08 V at 25.51 us, and pd at ff_hot stopped at 1.668 us,
   2.8 ns after a rising edge, as described in doc/failures/dc-clock-breakpoint.md. The dc, power
   and pd benches now hold a breakpoint every nanosecond on the high clock for 9 ns after each
   rising edge.

## Runs after the fix
`signoff sim signoff/spandel.toml dc --corner CORNER`, schematic with the extracted OTA. The
common modes are the values at the end of the run, from a line through the last 20 ends of ph2,
less vcmi, and the slope of that line.

| corner, dcin | commit | int1 (mV) | int1 slope (mV a cycle) | int2 (mV) | int2 slope (mV a cycle) | code error (%FS) |
|---|---|---|---|---|---|---|
| tt, -0.5 | 2838835 | 20.19 | -0.056 | 26.28 | -0.009 | 0.0729 |
| tt, 0.05 | 2838835 | 21.12 | -0.053 | 32.32 | -0.003 | 0.0073 |
| tt, 0.5 | 2838835 | 13.00 | -0.055 | 25.13 | -0.001 | 0.0729 |
| ss_cold, -0.5 | 48dbfe7 | 25.94 | +0.018 | 39.69 | +0.030 | 0.0364 |
| ss_cold, 0.05 | 48dbfe7 | 48.88 | +0.064 | 52.57 | -0.010 | 0.0194 |

int1's summing nodes no longer climb to 0.6 V. They still sit 13 to 49 mV above vcmi and move
slowly, and int2's reach 52.6 mV at ss_cold with dcin 0.05, over the 50 mV row.
