# Device count and CPU time

The CPU time of a whole-circuit run is its number of Newton iterations times the cost of one
iteration, and about five sixths of that cost is the evaluation of the PSP transistor models
(ngspice's matrix load time). On this machine each transistor adds 6 to 7 us of load time to every
iteration, while the matrix factor and solve take 11 % and 3 % of the run. The dc bench's CPU time
therefore follows its transistor count and its iteration count, and the budget can only be met by
cutting one of the two.

## Devices

Counted by benches/device_count.py through the subcircuit hierarchy of blocks/ and top/ (kit MOS
instances; capacitors, resistors and wire loads are not counted) on dd36315. The dc bench prints its
own count as `transistors`.

| block | schematic | instances in the modulator | in the dc bench on 54a01ab | in the dc bench on dd36315 |
|---|---|---|---|---|
| ota | 41 | 2 | 119 (extracted) | 42 (extracted, fingers merged) |
| int1, int2 (each: ota, switches, dac) | 155 | 1 each | 233 | 156 |
| dac | 98 | 2 (inside int1 and int2) | 98 | 98 |
| comparator | 39 | 7 | 39 | 39 |
| ladder | 3 (and 28 rppd units) | 1 | 3 | 3 |
| quantizer (ladder and comparators) | 276 | 1 | 276 | 276 |
| rotator | 90 | 1 | 90 | 90 |
| clkgen | 106 | 1 | 106 | 106 |
| bias | 13 | 1 | 13 | 13 |
| reset drivers | 6 | 1 | 6 | 6 |
| analog core (spandel_core) | 801 | | 957 | 803 |
| d_cosim output drivers of the logic | 32 | | 32 | 32 |
| whole circuit | 833 | | 989 | 835 |
| logic as standard cells (69 cells and the core's footer) | 687 | power and pd benches only | | |

Since 3c2dcc9 each DAC unit holds its shorted pair at vcm through ph1 with two more transistors,
so each DAC has 112 and the dc bench prints 870 transistors (with the extracted OTA's fingers
merged), against 842 before.

Magic's LVS extraction writes every finger of a transistor as its own instance, so the extracted OTA
has 119 transistors where its schematic has 41, and the dc bench held 989 transistors against the
850 of the architecture's budget. The dc bench now merges parallel fingers of the extracted netlist
into one device (benches/fingers.py). Fingers join only when their four nets, model, length and
finger width agree, and the merged device carries the summed width and junction areas with ng set to
the finger count, which is the form the kit's PSP wrapper takes. A merged group of four fingers gave
the drain current of the four to 2 parts in 1e10 at ss_cold. The input pair's two dummies, whose
terminals are all on src, become one device of two fingers, hence 42 and not 41. The power and pd
benches are plain decks and still simulate 119 transistors in each OTA.

## Where the dc run spends its time

The reference run (build/ref_ss, `signoff sim signoff/spandel.toml dc --corner ss_cold --at
dcin=0.05` on 54a01ab) took 45,413 accepted and 15,011 rejected time points and 227,040 Newton
iterations, so 3.8 iterations for every attempted step. ngspice reports iterations only as a total,
so they are taken to follow the attempted steps. The supply ramp took 477 points and the clock
before en 387, and the other 98 % fall after en, at 365 to 376 a cycle. The table gives the accepted
points of one cycle after valid by their time from the start of the rising bench clock edge, before
and after the change to the clock's edges. The events are those of a probe run with the clock
generator's nodes saved (build/short/probe).

| ns after the rising edge | events | points a cycle, 54a01ab | points a cycle, dd36315 |
|---|---|---|---|
| 0 to 0.5 | rising bench clock ramp | 35 | 10 |
| 0.5 to 1.5 | ph2 falls | 22 | 20 |
| 1.5 to 2 | lat and clk_logic rise, comparators decide, ptr from the logic | 22 | 22 |
| 2 to 3.5 | therm, rotator, ph2d falls | 26 | 26 |
| 3.5 to 8.5 | | 17 | 17 |
| 8.5 to 10.5 | ph1 rises | 20 | 20 |
| 10.5 to 13 | ph1d rises, DAC pairs shorted | 23 | 23 |
| 13 to 30 | int1 and int2 sample | 22 | 22 |
| 30 to 177.6 | rest of ph1 | 11 | 11 |
| 177.6 to 178.1 | falling bench clock ramp | 35 | 9 |
| 178.1 to 179.5 | lat and clk_logic fall, code from the logic, ph1 falls | 37 | 36 |
| 179.5 to 181 | ph1d falls | 15 | 15 |
| 181 to 186 | | 16 | 16 |
| 186 to 188 | ph2 rises | 19 | 19 |
| 188 to 190 | ph2d rises, DAC plates to the rails | 19 | 19 |
| 190 to 207 | integration | 24 | 24 |
| 207 to 355.1 | rest of ph2 | 11 | 11 |
| whole cycle | | 376 | 322 |

Each PWL corner of the bench clock is a breakpoint, and ngspice cuts the first step after a
breakpoint to a tenth of the time to the next one. An edge in eight pieces of 62.5 ps thus cost
about 35 points, and in two pieces it costs about 10. What remains is spread over a dozen groups of
circuit events of 15 to 37 points each, and none holds more than an eighth of the cycle.

## Truncation tolerance

The dc bench integrates about 44 us of the whole circuit (835 transistors with the extracted
OTA's fingers merged, the logic in Icarus through d_cosim) at reltol 1e-3. Most of its time points
fall on the clock edges, and about a quarter of the attempted steps are rejected.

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
iterations, but moved the settled y1 by up to 0.2 mV against xtrtol 3's 0.06 mV (Changes tried, below), so
3 is kept.

The iterations are ngspice's "Total iterations", which include the operating point. The CPU times
are user plus system time of ngspice, taken while other simulations loaded all eight cores.

### Every run with xtrtol 3

| case | corner | accepted points | rejected points | Newton iterations | CPU (s) |
|---|---|---|---|---|---|
| dcin -0.3 | ff_hot at -40 C | 43,071 | 12,589 | 201,010 | 1241 |
| dcin 0.05, clock 45 % high, 2 ns edges, 1 kOhm | tt | 42,074 | 13,167 | 202,340 | 1215 |
| dcin 0.05 | tt | 42,666 | 12,874 | 203,450 | 1198 |
| dcin 0.5 | ss_cold at 85 C, 1.08 V | 43,681 | 13,458 | 207,950 | 1194 |
| dcin -0.5 | ss_cold at 85 C, 1.08 V | 43,566 | 13,320 | 207,320 | 1352 |

The bench prints these counts as time_points, rejected_points and newton_iterations beside cpu_s.

## Changes tried

Each change was first run on a 7 us copy of the reference deck (ss_cold, dcin 0.05, stopped about
eight cycles after valid), which is for measuring only. Accuracy is taken against the same copy at
reltol 1e-4: the largest difference of y1 and y2 sampled 2 ns before each rising clk_logic edge, 11
edges after release. CPU is user plus system time while other simulations shared the machine, so it
scatters by about 10 %. Counts of points and iterations are exact.

| run | change | accepted points | rejected | Newton iterations | CPU (s) | y1, y2 against reltol 1e-4 (mV) | kept |
|---|---|---|---|---|---|---|---|
| base | none (54a01ab) | 5941 | 1701 | 28,075 | 226.9 | 0.015, 0.149 | |
| tight | reltol 1e-4 | 11,319 | 4119 | 54,100 | 522.2 | | reference only |
| p2 | clock edges in 2 pieces | 5003 | 1687 | 25,543 | 202.7 | 0.010, 0.072 | yes |
| merge | extracted fingers merged | 5950 | 1689 | 28,067 | 197.8 | 0.004, 0.054 | yes |
| p2m | both | 5014 | 1683 | 25,581 | 176.3 | 0.005, 0.055 | yes |
| p2mx4 | both, set xtrtol=4 | 4573 | 1381 | 23,341 | 142.3 | 0.007, 0.057 | no, see below |
| p2trap | clock edges in 2 pieces, method trap | 3718 | 1023 | 19,824 | 162.5 | 0.040, 0.644 | no |
| p2mb | p2m with the logic's output bridges at 1 ns edges | 5025 | 1714 | 25,827 | 178.0 | 0.048, 0.161 | no |
| p2mnc | p2m with the code outputs of the logic left unbridged | 4991 | 1743 | 25,661 | 177.4 | not read | no |
| p2mt50 | p2m with a 50 ns maximum step | 4916 | 1686 | 25,308 | 184.9 | 63, 135 | no |
| tanh | clock as a smooth B source with no breakpoints | stopped at 2.239 us | | | | | no |

The trapezoidal rule saved a fifth of the iterations, but moved y1 by 40 uV and y2 by 0.64 mV
against reltol 1e-4, four times the error of the reference. Slower bridges at the logic's outputs
saved nothing, since the transistor drivers behind them make their own edges, and leaving the code
outputs unbridged saved nothing either. A clock with no breakpoints stopped with "timestep too
small" at the first falling edge after en, the failure of doc/failures/dc-clock-breakpoint.md. The
two cases of that note ran to the end on dd36315 with two pieces an edge.

Whole runs at ss_cold, dcin 0.05, were compared with the reference run code by code and at the same
116 sampling instants. build/short/full_x3 is the deck of build/r2_ss_005 run again alone, with the
same counts.

| run | settings | transistors | accepted points | rejected | Newton iterations | CPU (s) | codes | largest y1, y2 difference (mV) |
|---|---|---|---|---|---|---|---|---|
| build/ref_ss | 54a01ab | 989 | 45,413 | 15,011 | 227,040 | 1882 | reference | |
| build/r2_ss_005 | dd36315 (2-piece clock edges, merged fingers, xtrtol 3) | 835 | 38,785 | 14,947 | 209,470 | 1370 | all 96 equal | 0.059, 0.632 |
| build/short/full_x3 | the same deck | 835 | 38,785 | 14,947 | 209,468 | 1296 | all 96 equal | 0.059, 0.632 |
| build/new_ss_005 | as dd36315 with xtrtol 4 | 835 | 34,697 | 12,073 | 188,440 | 1210 | all 96 equal | 0.203, 4.10 |

All of them give a codes error of 0.0194 %FS, a model error of 0.0121 %FS, valid at 1.686 us and no
DWA error. The machine's load average rose to 20 during build/r2_ss_005, which took 6 % more CPU
time than the same deck in build/short/full_x3. The y2 differences grow slowly over the run because
int2 integrates y1's difference every cycle while the codes stay equal, and the merge alone, which
leaves the circuit as it was, already moved y2 by 0.15 mV against the base copy within 11 cycles.
The y1 difference is therefore the one that is held to 0.1 mV. With xtrtol 4 it reached 0.2 mV after
the 75th cycle, so xtrtol stays at 3. The xtrtol 4 run at dcin -0.5 (build/new_ss_m05) met every row
in 1215 CPU s. A larger maximum step (50 ns against the 20 ns that the tran step sets) saved 2 % of
the points on the short copy (p2mt50) but moved y1 by 63 mV and changed codes, so it was dropped.

The committed settings were also run through `signoff sim` at other corners on dd36315, and every
row of the dc bench was met in each:

| run | corner, dcin | accepted points | rejected | Newton iterations | CPU (s) | codes error (%FS) | model error (%FS) | valid (us) |
|---|---|---|---|---|---|---|---|---|
| build/r3_tt_005 | tt, 0.05 | 37,278 | 14,372 | 201,700 | 1456 | 0.0049 | 0.0364 | 1.6855 |
| build/r3_ss_05 | ss_cold, 0.5 | 38,548 | 14,485 | 206,330 | 1531 | 0.0607 | 0.0121 | 1.9532 |
| build/r3_ff_05 | ff_hot, 0.5 | 36,530 | 11,792 | 188,620 | 1372 | 0.1093 | 0.0607 | 1.9525 |
| build/r2_ff_cold_high | ff_hot at -40 C, -0.3 | 37,110 | 13,076 | 194,750 | 1243 | 0.068 | 0.1215 | 1.7535 |
| build/r2_tt_slow | tt, 0.05, 45/55 clock, 2 ns, 1 kOhm | 36,463 | 14,491 | 201,270 | 1296 | 0.0049 | 0.0364 | 1.7026 |

The CPU times of these runs were taken with a load average of 8 to 20 on eight cores, so they are
less exact than the counts (the same deck took 1296 and 1370 s at ss_cold). Against the d6097f3 CI
runs at the same corners the time points fell by 12 to 15 %.

No circuit change was made. The event groups above each cost 15 to 37 points, so a change to one
block (comparator preamps and resets, DAC drivers, the clock generator's edges) saves a few percent
at most, and each would have to be checked on its block benches at three corners.

## CPU time

One core each, `set num_threads=1`, from the process times of the runs named (user plus system,
taken while other simulations shared the machine, so a run alone is somewhat faster). Benches other
than dc were not run again.

| bench | corner | runs in CI | CPU each | source |
|---|---|---|---|---|
| int1_ac | tt | 15, and 3 for a fault | 3 s | signoff sim, schematic |
| int2_ac | tt | 15 | 4 s | signoff sim, schematic |
| int1_step | tt | 15 | 18 s | signoff sim, schematic |
| clkgen | tt | 15 | 2 s | signoff sim, schematic |
| switches | tt, ss_cold | 15 | 120 s, 153 s | signoff sim, schematic |
| quantizer | ss_cold | 90, and 3 at prior 2 | about 41 s (reltol 1e-4, 30 samples on 8 cores) | signoff sim, schematic |
| model | all three | 30, and 30 for a fault | 41 s on average | signoff run (DAC and quantizer decks, then the loop model) |
| dc on 54a01ab | ss_cold | 3 | 1882 s (dcin 0.05) | build/ref_ss, extracted OTA |
| dc on dd36315 | tt | 3 | 1456 s (dcin 0.05) | build/r3_tt_005, extracted OTA with merged fingers |
| dc on dd36315 | ss_cold | 3 | 1296 to 1370 s (dcin 0.05), 1531 s (dcin 0.5) | build/r2_ss_005, build/short/full_x3, build/r3_ss_05 |
| dc on dd36315 | ff_hot | 3 | 1372 s (dcin 0.5) | build/r3_ff_05 |
| power | tt | 1 | 529 s | signoff sim, schematic |
| pd | ff_hot | 1 | 255 s | signoff sim, schematic |
| logic | none | 1 | 2 s | benches/logic.py |
| flow | none | 1 | 139 s | benches/flow.py |

## CI

`.ci/run` installs the packages, runs `make test` and then `signoff run` on both configurations. The
last timed run was on d6097f3: `.ci/run` in a clean clone with an empty HOME, timed by
/usr/bin/time: 76 min 47 s of wall time and 469 CPU minutes (28,024 s user, 97 s system), ending in
SIGNOFF PASS for both configurations. The machine's eight cores were shared with the block runs of
`make crossings` at nice 15 for the whole run, so the wall time is somewhat longer than on an idle
machine; their CPU time is not in the figure. The nine dc runs of the extracted-OTA circuit took
these CPU times:

| corner | dcin -0.5 | dcin 0.05 | dcin 0.5 | time points |
|---|---|---|---|---|
| tt | 1511 s | 1491 s | 1512 s | 43,409 to 44,034 |
| ss_cold | 1627 s | 1755 s | 1645 s | 44,916 to 45,413 |
| ff_hot | 1429 s | 1427 s | 1283 s | 41,502 to 42,259 |

None of them reported a d_cosim time reversal. The benches' shares of that run, from the CPU times
above:

| bench | runs | CPU minutes | share |
|---|---|---|---|
| dc | 9 | 228 | 49 % |
| quantizer | 90 samples, and 3 at prior 2 for threshold_memory (about 280 s each, build/q_ss) | 62 and 14 | 16 % |
| model | 30 for the sndr row, 30 for the dac_bit_swap fault | 41 | 9 % |
| switches | 15 | about 34 | 7 % |
| power, pd | 2 | 13 | 3 % |
| int1_ac, int2_ac, int1_step, clkgen | 63 | about 7 | 1 % |
| ota.toml, flow, logic, pd_blocks, ota_swing, make test | | about 70, not timed one by one | 15 % |

The dc runs also set the wall time, since each takes 20 to 30 minutes on one core and nine of them
share eight cores with the rest. Only the dc bench was changed here.

## CI run of 5fbe461

`.ci/run` in a clean clone beside the shared lock, with an empty HOME, timed by /usr/bin/time, on
5fbe461 (the full loop model, the OTA with the larger input pair, and the dc bench of dd36315):
77 min 7 s of wall time and 491 CPU minutes (29,302 s user, 130 s system), ending in SIGNOFF PASS
for both configurations (48 of 48 spec items and 3 of 3 faults in spandel.toml, the lock compared).
The machine ran nothing else of note. signoff timed the spec group at 3616 s and the faults at
934 s, most of that the dac_bit_swap fault, whose sndr row runs the model bench's 30 draws again.
The nine dc runs, each with the model's block decks at its corner (about 60 CPU s of the figure):

| corner | dcin -0.5 | dcin 0.05 | dcin 0.5 | time points | Newton iterations | transistors |
|---|---|---|---|---|---|---|
| tt | 1299 s | 1341 s | 1318 s | 37,379 to 38,058 | 202,478 to 204,105 | 835 |
| ss_cold | 1420 s | 1385 s | 1385 s | 38,480 to 38,729 | 206,074 to 208,908 | 835 |
| ff_hot | 1266 s | 1218 s | 1137 s | 35,670 to 36,693 | 186,864 to 190,494 | 835 |

None reported a d_cosim time reversal. The 30 draws of the model bench took 63 CPU s on average,
against 41 s before the model held its full error set. The dc runs took 11 % less CPU than in the
d6097f3 run, and the model and its fault took more, so CI's total grew from 469 to 491 CPU minutes
and its wall time stayed at 77 minutes, against 45.

## CI run of ce48eab

The same `.ci/run` on ce48eab, which differs from 5fbe461 in benches/fingers.py (fingers join only
within their own subcircuit, with the same output on the extracted OTA) and in documents, ended in
SIGNOFF PASS for both configurations in 64 min 55 s of wall time and 415 CPU minutes (24,813 s
user, 112 s system), with the machine otherwise idle. Every dc run took the same time points and
Newton iterations as in the 5fbe461 run, and 10 to 17 % less CPU: 1092 to 1106 s at tt, 1165 to
1188 s at ss_cold and 940 to 1029 s at ff_hot, block decks included. The model bench's draws took
52 CPU s on average. The difference from the 5fbe461 run is the load of other simulations on the
machine during that run's first minutes.

## Budget

One dc run at ss_cold must take at most 10 CPU minutes with its block simulations and model, of
which the model's block simulations take about one. On dd36315 the run at ss_cold, dcin 0.05, took
1370 CPU s through `signoff sim` (build/r2_ss_005) and 1296 CPU s when its deck was run again
(build/short/full_x3), 2.4 times the 540 s left for it. In the CI run of ce48eab, on an otherwise idle
machine, the three ss_cold runs took 1165 to 1188 CPU s with their block decks. That is the best figure with every accuracy
check met. Against 54a01ab it takes 8 % fewer Newton iterations on 16 % fewer transistors, 22 %
fewer model evaluations in all. Its CPU time fell by 31 %, partly because the machine was less
loaded than in the reference run. In the CI run of 5fbe461 the nine dc runs
came to 199 CPU minutes and CI to 491 CPU minutes and 77 minutes of wall time on eight cores,
against 45. The budget row stays in signoff/pending.

Reaching the budget needs close to three fifths fewer model evaluations than dd36315. The measured
breakdown leaves these routes, none of which was taken:

| route | effect | cost |
|---|---|---|
| fewer transistors in the comparators (273 in the dc bench) and DAC units (196) | load time in proportion | a redesign of both blocks, with their benches at three corners and the crossings |
| the logic's code and valid outputs read as digital values, not through eight transistor inverters | 2 % of the transistors, no time points (p2mnc) | a change to top/ctrl_cosim.spice and dc.py |
| the power and pd benches as command benches that merge the fingers too | 9 % of their transistors, about 1 CPU minute of CI | two decks rewritten as scripts |
| the 18 cycles that the dc run simulates after the 96th code, which only the dwa row reads | 14 % of a run | a shorter run, which the project's rules do not allow without a decision |

## Attempts and analysis

Three changes have been made to bring the dc run within its budget, each measured: xtrtol 3 (D10,
36,998 against 56,647 time points at ss_cold), clock edges in two pieces (14 % fewer time points)
and the extracted fingers merged (989 to 835 transistors). The settings that cut more time points
(xtrtol 4, method trap, a 50 ns maximum step, slower logic bridges, a clock with no breakpoints)
each moved y1 past 0.1 mV, changed codes or stopped the run (the tables above). The best figure
with every accuracy check met is 1165 to 1188 CPU s at ss_cold in the CI run of ce48eab.

The budget is out of reach for this circuit on this simulator at the accuracy that the dc and
model_match rows need, by these figures from that run and the 5fbe461 run, which took the same
counts:

| quantity | now | within 600 s |
|---|---|---|
| CPU of the block decks and model in a dc run | about 55 s | 55 s |
| CPU of the whole-circuit deck | about 1120 s | at most 545 s |
| transistors | 835 | |
| Newton iterations | 206,074 to 208,909 | |
| CPU per transistor and iteration | 6.4 us | 6.4 us |
| transistors times iterations | 174 million | at most 85 million |
| iterations a cycle, over the 112.6 cycles of 40 us | about 1850 | at most 900 at 835 transistors |
| transistors at 1850 iterations a cycle | 835 | at most 406 |

At the 720 transistors that the architecture gives as the bare minimum of its blocks (design
review R14), the run would have to take at most 1040 iterations a cycle, 56 % of now. At the
present iterations a cycle it would have to hold at most 406 transistors, fewer than the blocks
need. Iterations a cycle are about 344 accepted time points, 133 rejected ones and 3.9 Newton
iterations to each attempted step. The time points sit in about sixteen groups of circuit events
of 9 to 36 points each (the table of one cycle above), so no one block holds more than an eighth of
them, and the settings that take fewer points lose the accuracy that model_match reads. A redesign
of the comparators and DAC units with fewer transistors saves load time in proportion (a third of
them at most, 273 and 196 of 835) and cannot close a factor of two. The CI wall time follows:
415 CPU minutes on eight cores is 52 minutes with perfect packing, and the nine dc runs of 19 to 20
minutes each on one core set it. With every dc run at 600 s, CI would come to about 335 CPU
minutes, 42 minutes at perfect packing.

cpu_budget therefore stays in signoff/pending with this analysis and its best figure.

## CI run of 70af9cd

`.ci/run` in a clean clone beside the shared lock, with an empty HOME, timed by /usr/bin/time, on
70af9cd (the model bench's int1 load built from top/int2.spice; the circuit as in ce48eab): 68 min
31 s of wall time and 443 CPU minutes (26,478 s user, 124 s system), ending in SIGNOFF PASS for
both configurations (48 of 48 spec items, 3 of 3 faults, the lock compared). signoff timed the
spec group at 3244 s and the faults at 792 s. The dc runs took 1131 to 1187 CPU s at ss_cold with
their block decks, 1083 to 1097 s at tt and 1013 to 1072 s at ff_hot. The best figure for the
budget is still 1131 s at ss_cold, against 600.

## CI run of abb5fec

`.ci/run` in a clean clone beside the shared lock, with an empty HOME, timed by /usr/bin/time, on
abb5fec (the DAC pairs held at vcm through ph1, 870 transistors in the dc bench, and the dc, power
and pd benches' breakpoints every nanosecond after each rising clock edge): 57 min 25 s of wall
time and 431 CPU minutes (25,760 s user, 99 s system). signoff timed the spec group at 3377 s.
The machine ran nothing else for that run's length. The run ended in SIGNOFF PASS for ota.toml and
SIGNOFF FAIL for spandel.toml (switch_settle, pd_current and the dac_bit_swap fault; README,
Results), and the faults group stopped after 6 s on the fault whose patch no longer applied, so
that fault's 30 model draws, about 13 minutes of CPU in earlier runs, are not in the figure. The
nine dc runs, each with its block decks:

| corner | dcin -0.5 | dcin 0.05 | dcin 0.5 | time points | Newton iterations |
|---|---|---|---|---|---|
| tt | 1196 s | 1166 s | 1187 s | 42,293 to 43,453 | 214,191 to 219,726 |
| ss_cold | 1281 s | 1309 s | 1250 s | 43,096 to 43,325 | 219,400 to 221,711 |
| ff_hot | 1115 s | 1080 s | 1067 s | 39,719 to 41,506 | 198,775 to 202,907 |

None reported a d_cosim time reversal. The best figure for the budget is now 1250 s at ss_cold,
against 600.
