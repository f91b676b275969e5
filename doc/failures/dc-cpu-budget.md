# Whole-circuit run over its CPU budget

## Symptom
One dc run at ss_cold must take at most 10 CPU minutes with its block simulations and model. On
54a01ab it took 1882 CPU s at dcin 0.05 (`signoff sim`, extracted OTA), and the CI run of d6097f3
took 1627 to 1755 s at ss_cold.

## Cause
Five sixths of the run is the evaluation of the PSP models, so its CPU time is the transistor
count times the Newton iterations. The extracted OTA had 119 transistors for the 41 of its
schematic, because the extraction writes each finger as an instance, so the bench held 989
transistors against the architecture's 850. The run took 376 time points a cycle, 70 of them on
the eight-piece ramps of the bench clock and the rest in about a dozen groups of circuit events of
15 to 37 points each (doc/cpu.md).

## Attempts
| attempt | result |
|---|---|
| clock edges in two pieces | 14 % fewer time points, 8 % fewer iterations, codes unchanged |
| extracted fingers merged into one device each | 989 to 835 transistors, same iterations |
| xtrtol 4, method trap, 50 ns maximum step, slower logic bridges, a clock with no breakpoints | each dropped: y1 moved by 0.04 to 63 mV against reltol 1e-4, no saving, or a stopped run |

The first two are in dd36315 and bring the run to 1296 to 1370 CPU s at ss_cold, dcin 0.05, with
all 96 codes equal to 54a01ab's. The budget is still missed by a factor of 2.4 and stays in
signoff/pending. Meeting it needs close to three fifths fewer model evaluations, which only fewer
transistors in the comparators and DAC units, or fewer circuit events at each edge, can give.

## Analysis
In the CI run of ce48eab the whole-circuit deck at ss_cold took about 1120 CPU s of its 1165 to
1188, 6.4 us for each transistor and Newton iteration. The budget leaves 545 s, 85 million
transistor-iterations against 174 million, which needs both fewer transistors than the blocks'
bare minimum and fewer iterations than the accuracy of model_match allows (doc/cpu.md, Attempts
and analysis). cpu_budget stays in signoff/pending as unmet.
