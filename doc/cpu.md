# Device count and CPU time

## Devices

Counted by benches/device_count.py through the subcircuit hierarchy of blocks/ and top/ (kit MOS
instances; capacitors, resistors and wire loads are not counted), on 64e7b5a; the logic with the
kit's standard-cell netlist.

| block | transistors | instances in the modulator |
|---|---|---|
| ota | 41 | 2 |
| int1, int2 (each: ota, switches, dac) | 155 | 1 each |
| dac | 98 | 2 (inside int1 and int2) |
| comparator | 39 | 7 |
| ladder | 3 (and 28 rppd units) | 1 |
| quantizer (ladder and comparators) | 276 | 1 |
| rotator | 90 | 1 |
| clkgen | 106 | 1 |
| bias | 13 | 1 |
| reset drivers | 6 | 1 |
| analog core (spandel_core) | 801 | |
| d_cosim output drivers of the logic | 32 | |
| whole circuit in the dc bench | 833 | against the 850 cap |
| logic as standard cells (69 cells and the core's footer) | 687 | power and pd benches only |

## CPU time

One core each, `set num_threads=1`, from the process times of the runs named (user plus system,
taken while other simulations shared the machine, so a run alone is somewhat faster).

| bench | corner | runs in CI | CPU each | source |
|---|---|---|---|---|
| int1_ac | tt | 3 | 3 s | signoff sim, schematic |
| int2_ac | tt | 3 | 4 s | signoff sim, schematic |
| int1_step | tt | 3 | 18 s | signoff sim, schematic |
| clkgen | tt | 3 | 2 s | signoff sim, schematic |
| quantizer | ss_cold | 90 | about 41 s (reltol 1e-4, 30 samples on 8 cores) | signoff sim, schematic |
| model | all three | 30 | 41 s on average | signoff run (DAC and quantizer decks, then the loop model) |
| dc | tt | 3 | 1674 to 1682 s | signoff run, schematic |
| dc | ss_cold | 3 | 1978 to 2077 s | signoff run, schematic |
| dc | ff_hot | 3 | 1569 to 1617 s (two runs) | signoff run, schematic |
| power | tt | 1 | 529 s | signoff sim, schematic |
| pd | ff_hot | 1 | 255 s | signoff sim, schematic |
| logic | none | 1 | 2 s | benches/logic.py |
| flow | none | 1 | 139 s | benches/flow.py |

The dc run is over its budget of 10 CPU minutes (at ss_cold, with its block simulations and
model) by a factor of about 3.5 at ss_cold, and the whole of CI comes to about 380 CPU minutes against
180. A run spends about 30 ms on each of some 54,000 accepted time points, most of them at the
phase edges, and neither the KLU solver nor a looser truncation tolerance reduced either. The
mend must come from fewer devices switching at each edge or fewer time points, never from fewer
cycles or rows; it is listed in signoff/pending. The long runs integrate at reltol 1e-3, which
moved y1 and y2 by less than 0.1 mV against reltol 1e-4 over the first cycles.

## This revision

The OTA is now simulated as its extracted netlist (1209 fF of wiring capacitance on its nodes),
and CI holds int1_ac, int2_ac, int1_step, clkgen and the switch bench at the twelve crossings of
supply and temperature. The switch bench takes 120 s at tt and 153 s at ss_cold (signoff sim,
schematic, one core). The CI run of commit d8f0231 began at 18:22 on a machine shared with other
simulations; its dc runs had not finished at 19:30, so its wall time and CPU minutes are not
recorded here. The dc run now sets `set xtrtol=3` and draws its ramps in pieces; two such runs on the
schematic OTA took 1215 and 1241 CPU s (42,074 and 43,071 time points).

## CI run of d6097f3

`.ci/run` in a clean clone with an empty HOME, timed by /usr/bin/time: 76 min 47 s of wall time and
469 CPU minutes (28,024 s user, 97 s system), ending in SIGNOFF PASS for both configurations. The
machine's eight cores were shared with the block runs of `make crossings` at nice 15 for the whole
run, so the wall time is somewhat longer than on an idle machine; their CPU time is not in the
figure. The nine dc runs of the extracted-OTA circuit took these CPU times:

| corner | dcin -0.5 | dcin 0.05 | dcin 0.5 | time points |
|---|---|---|---|---|
| tt | 1511 s | 1491 s | 1512 s | 43,409 to 44,034 |
| ss_cold | 1627 s | 1755 s | 1645 s | 44,916 to 45,413 |
| ff_hot | 1429 s | 1427 s | 1283 s | 41,502 to 42,259 |

None of them reported a d_cosim time reversal. One dc run at ss_cold is still 2.7 to 2.9 times its
budget of 600 CPU s, and CI 2.6 times its 180 CPU minutes, which signoff/pending records.
