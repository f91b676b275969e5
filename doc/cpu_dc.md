# CPU time of the whole-circuit run

The dc bench integrates about 44 us of the whole circuit (835 transistors with the extracted
OTA's fingers merged, the logic in Icarus through d_cosim) at reltol 1e-3. Most of its time points fall on the clock edges, and about a
quarter of the attempted steps are rejected.

## Truncation tolerance
ngspice sets trtol to 1 when XSPICE devices are present and ignores `.option trtol`. The bench sets
`set xtrtol=3` in its control block. The figures below come from one deck of the dc bench at tt,
dcin 0.05, on the schematic, with the pieced ramps of benches/dc.py. The first row is the same deck
with the xtrtol line removed and run by hand.

| xtrtol | accepted points | rejected points | Newton iterations | CPU (s) | codes |
|---|---|---|---|---|---|
| 1 (default) | 59,172 | 20,529 | 269,606 | 1748 | 96 |
| 3 | 42,666 | 12,874 | 203,450 | 1198 | the same 96 |

Both runs give a codes error of 0.0073 %FS and a model error of 0.0243 %FS. The settled y2 peak
is 0.1307 V with the default and 0.1292 V with xtrtol 3. xtrtol 5 stopped at ss_cold and 7 gave
wrong codes in earlier runs. xtrtol 4 on dd36315 kept all 96 codes at ss_cold with 10 % fewer
iterations, but moved the settled y1 by up to 0.2 mV against xtrtol 3's 0.06 mV (doc/cpu.md), so
3 is kept.

The iterations are ngspice's "Total iterations", which include the operating point. The CPU times
are user plus system time of ngspice, taken while other simulations loaded all eight cores.

## Every run with xtrtol 3

| case | corner | accepted points | rejected points | Newton iterations | CPU (s) |
|---|---|---|---|---|---|
| dcin -0.3 | ff_hot at -40 C | 43,071 | 12,589 | 201,010 | 1241 |
| dcin 0.05, clock 45 % high, 2 ns edges, 1 kOhm | tt | 42,074 | 13,167 | 202,340 | 1215 |
| dcin 0.05 | tt | 42,666 | 12,874 | 203,450 | 1198 |
| dcin 0.5 | ss_cold at 85 C, 1.08 V | 43,681 | 13,458 | 207,950 | 1194 |
| dcin -0.5 | ss_cold at 85 C, 1.08 V | 43,566 | 13,320 | 207,320 | 1352 |

The bench prints these counts as time_points, rejected_points and newton_iterations beside cpu_s.
