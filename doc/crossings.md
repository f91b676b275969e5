# Crossings

Written by benches/crossings_doc.py from the tables of `make crossings` (build/crossings); do not edit by hand. Each section is one case of the status file; a case of make crossings that the file does not list was not run for it. Sections named after a crossing hold one condition each, with the shortest bench of every block, where the thresholds take 2 mismatch samples. The sections named q30_ run the quantizer again with 30 samples, and the sections named dc_ are whole-circuit runs of the dc bench. A mean +- 3 sigma from 2 samples is a rough figure, so a threshold row is judged by the 30-sample run where there is one.

signoff sim judges every row of a bench at the condition that it is given. The ota_swing rows are each written for one supply (ota1_swing and ota2_swing at 1.2 V, the _low rows at 1.08 V, the _high rows at 1.32 V), so at a 1.08 V crossing ota1_swing and ota1_swing_high print as missed against limits that are not set for that supply, and the run exits with 1. CI holds each of those rows at its own supply, at both temperatures and every corner.

## dc_ff_cold_high

`signoff sim benches/crossings.toml ... --corner ff_hot --at temp=-40 --at vdd=1.32 --at dcin=-0.3` on 3c2dcc9, finished. Schematic unless a row says otherwise.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit: triangle-weighted mean of 96 codes after valid against the ideal | at most 1 | 0.068 | %FS | ff_hot dcin=-0.3 temp=-40.0 vdd=1.32 | 0.068 | 0.068 | met on the schematic |
| whole circuit: enable to valid output | at most 5 | 1.7553 | us | ff_hot dcin=-0.3 temp=-40.0 vdd=1.32 | 1.7553 | 1.7553 | met on the schematic |
| whole circuit: stretch wake-up time | at most 2 | 1.7553 | us | ff_hot dcin=-0.3 temp=-40.0 vdd=1.32 | 1.7553 | 1.7553 | met on the schematic (stretch) |
| whole circuit: triangle-weighted mean of the 96 codes after valid, untrimmed, against the ideal | at most 1 | 0.068 | %FS | ff_hot dcin=-0.3 temp=-40.0 vdd=1.32 | 0.068 | 0.068 | met on the schematic |
| model against transistors: the same weighted mean code | at most 0.5 | 0.085 | %FS | ff_hot dcin=-0.3 temp=-40.0 vdd=1.32 | 0.085 | 0.085 | met on the schematic |
| whole circuit: cycles in which DAC1's inputs differ from the code rotated by the reference pointer | at most 0 | 0 | cycles | ff_hot dcin=-0.3 temp=-40.0 vdd=1.32 | 0 | 0 | met on the schematic |
| whole circuit: common mode of int1's summing nodes at the end of the run, distance from vcmi | at most 50 | 7.446 | mV | ff_hot dcin=-0.3 temp=-40.0 vdd=1.32 | 7.446 | 7.446 | met on the schematic |
| whole circuit: movement of int1's summing-node common mode a cycle, over the last 20 cycles | at most 0.2 | 0.0014 | mV | ff_hot dcin=-0.3 temp=-40.0 vdd=1.32 | 0.0014 | 0.0014 | met on the schematic |
| whole circuit: common mode of int2's summing nodes at the end of the run, distance from vcmi | at most 50 | 18.532 | mV | ff_hot dcin=-0.3 temp=-40.0 vdd=1.32 | 18.532 | 18.532 | met on the schematic |
| whole circuit: movement of int2's summing-node common mode a cycle, over the last 20 cycles | at most 0.2 | 0.0009 | mV | ff_hot dcin=-0.3 temp=-40.0 vdd=1.32 | 0.0009 | 0.0009 | met on the schematic |

## dc_long_ss_cold

