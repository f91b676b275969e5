# Whole-circuit run stopped at a clock edge

## Symptom
The dc bench stopped with "Timestep too small; timestep = 2.5e-20: cause unrecorded" 0.1 to 0.6 ns
into a clock edge. Two cases were recorded on the schematic:

| case | stop |
|---|---|
| ff_hot at -40 C, 1.32 V, dcin -0.3 | 34.0257 us, 0.13 ns into a rising edge of 0.5 ns |
| tt, dcin 0.05, clock 45 % high, 2 ns edges through 1 kOhm | 9.8784 us, 0.6 ns into a rising edge |

A given deck stops at the same instant every time. Any change to the numbers moves the stop. A PSP
library rebuilt from the kit's Verilog-A moved the tt stop to a falling edge at 6.4871 us, and
`set xtrtol=3` moved the ff stop into the supply ramp at 0.2888 us.

## Cause
The stop was traced on a short deck that starts from the saved state of the tt run 7 ns before the
edge, with the logic outputs held, and with a build of the kit's PSP model that prints its terminal
voltages at every evaluation. It stops like the full run, after exactly the same 1212 Newton
iterations on the last time point.

1. The circuit is quiet before an edge. After the breakpoint at the start of the ramp the step grows
   from 0.2 to 0.4 ns while clk is still below the clock generator's threshold, and the next attempt
   is 0.8 ns long. That one step covers the switching of na, n1, n2, the phase buffers and lat.
2. Newton diverges from the solution before the edge. na reaches -0.9 V on the third iteration and
   ph2b 9.4 V on the tenth. lat then drives every comparator latch, and by the 57th iteration the
   gate nodes of comparator 6's latch transistors stand at 1e12 V. PSP has no voltage limiting, so
   the next evaluation overflows and the solution vector holds NaN.
3. ngspice retries from the last iterate, not from the last accepted time point. Every retry after
   the NaN fails, at 0.1 ns, 12.5 ps and so on down to 2e-19 s (12 retries of 101 iterations).
   The full run records no cause. The short deck, which has no XSPICE devices, names node clk.

Divergent attempts are common and usually end in an ordinary rejection. In the full tt run, 26 of
the 32 clock edges before the stop had iterations beyond 5 V. Whether one of them overflows depends
on rounding, which is why the stop moves with every change but repeats for a given deck.

The earlier note blamed breakpoints of a pulse source that fell within 1e-20 s of each other. No two
breakpoints collide, and the PWL clock that replaced the pulse source stopped in the same way.
Tolerances only move the stop. Each of the following was tried on the short deck:

| change | result |
|---|---|
| itl4 = 100, gmin = 1e-10 | stops at the same instant |
| reltol 1e-4, or method trap | runs through this edge, because the rounding differs |
| 0.1 to 5 fF on the clk net | runs through this edge, but with 5 fF two of 18 edge times stop |
| clock edges in 8 pieces | no divergent iteration at any of 18 edge times, at trtol 1 and 3 |

The clk net has no capacitance of its own, because the kit's MOS cards place the gate charge behind
an internal gate resistance (about 100 Ohm for a 1/0.13 um device). That is not the cause, as the
table shows.

## Fix
benches/dc.py draws every ramp that it drives in straight pieces, so that each corner is a
breakpoint and the step stays below one piece while the input crosses a threshold:

| source | ramp | pieces |
|---|---|---|
| clock, both edges | edge_ns (0.5 ns by default) | 2 (8 until dd36315) |
| en | 0.5 ns | 8 |
| supply | 1 us | 100 |

The supply ramp needs this once `set xtrtol=3` is used. The ff case with xtrtol 3 stopped at
0.2888 us with a one-piece supply ramp, ran through the ramp with 20 pieces but with divergent
iterations at 0.366 us, and had none with 100 pieces.

The edges of the clock generator's own phases and the comparator decisions are not covered by
this, since the circuit makes them. In the ff case a brief excursion beyond 5 V (20 device
evaluations) was still seen at the first clock edge after en. A run that stops fails its row.

## Runs after the fix
dc bench on the schematic, with the pieced ramps, xtrtol 3 and the en phases of benches/dc.py:

| case | codes error (%FS) | valid (us) | model error (%FS) | DWA errors | y1, y2 peak (V) | time points | CPU (s) |
|---|---|---|---|---|---|---|---|
| ff_hot, -40 C, dcin -0.3 | 0.068 | 1.7533 | 0.1215 | 0 | 0.2759, 0.2118 | 43,071 | 1241 |
| tt, dcin 0.05, 45/55 clock, 2 ns, 1 kOhm | 0.0194 | 1.7024 | 0.0121 | 0 | 0.1047, 0.1252 | 42,074 | 1215 |
| tt, dcin 0.05 | 0.0073 | 1.6852 | 0.0243 | 0 | 0.1048, 0.1292 | 42,666 | 1198 |
| ss_cold, 85 C, 1.08 V, dcin 0.5 | 0.1579 | 1.9528 | 0.1093 | 0 | 0.3447, 0.2477 | 43,681 | 1194 |
| ss_cold, 85 C, 1.08 V, dcin -0.5 | 0.1458 | 1.7930 | 0.1944 | 0 | 0.3446, 0.2478 | 43,566 | 1352 |

At dcin 0.5 en rises 1 ns after a falling clk edge, the latest phase for the clock gate.

## Runs with the extracted OTA
Both recorded cases were run again in `make crossings` on 0c27904, with the extracted OTA, the
power-down rework and the switch sizes of doc/failures/switch-settle.md:

| case | codes error (%FS) | valid (us) | model error (%FS) | DWA errors | time points | CPU (s) |
|---|---|---|---|---|---|---|
| ff_hot, -40 C, 1.32 V, dcin -0.3 | 0.068 | 1.7535 | 0.1215 | 0 | 42,162 | 1496 |
| tt, dcin 0.05, 45/55 clock, 2 ns, 1 kOhm | 0.0073 | 1.7026 | 0.0243 | 0 | 41,705 | 1488 |

Both ran to the end. The CPU times were taken with eleven simulations sharing eight cores.

## Clock edges in two pieces
Each breakpoint cuts the next step to a tenth of the time to the following one, so eight pieces
cost about 35 time points an edge, a sixth of the run (doc/cpu.md). From dd36315 the clock's edges
are drawn in two pieces and en and the supply keep theirs. Both recorded cases were run again on
dd36315 with `signoff sim benches/crossings.toml dc`, the extracted OTA's fingers merged:

| case | codes error (%FS) | valid (us) | model error (%FS) | DWA errors | time points | CPU (s) |
|---|---|---|---|---|---|---|
| ff_hot, -40 C, 1.32 V, dcin -0.3 | 0.068 | 1.7535 | 0.1215 | 0 | 37,110 | 1243 |
| tt, dcin 0.05, 45/55 clock, 2 ns, 1 kOhm | 0.0049 | 1.7026 | 0.0364 | 0 | 36,463 | 1296 |

Both ran to the end. A clock drawn with no breakpoints at all (a B source with tanh edges) stopped
at the first falling edge after en on a short copy of the ss_cold deck, so the pieces stay.

