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

int1's summing nodes no longer climb to 0.6 V. They still sat 13 to 49 mV above vcmi and moved
slowly, and int2's reached 52.6 mV at ss_cold with dcin 0.05, over the 50 mV row (52.57 mV again
on 1f2fd77, with 48.88 mV and a slope of +0.064 mV a cycle on int1).

## The common mode that remained

### Charge account
A probe run (plain ngspice on the dc deck of ss_cold, dcin 0.05, on 1f2fd77, stopped at 16 us,
with the summing nodes, both plates of Cs1 and Cs2 and the bottom plates of units 0, 3 and 6 of
each DAC saved) gives, every third cycle, in mV:

| cycle, counted in ph2 from the first | int1 summing nodes less vcmi, end of ph2 | DAC1 bottom plates less vdd/2, end of ph1 | int2 summing nodes less vcmi | DAC2 bottom plates less vdd/2 |
|---|---|---|---|---|
| 3 | 37.4 | -43.5 to -42.4 | 43.1 | -59.9 to -57.6 |
| 12 | 25.7 | -34.7 to -31.1 | 39.0 | -59.7 to -52.5 |
| 24 | 31.8 | -38.8 to -37.6 | 45.9 | -63.1 to -60.7 |
| 36 | 36.3 | -44.7 to -41.0 | 49.2 | -69.3 to -62.1 |

At the end of ph2 every DAC plate sits on its rail (common mode vdd/2 within 0.01 mV), and the top
plates reach vcmi in ph1 within 0.01 mV. The DAC pairs' common mode in ph1, though, sits 31 to
69 mV below vdd/2, and it grows with the summing nodes' offset. When ph1 rises, ph2d has already
turned the DAC drivers off and ph1d has not yet shorted the pair, so both plates float and follow
their top plates down from the summing nodes to vcmi. The short then keeps that common mode through
ph1, and the next ph2 drives the plates back to the rails and returns the same charge to the
summing nodes. The DAC capacitors thus carry their common-mode charge unchanged through the reset
of their top plates, and so do Cs1 and Cs2, whose bottom plates float, shorted, in ph2. Only the
plates' own wiring and junction capacitance, about 7 % of a unit, pulls the summing nodes back to
vcmi: with k the fraction by which a floating bottom plate follows its top plate and d the
common-mode charge that the switches leave each cycle, referred to the DAC's capacitance, the
summing nodes settle at d / (1 - k) from vcmi, about 14 d, at about 1 % a cycle. A few mV of charge
injection each cycle thus holds them tens of mV away, and they reach it only over hundreds of
cycles.

### Second fix
The shorted DAC pair is held at vcm through ph1 (blocks/dac.spice, xcm1 and xcm2: a 0.5 um nmos on
ph1d and a 1/0.18 um pmos on ph1db from bp to vcm; the short takes it to bn). The pair's common mode
in ph1 is then that of the rails in ph2, each unit's capacitors are reset in common mode with their
top plates, and the summing nodes' offset becomes that of vcm from vdd/2 and of the switches'
charge, without the factor 1 / (1 - k). The extra gate on ph1d and ph1db (7 and 14 um over both
DACs) took ph1 falling to ph2 rising to 12.04 ns at ss, 85 C, 1.08 V in the clkgen bench, over its
12 ns, so the two buffers that drive ph1db and ph1d are a third wider (blocks/clkgen.spice,
clkgen_drv), which gave 11.60 ns there. With the pmos at 0.13 um the dc run at ss_cold stopped in
the supply ramp on a time step too small (0.574 us); at 0.18 um, as in the clock buffers, it runs.

### Runs after the second fix
`signoff sim signoff/spandel.toml dc --corner CORNER` (ss_cold, all three inputs, run fix_ss_cold)
and `--samples 0 --at dcin=0.05` at tt and at ss, 85 C, 1.08 V (the latter through
benches/crossings.toml), schematic with the extracted OTA. The runs at tt and at ss, 85 C, 1.08 V
were made on the working tree of 3c2dcc9 before its pmos was lengthened to 0.18 um and before the
wider ph1d buffers; the ss_cold runs are 3c2dcc9 itself. Common modes less vcmi at the end of the
run, and their slopes, as above.

| corner, dcin | int1 (mV) | int1 slope (mV a cycle) | int2 (mV) | int2 slope (mV a cycle) | code error (%FS) |
|---|---|---|---|---|---|
| tt, 0.05 | 6.12 | -0.001 | 13.09 | -0.001 | 0.0073 |
| ss, 85 C, 1.08 V, 0.05 | 2.22 | -0.004 | 7.93 | -0.004 | 0.0073 |
| ss_cold, -0.5 | 2.45 | +0.001 | 6.74 | +0.000 | 0.0486 |
| ss_cold, 0.05 | 3.25 | +0.001 | 3.20 | -0.007 | 0.0170 |
| ss_cold, 0.5 | 0.42 | -0.003 | 3.45 | -0.004 | 0.0121 |

Both integrators' summing nodes now sit within 14 mV of vcmi and move by less than 0.01 mV a
cycle. The two 420-cycle runs of make crossings (`signoff sim benches/crossings.toml dc --samples 0
--corner ss_cold --at dcin=0.05 --at cycles=420`, and the same at 85 C and 1.08 V; 3c2dcc9,
doc/crossings.md) judge the last 96 codes, after 319 skipped:

| condition | int1 (mV) | int1 slope | int2 (mV) | int2 slope | code error (%FS) | model_match (%FS) | dwa errors | CPU |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 3.27 | -0.000 | 3.07 | +0.004 | 0.0292 | 0.0486 | 0 of 418 cycles | 4491 s |
| ss, 85 C, 1.08 V | 1.73 | -0.002 | 7.70 | -0.002 | 0.0194 | 0.0000 | 0 of 418 cycles | 4099 s |

Both have settled, and every dc row is met over the last 96 codes. The run at 85 C logged 417
d_cosim time reversals of at most 3.80 ps, inside the 10 ps that the dc bench accepts
(doc/failures/dc-cosim-time-reversal.md); the 125-cycle runs at 85 C and 1.08 V logged 113 to 115.

### What the second fix left open
The CI run of abb5fec met every summing-node row at every corner, and failed on two rows that the
second fix moved. switch_settle at ss_cold reads 164.8 ns for both DAC groups (102.2 ns at tt,
-40 C, 1.08 V): the 0.5/1 um vcm switches bring each pair's common mode to 14 bits only at the
end of ph1, while the differential short settles as before. A hold that meets 100 ns there needs
several times that gate on ph1d, against 0.19 ns of non-overlap margin. The pd run at ff_hot stops
at 1.314 us on a time step too small at node clk: plain ngspice on its deck passes that point with
the plain phase buffers in place of the wider ph1d buffers, and stops without the vcm switches, so
the wider buffers set it off. Both stand in signoff/pending, not yet reworked.