`signoff sim benches/crossings.toml ... --corner ss_cold --at dcin=0.05 --at cycles=420` on 3c2dcc9, finished. Schematic unless a row says otherwise.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit: triangle-weighted mean of 96 codes after valid against the ideal | at most 1 | 0.0292 | %FS | ss_cold cycles=420.0 dcin=0.05 | 0.0292 | 0.0292 | met on the schematic |
| whole circuit: enable to valid output | at most 5 | 1.6903 | us | ss_cold cycles=420.0 dcin=0.05 | 1.6903 | 1.6903 | met on the schematic |
| whole circuit: stretch wake-up time | at most 2 | 1.6903 | us | ss_cold cycles=420.0 dcin=0.05 | 1.6903 | 1.6903 | met on the schematic (stretch) |
| whole circuit: triangle-weighted mean of the 96 codes after valid, untrimmed, against the ideal | at most 1 | 0.0292 | %FS | ss_cold cycles=420.0 dcin=0.05 | 0.0292 | 0.0292 | met on the schematic |
| model against transistors: the same weighted mean code | at most 0.5 | 0.0486 | %FS | ss_cold cycles=420.0 dcin=0.05 | 0.0486 | 0.0486 | met on the schematic |
| whole circuit: cycles in which DAC1's inputs differ from the code rotated by the reference pointer | at most 0 | 0 | cycles | ss_cold cycles=420.0 dcin=0.05 | 0 | 0 | met on the schematic |
| whole circuit: common mode of int1's summing nodes at the end of the run, distance from vcmi | at most 50 | 3.273 | mV | ss_cold cycles=420.0 dcin=0.05 | 3.273 | 3.273 | met on the schematic |
| whole circuit: movement of int1's summing-node common mode a cycle, over the last 20 cycles | at most 0.2 | 0.0002 | mV | ss_cold cycles=420.0 dcin=0.05 | 0.0002 | 0.0002 | met on the schematic |
| whole circuit: common mode of int2's summing nodes at the end of the run, distance from vcmi | at most 50 | 3.069 | mV | ss_cold cycles=420.0 dcin=0.05 | 3.069 | 3.069 | met on the schematic |
| whole circuit: movement of int2's summing-node common mode a cycle, over the last 20 cycles | at most 0.2 | 0.0041 | mV | ss_cold cycles=420.0 dcin=0.05 | 0.0041 | 0.0041 | met on the schematic |

## dc_long_ss_hot_low

`signoff sim benches/crossings.toml ... --corner ss_cold --at temp=85 --at vdd=1.08 --at dcin=0.05 --at cycles=420` on 3c2dcc9, finished. Schematic unless a row says otherwise.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit: triangle-weighted mean of 96 codes after valid against the ideal | at most 1 | 0.0194 | %FS | ss_cold cycles=420.0 dcin=0.05 temp=85.0 vdd=1.08 | 0.0194 | 0.0194 | met on the schematic |
| whole circuit: enable to valid output | at most 5 | 1.6909 | us | ss_cold cycles=420.0 dcin=0.05 temp=85.0 vdd=1.08 | 1.6909 | 1.6909 | met on the schematic |
| whole circuit: stretch wake-up time | at most 2 | 1.6909 | us | ss_cold cycles=420.0 dcin=0.05 temp=85.0 vdd=1.08 | 1.6909 | 1.6909 | met on the schematic (stretch) |
| whole circuit: triangle-weighted mean of the 96 codes after valid, untrimmed, against the ideal | at most 1 | 0.0194 | %FS | ss_cold cycles=420.0 dcin=0.05 temp=85.0 vdd=1.08 | 0.0194 | 0.0194 | met on the schematic |
| model against transistors: the same weighted mean code | at most 0.5 | 0 | %FS | ss_cold cycles=420.0 dcin=0.05 temp=85.0 vdd=1.08 | 0 | 0 | met on the schematic |
| whole circuit: cycles in which DAC1's inputs differ from the code rotated by the reference pointer | at most 0 | 0 | cycles | ss_cold cycles=420.0 dcin=0.05 temp=85.0 vdd=1.08 | 0 | 0 | met on the schematic |
| whole circuit: common mode of int1's summing nodes at the end of the run, distance from vcmi | at most 50 | 1.725 | mV | ss_cold cycles=420.0 dcin=0.05 temp=85.0 vdd=1.08 | 1.725 | 1.725 | met on the schematic |
| whole circuit: movement of int1's summing-node common mode a cycle, over the last 20 cycles | at most 0.2 | 0.0018 | mV | ss_cold cycles=420.0 dcin=0.05 temp=85.0 vdd=1.08 | 0.0018 | 0.0018 | met on the schematic |
| whole circuit: common mode of int2's summing nodes at the end of the run, distance from vcmi | at most 50 | 7.702 | mV | ss_cold cycles=420.0 dcin=0.05 temp=85.0 vdd=1.08 | 7.702 | 7.702 | met on the schematic |
| whole circuit: movement of int2's summing-node common mode a cycle, over the last 20 cycles | at most 0.2 | 0.0018 | mV | ss_cold cycles=420.0 dcin=0.05 temp=85.0 vdd=1.08 | 0.0018 | 0.0018 | met on the schematic |

## dc_ss_hot_low

`signoff sim benches/crossings.toml ... --corner ss_cold --at temp=85 --at vdd=1.08` on 3c2dcc9, finished. Schematic unless a row says otherwise.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit: triangle-weighted mean of 96 codes after valid against the ideal | at most 1 | 0.0729 | %FS | ss_cold dcin=-0.5 temp=85.0 vdd=1.08 | 0.0073 | 0.0729 | met on the schematic |
| whole circuit: enable to valid output | at most 5 | 1.9581 | us | ss_cold dcin=0.5 temp=85.0 vdd=1.08 | 1.6909 | 1.9581 | met on the schematic |
| whole circuit: stretch wake-up time | at most 2 | 1.9581 | us | ss_cold dcin=0.5 temp=85.0 vdd=1.08 | 1.6909 | 1.9581 | met on the schematic (stretch) |
| whole circuit: triangle-weighted mean of the 96 codes after valid, untrimmed, against the ideal | at most 1 | 0.0729 | %FS | ss_cold dcin=-0.5 temp=85.0 vdd=1.08 | 0.0073 | 0.0729 | met on the schematic |
| model against transistors: the same weighted mean code | at most 0.5 | 0.0729 | %FS | ss_cold dcin=0.5 temp=85.0 vdd=1.08 | 0.0243 | 0.0729 | met on the schematic |
| whole circuit: cycles in which DAC1's inputs differ from the code rotated by the reference pointer | at most 0 | 0 | cycles | ss_cold dcin=-0.5 temp=85.0 vdd=1.08 | 0 | 0 | met on the schematic |
| whole circuit: common mode of int1's summing nodes at the end of the run, distance from vcmi | at most 50 | 3.492 | mV | ss_cold dcin=0.5 temp=85.0 vdd=1.08 | 1.62 | 3.492 | met on the schematic |
| whole circuit: movement of int1's summing-node common mode a cycle, over the last 20 cycles | at most 0.2 | 0.0059 | mV | ss_cold dcin=0.05 temp=85.0 vdd=1.08 | 0.0013 | 0.0059 | met on the schematic |
| whole circuit: common mode of int2's summing nodes at the end of the run, distance from vcmi | at most 50 | 8.408 | mV | ss_cold dcin=-0.5 temp=85.0 vdd=1.08 | 7.618 | 8.408 | met on the schematic |
| whole circuit: movement of int2's summing-node common mode a cycle, over the last 20 cycles | at most 0.2 | 0.0044 | mV | ss_cold dcin=0.05 temp=85.0 vdd=1.08 | 0.0018 | 0.0044 | met on the schematic |

## dc_tt_slow_clock

`signoff sim benches/crossings.toml ... --corner tt --at duty=0.45 --at edge_ns=2 --at rclk=1000 --at dcin=0.05` on 3c2dcc9, finished. Schematic unless a row says otherwise.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit: triangle-weighted mean of 96 codes after valid against the ideal | at most 1 | 0.0073 | %FS | tt dcin=0.05 duty=0.45 edge_ns=2.0 rclk=1000.0 | 0.0073 | 0.0073 | met on the schematic |
| whole circuit: enable to valid output | at most 5 | 1.7055 | us | tt dcin=0.05 duty=0.45 edge_ns=2.0 rclk=1000.0 | 1.7055 | 1.7055 | met on the schematic |
| whole circuit: stretch wake-up time | at most 2 | 1.7055 | us | tt dcin=0.05 duty=0.45 edge_ns=2.0 rclk=1000.0 | 1.7055 | 1.7055 | met on the schematic (stretch) |
| whole circuit: triangle-weighted mean of the 96 codes after valid, untrimmed, against the ideal | at most 1 | 0.0073 | %FS | tt dcin=0.05 duty=0.45 edge_ns=2.0 rclk=1000.0 | 0.0073 | 0.0073 | met on the schematic |
| model against transistors: the same weighted mean code | at most 0.5 | 0.0486 | %FS | tt dcin=0.05 duty=0.45 edge_ns=2.0 rclk=1000.0 | 0.0486 | 0.0486 | met on the schematic |
| whole circuit: cycles in which DAC1's inputs differ from the code rotated by the reference pointer | at most 0 | 0 | cycles | tt dcin=0.05 duty=0.45 edge_ns=2.0 rclk=1000.0 | 0 | 0 | met on the schematic |
| whole circuit: common mode of int1's summing nodes at the end of the run, distance from vcmi | at most 50 | 5.528 | mV | tt dcin=0.05 duty=0.45 edge_ns=2.0 rclk=1000.0 | 5.528 | 5.528 | met on the schematic |
| whole circuit: movement of int1's summing-node common mode a cycle, over the last 20 cycles | at most 0.2 | 0.0015 | mV | tt dcin=0.05 duty=0.45 edge_ns=2.0 rclk=1000.0 | 0.0015 | 0.0015 | met on the schematic |
| whole circuit: common mode of int2's summing nodes at the end of the run, distance from vcmi | at most 50 | 12.745 | mV | tt dcin=0.05 duty=0.45 edge_ns=2.0 rclk=1000.0 | 12.745 | 12.745 | met on the schematic |
| whole circuit: movement of int2's summing-node common mode a cycle, over the last 20 cycles | at most 0.2 | 0.0019 | mV | tt dcin=0.05 duty=0.45 edge_ns=2.0 rclk=1000.0 | 0.0019 | 0.0019 | met on the schematic |
