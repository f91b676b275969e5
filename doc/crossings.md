# Crossings

Written by benches/crossings_doc.py from the tables of `make crossings` (build/crossings); do not edit by hand. The first sections are one condition each, with the shortest bench of every block, where the thresholds take 2 mismatch samples. The sections named q30_ run the quantizer again with 30 samples, and the sections named dc_ are whole-circuit runs of the dc bench. A mean +- 3 sigma from 2 samples is a rough figure, so a threshold row is judged by the 30-sample run where there is one.

signoff sim judges every row of a bench at the condition that it is given. The ota_swing rows are each written for one supply (ota1_swing and ota2_swing at 1.2 V, the _low rows at 1.08 V, the _high rows at 1.32 V), so at a 1.08 V crossing ota1_swing and ota1_swing_high print as missed against limits that are not set for that supply, and the run exits with 1. CI holds each of those rows at its own supply, at both temperatures and every corner.

## ss_hot_low

`signoff sim benches/crossings.toml ... --corner ss_cold --at temp=85 --at vdd=1.08` on d6097f3, exited with 1. Schematic unless a row says otherwise.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first OTA open-loop DC gain in its integrating feedback | at least 50 | 52.34 | dB | ss_cold temp=85.0 vdd=1.08 | 52.34 | 52.34 | met on the schematic |
| first integrator differential loop phase margin | at least 60 | 89.041 | deg | ss_cold temp=85.0 vdd=1.08 | 89.041 | 89.041 | met on the schematic |
| first integrator common-mode loop phase margin | at least 45 | 96.939 | deg | ss_cold temp=85.0 vdd=1.08 | 96.939 | 96.939 | met on the schematic |
| second integrator differential loop phase margin | at least 60 | 72.338 | deg | ss_cold temp=85.0 vdd=1.08 | 72.338 | 72.338 | met on the schematic |
| second integrator common-mode loop phase margin | at least 45 | 93.399 | deg | ss_cold temp=85.0 vdd=1.08 | 93.399 | 93.399 | met on the schematic |
| full-scale step of the first integrator to 0.05% of its own final value | at most 150 | 82.094 | ns | ss_cold temp=85.0 vdd=1.08 | 82.094 | 82.094 | met on the schematic |
| threshold 1 (lowest) error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.04762 | LSB | ss_cold temp=85.0 vdd=1.08, 3sigma of 2 samples | -0.04762 | 0.0020982 | met on the schematic |
| threshold 2 error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.13036 | LSB | ss_cold temp=85.0 vdd=1.08, 3sigma of 2 samples | -0.10166 | 0.13036 | met on the schematic |
| threshold 3 error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.019803 | LSB | ss_cold temp=85.0 vdd=1.08, 3sigma of 2 samples | -0.019803 | 0.013343 | met on the schematic |
| threshold 4 (middle) error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.10011 | LSB | ss_cold temp=85.0 vdd=1.08, 3sigma of 2 samples | -0.09876 | 0.10011 | met on the schematic |
| threshold 5 error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.0044432 | LSB | ss_cold temp=85.0 vdd=1.08, 3sigma of 2 samples | -0.0044432 | 0.0038432 | met on the schematic |
| threshold 6 error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.14403 | LSB | ss_cold temp=85.0 vdd=1.08, 3sigma of 2 samples | -0.087989 | 0.14403 | met on the schematic |
| threshold 7 (highest) error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.20042 | LSB | ss_cold temp=85.0 vdd=1.08, 3sigma of 2 samples | -0.20042 | 0.17247 | met on the schematic |
| comparator decisions not resolved in the threshold search, every sample | at most 0 | 0 | count | ss_cold temp=85.0 vdd=1.08 sample 1 | 0 | 0 | met on the schematic |
| largest move of any trip point after a decision 2 LSB away | at most 0.05 | 0.0058594 | LSB | ss_cold prior=2 temp=85.0 vdd=1.08 | 0.0058594 | 0.0058594 | met on the schematic |
| non-overlap of ph2 falling to ph1 rising | at least 3, at most 12 | 10.725 | ns | ss_cold temp=85.0 vdd=1.08 | 10.725 | 10.725 | met on the schematic |
| non-overlap of ph1 falling to ph2 rising | at least 3, at most 12 | 10.732 | ns | ss_cold temp=85.0 vdd=1.08 | 10.732 | 10.732 | met on the schematic |
| delayed phase ph1d behind ph1 | at least 1, at most 4 | 3.177 | ns | ss_cold temp=85.0 vdd=1.08 | 3.177 | 3.177 | met on the schematic |
| non-overlap of ph2 falling to ph1 rising, at the crossings | at least 3, at most 12 | 10.725 | ns | ss_cold temp=85.0 vdd=1.08 | 10.725 | 10.725 | met on the schematic |
| non-overlap of ph1 falling to ph2 rising, at the crossings | at least 3, at most 12 | 10.732 | ns | ss_cold temp=85.0 vdd=1.08 | 10.732 | 10.732 | met on the schematic |
| delayed phase ph1d behind ph1, at the crossings | at least 1, at most 4 | 3.177 | ns | ss_cold temp=85.0 vdd=1.08 | 3.177 | 3.177 | met on the schematic |
| first OTA open-loop DC gain in its integrating feedback, at the crossings | at least 50 | 52.34 | dB | ss_cold temp=85.0 vdd=1.08 | 52.34 | 52.34 | met on the schematic |
| first integrator differential loop phase margin, at the crossings | at least 60 | 89.041 | deg | ss_cold temp=85.0 vdd=1.08 | 89.041 | 89.041 | met on the schematic |
| first integrator common-mode loop phase margin, at the crossings | at least 45 | 96.939 | deg | ss_cold temp=85.0 vdd=1.08 | 96.939 | 96.939 | met on the schematic |
| second integrator differential loop phase margin, at the crossings | at least 60 | 72.338 | deg | ss_cold temp=85.0 vdd=1.08 | 72.338 | 72.338 | met on the schematic |
| second integrator common-mode loop phase margin, at the crossings | at least 45 | 93.399 | deg | ss_cold temp=85.0 vdd=1.08 | 93.399 | 93.399 | met on the schematic |
| full-scale step of the first integrator to 0.05% of its final value, at the crossings | at most 150 | 82.094 | ns | ss_cold temp=85.0 vdd=1.08 | 82.094 | 82.094 | met on the schematic |
| first OTA's 50 dB differential range in its integrator feedback, y1's peak of 0.300 V at 1.2 V plus margins | at least 0.4 | 0.379 | V | ss_cold temp=85.0 vdd=1.08 | 0.379 | 0.379 | missed on the schematic |
| first OTA's 50 dB differential range, y1's peak of 0.270 V at 1.08 V plus margins, at both temperatures | at least 0.37 | 0.379 | V | ss_cold temp=85.0 vdd=1.08 | 0.379 | 0.379 | met on the schematic |
| first OTA's 50 dB differential range, y1's peak of 0.330 V at 1.32 V plus margins, at both temperatures | at least 0.43 | 0.379 | V | ss_cold temp=85.0 vdd=1.08 | 0.379 | 0.379 | missed on the schematic |
| second OTA's 50 dB differential range in its integrator feedback, y2's peak of 0.278 V at 1.2 V plus margins | at least 0.378 | 0.47235 | V | ss_cold temp=85.0 vdd=1.08 | 0.47235 | 0.47235 | met on the schematic |
| second OTA's 50 dB differential range, y2's peak of 0.250 V at 1.08 V plus margins, at both temperatures | at least 0.35 | 0.47235 | V | ss_cold temp=85.0 vdd=1.08 | 0.47235 | 0.47235 | met on the schematic |
| second OTA's 50 dB differential range, y2's peak of 0.306 V at 1.32 V plus margins, at both temperatures | at least 0.406 | 0.47235 | V | ss_cold temp=85.0 vdd=1.08 | 0.47235 | 0.47235 | met on the schematic |
| slowest switch group (sampling, bottom-plate shorts, dac, cmfb) to 14 bits of vdd | at most 100 | 58.61 | ns | ss_cold temp=85.0 vdd=1.08 | 58.61 | 58.61 | met on the schematic |
| slowest switch group to 14 bits of vdd, at the crossings | at most 100 | 58.61 | ns | ss_cold temp=85.0 vdd=1.08 | 58.61 | 58.61 | met on the schematic |

## ff_hot_low

`signoff sim benches/crossings.toml ... --corner ff_hot --at vdd=1.08` on d6097f3, exited with 1. Schematic unless a row says otherwise.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first OTA open-loop DC gain in its integrating feedback | at least 50 | 52.721 | dB | ff_hot vdd=1.08 | 52.721 | 52.721 | met on the schematic |
| first integrator differential loop phase margin | at least 60 | 85.901 | deg | ff_hot vdd=1.08 | 85.901 | 85.901 | met on the schematic |
| first integrator common-mode loop phase margin | at least 45 | 96.538 | deg | ff_hot vdd=1.08 | 96.538 | 96.538 | met on the schematic |
| second integrator differential loop phase margin | at least 60 | 68.717 | deg | ff_hot vdd=1.08 | 68.717 | 68.717 | met on the schematic |
| second integrator common-mode loop phase margin | at least 45 | 93.407 | deg | ff_hot vdd=1.08 | 93.407 | 93.407 | met on the schematic |
| full-scale step of the first integrator to 0.05% of its own final value | at most 150 | 62.462 | ns | ff_hot vdd=1.08 | 62.462 | 62.462 | met on the schematic |
| threshold 1 (lowest) error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.040813 | LSB | ff_hot vdd=1.08, 3sigma of 2 samples | -0.040813 | -0.02424 | met on the schematic |
| threshold 2 error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.14619 | LSB | ff_hot vdd=1.08, 3sigma of 2 samples | -0.12726 | 0.14619 | met on the schematic |
| threshold 3 error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.017249 | LSB | ff_hot vdd=1.08, 3sigma of 2 samples | -0.015896 | 0.017249 | met on the schematic |
| threshold 4 (middle) error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.12645 | LSB | ff_hot vdd=1.08, 3sigma of 2 samples | -0.10557 | 0.12645 | met on the schematic |
| threshold 5 error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.013469 | LSB | ff_hot vdd=1.08, 3sigma of 2 samples | -0.013469 | 0.0031036 | met on the schematic |
| threshold 6 error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.17427 | LSB | ff_hot vdd=1.08, 3sigma of 2 samples | -0.09089 | 0.17427 | met on the schematic |
| threshold 7 (highest) error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.25209 | LSB | ff_hot vdd=1.08, 3sigma of 2 samples | -0.25209 | 0.22024 | missed on the schematic |
| comparator decisions not resolved in the threshold search, every sample | at most 0 | 0 | count | ff_hot vdd=1.08 sample 1 | 0 | 0 | met on the schematic |
| largest move of any trip point after a decision 2 LSB away | at most 0.05 | 0 | LSB | ff_hot prior=2 vdd=1.08 | 0 | 0 | met on the schematic |
| non-overlap of ph2 falling to ph1 rising | at least 3, at most 12 | 6.507 | ns | ff_hot vdd=1.08 | 6.507 | 6.507 | met on the schematic |
| non-overlap of ph1 falling to ph2 rising | at least 3, at most 12 | 6.514 | ns | ff_hot vdd=1.08 | 6.514 | 6.514 | met on the schematic |
| delayed phase ph1d behind ph1 | at least 1, at most 4 | 2.129 | ns | ff_hot vdd=1.08 | 2.129 | 2.129 | met on the schematic |
| non-overlap of ph2 falling to ph1 rising, at the crossings | at least 3, at most 12 | 5.674 | ns | ff_hot temp=-40 vdd=1.08 | 5.674 | 6.507 | met on the schematic |
| non-overlap of ph1 falling to ph2 rising, at the crossings | at least 3, at most 12 | 5.679 | ns | ff_hot temp=-40 vdd=1.08 | 5.679 | 6.514 | met on the schematic |
| delayed phase ph1d behind ph1, at the crossings | at least 1, at most 4 | 1.911 | ns | ff_hot temp=-40 vdd=1.08 | 1.911 | 2.129 | met on the schematic |
| first OTA open-loop DC gain in its integrating feedback, at the crossings | at least 50 | 52.721 | dB | ff_hot temp=85 vdd=1.08 | 52.721 | 55.562 | met on the schematic |
| first integrator differential loop phase margin, at the crossings | at least 60 | 85.901 | deg | ff_hot temp=85 vdd=1.08 | 85.901 | 87.317 | met on the schematic |
| first integrator common-mode loop phase margin, at the crossings | at least 45 | 96.538 | deg | ff_hot temp=85 vdd=1.08 | 96.538 | 96.545 | met on the schematic |
| second integrator differential loop phase margin, at the crossings | at least 60 | 68.717 | deg | ff_hot temp=85 vdd=1.08 | 68.717 | 69.735 | met on the schematic |
| second integrator common-mode loop phase margin, at the crossings | at least 45 | 93.105 | deg | ff_hot temp=-40 vdd=1.08 | 93.105 | 93.407 | met on the schematic |
| full-scale step of the first integrator to 0.05% of its final value, at the crossings | at most 150 | 62.462 | ns | ff_hot temp=85 vdd=1.08 | 39.356 | 62.462 | met on the schematic |
| first OTA's 50 dB differential range in its integrator feedback, y1's peak of 0.300 V at 1.2 V plus margins | at least 0.4 | 0.38494 | V | ff_hot vdd=1.08 | 0.38494 | 0.38494 | missed on the schematic |
| first OTA's 50 dB differential range, y1's peak of 0.270 V at 1.08 V plus margins, at both temperatures | at least 0.37 | 0.38494 | V | ff_hot temp=85 vdd=1.08 | 0.38494 | 0.58008 | met on the schematic |
| first OTA's 50 dB differential range, y1's peak of 0.330 V at 1.32 V plus margins, at both temperatures | at least 0.43 | 0.38494 | V | ff_hot temp=85 vdd=1.08 | 0.38494 | 0.58008 | missed on the schematic |
| second OTA's 50 dB differential range in its integrator feedback, y2's peak of 0.278 V at 1.2 V plus margins | at least 0.378 | 0.47645 | V | ff_hot vdd=1.08 | 0.47645 | 0.47645 | met on the schematic |
| second OTA's 50 dB differential range, y2's peak of 0.250 V at 1.08 V plus margins, at both temperatures | at least 0.35 | 0.47645 | V | ff_hot temp=85 vdd=1.08 | 0.47645 | 0.64915 | met on the schematic |
| second OTA's 50 dB differential range, y2's peak of 0.306 V at 1.32 V plus margins, at both temperatures | at least 0.406 | 0.47645 | V | ff_hot temp=85 vdd=1.08 | 0.47645 | 0.64915 | met on the schematic |
| slowest switch group (sampling, bottom-plate shorts, dac, cmfb) to 14 bits of vdd | at most 100 | 57.85 | ns | ff_hot vdd=1.08 | 57.85 | 57.85 | met on the schematic |
| slowest switch group to 14 bits of vdd, at the crossings | at most 100 | 57.85 | ns | ff_hot temp=85 vdd=1.08 | 52.5 | 57.85 | met on the schematic |

## ss_cold_high

`signoff sim benches/crossings.toml ... --corner ss_cold --at vdd=1.32` on d6097f3, finished. Schematic unless a row says otherwise.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first OTA open-loop DC gain in its integrating feedback | at least 50 | 56.842 | dB | ss_cold vdd=1.32 | 56.842 | 56.842 | met on the schematic |
| first integrator differential loop phase margin | at least 60 | 88.199 | deg | ss_cold vdd=1.32 | 88.199 | 88.199 | met on the schematic |
| first integrator common-mode loop phase margin | at least 45 | 94.382 | deg | ss_cold vdd=1.32 | 94.382 | 94.382 | met on the schematic |
| second integrator differential loop phase margin | at least 60 | 71.554 | deg | ss_cold vdd=1.32 | 71.554 | 71.554 | met on the schematic |
| second integrator common-mode loop phase margin | at least 45 | 91.021 | deg | ss_cold vdd=1.32 | 91.021 | 91.021 | met on the schematic |
| full-scale step of the first integrator to 0.05% of its own final value | at most 150 | 56.85 | ns | ss_cold vdd=1.32 | 56.85 | 56.85 | met on the schematic |
| threshold 1 (lowest) error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.04762 | LSB | ss_cold vdd=1.32, 3sigma of 2 samples | -0.04762 | 0.0020982 | met on the schematic |
| threshold 2 error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.08428 | LSB | ss_cold vdd=1.32, 3sigma of 2 samples | -0.073162 | 0.08428 | met on the schematic |
| threshold 3 error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.016636 | LSB | ss_cold vdd=1.32, 3sigma of 2 samples | -0.016636 | 0.0082234 | met on the schematic |
| threshold 4 (middle) error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.067568 | LSB | ss_cold vdd=1.32, 3sigma of 2 samples | -0.067568 | 0.065015 | met on the schematic |
| threshold 5 error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.010916 | LSB | ss_cold vdd=1.32, 3sigma of 2 samples | -0.0056567 | 0.010916 | met on the schematic |
| threshold 6 error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.10503 | LSB | ss_cold vdd=1.32, 3sigma of 2 samples | -0.060703 | 0.10503 | met on the schematic |
| threshold 7 (highest) error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.14093 | LSB | ss_cold vdd=1.32, 3sigma of 2 samples | -0.14093 | 0.13252 | met on the schematic |
| comparator decisions not resolved in the threshold search, every sample | at most 0 | 0 | count | ss_cold vdd=1.32 sample 1 | 0 | 0 | met on the schematic |
| largest move of any trip point after a decision 2 LSB away | at most 0.05 | 0.0058594 | LSB | ss_cold prior=2 vdd=1.32 | 0.0058594 | 0.0058594 | met on the schematic |
| non-overlap of ph2 falling to ph1 rising | at least 3, at most 12 | 5.839 | ns | ss_cold vdd=1.32 | 5.839 | 5.839 | met on the schematic |
| non-overlap of ph1 falling to ph2 rising | at least 3, at most 12 | 5.845 | ns | ss_cold vdd=1.32 | 5.845 | 5.845 | met on the schematic |
| delayed phase ph1d behind ph1 | at least 1, at most 4 | 1.785 | ns | ss_cold vdd=1.32 | 1.785 | 1.785 | met on the schematic |
| non-overlap of ph2 falling to ph1 rising, at the crossings | at least 3, at most 12 | 5.839 | ns | ss_cold temp=-40 vdd=1.32 | 5.839 | 7.137 | met on the schematic |
| non-overlap of ph1 falling to ph2 rising, at the crossings | at least 3, at most 12 | 5.845 | ns | ss_cold temp=-40 vdd=1.32 | 5.845 | 7.143 | met on the schematic |
| delayed phase ph1d behind ph1, at the crossings | at least 1, at most 4 | 1.785 | ns | ss_cold temp=-40 vdd=1.32 | 1.785 | 2.133 | met on the schematic |
| first OTA open-loop DC gain in its integrating feedback, at the crossings | at least 50 | 54.02 | dB | ss_cold temp=85 vdd=1.32 | 54.02 | 56.842 | met on the schematic |
| first integrator differential loop phase margin, at the crossings | at least 60 | 87.195 | deg | ss_cold temp=85 vdd=1.32 | 87.195 | 88.199 | met on the schematic |
| first integrator common-mode loop phase margin, at the crossings | at least 45 | 94.382 | deg | ss_cold temp=-40 vdd=1.32 | 94.382 | 94.649 | met on the schematic |
| second integrator differential loop phase margin, at the crossings | at least 60 | 70.402 | deg | ss_cold temp=85 vdd=1.32 | 70.402 | 71.554 | met on the schematic |
| second integrator common-mode loop phase margin, at the crossings | at least 45 | 91.021 | deg | ss_cold temp=-40 vdd=1.32 | 91.021 | 92.017 | met on the schematic |
| full-scale step of the first integrator to 0.05% of its final value, at the crossings | at most 150 | 80.882 | ns | ss_cold temp=85 vdd=1.32 | 56.85 | 80.882 | met on the schematic |
| first OTA's 50 dB differential range in its integrator feedback, y1's peak of 0.300 V at 1.2 V plus margins | at least 0.4 | 0.77401 | V | ss_cold vdd=1.32 | 0.77401 | 0.77401 | met on the schematic |
| first OTA's 50 dB differential range, y1's peak of 0.270 V at 1.08 V plus margins, at both temperatures | at least 0.37 | 0.60401 | V | ss_cold temp=85 vdd=1.32 | 0.60401 | 0.77401 | met on the schematic |
| first OTA's 50 dB differential range, y1's peak of 0.330 V at 1.32 V plus margins, at both temperatures | at least 0.43 | 0.60401 | V | ss_cold temp=85 vdd=1.32 | 0.60401 | 0.77401 | met on the schematic |
| second OTA's 50 dB differential range in its integrator feedback, y2's peak of 0.278 V at 1.2 V plus margins | at least 0.378 | 0.85037 | V | ss_cold vdd=1.32 | 0.85037 | 0.85037 | met on the schematic |
| second OTA's 50 dB differential range, y2's peak of 0.250 V at 1.08 V plus margins, at both temperatures | at least 0.35 | 0.68647 | V | ss_cold temp=85 vdd=1.32 | 0.68647 | 0.85037 | met on the schematic |
| second OTA's 50 dB differential range, y2's peak of 0.306 V at 1.32 V plus margins, at both temperatures | at least 0.406 | 0.68647 | V | ss_cold temp=85 vdd=1.32 | 0.68647 | 0.85037 | met on the schematic |
| slowest switch group (sampling, bottom-plate shorts, dac, cmfb) to 14 bits of vdd | at most 100 | 52.54 | ns | ss_cold vdd=1.32 | 52.54 | 52.54 | met on the schematic |
| slowest switch group to 14 bits of vdd, at the crossings | at most 100 | 52.54 | ns | ss_cold temp=-40 vdd=1.32 | 50.83 | 52.54 | met on the schematic |

## ff_cold_high

`signoff sim benches/crossings.toml ... --corner ff_hot --at temp=-40` on 82c1f86, exited with 1. Schematic unless a row says otherwise.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first OTA open-loop DC gain in its integrating feedback | at least 50 | 57.041 | dB | ff_hot temp=-40.0 | 57.041 | 57.041 | met on the schematic |
| first integrator differential loop phase margin | at least 60 | 85.718 | deg | ff_hot temp=-40.0 | 85.718 | 85.718 | met on the schematic |
| first integrator common-mode loop phase margin | at least 45 | 94.407 | deg | ff_hot temp=-40.0 | 94.407 | 94.407 | met on the schematic |
| second integrator differential loop phase margin | at least 60 | 68.634 | deg | ff_hot temp=-40.0 | 68.634 | 68.634 | met on the schematic |
| second integrator common-mode loop phase margin | at least 45 | 91.868 | deg | ff_hot temp=-40.0 | 91.868 | 91.868 | met on the schematic |
| full-scale step of the first integrator to 0.05% of its own final value | at most 150 | 54.847 | ns | ff_hot temp=-40.0 | 54.847 | 54.847 | met on the schematic |
| threshold 1 (lowest) error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.040073 | LSB | ff_hot temp=-40.0, 3sigma of 2 samples | -0.040073 | -0.015214 | met on the schematic |
| threshold 2 error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.095733 | LSB | ff_hot temp=-40.0, 3sigma of 2 samples | -0.086568 | 0.095733 | met on the schematic |
| threshold 3 error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.014683 | LSB | ff_hot temp=-40.0, 3sigma of 2 samples | -0.014683 | 0.010176 | met on the schematic |
| threshold 4 (middle) error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.08428 | LSB | ff_hot temp=-40.0, 3sigma of 2 samples | -0.073162 | 0.08428 | met on the schematic |
| threshold 5 error, mean and 3 sigma | at least -0.25, at most 0.25 |  | LSB |  |  |  | not measured |
| threshold 6 error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.12624 | LSB | ff_hot temp=-40.0, 3sigma of 2 samples | -0.064344 | 0.12624 | met on the schematic |
| threshold 7 (highest) error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.17603 | LSB | ff_hot temp=-40.0, 3sigma of 2 samples | -0.17603 | 0.16371 | met on the schematic |
| comparator decisions not resolved in the threshold search, every sample | at most 0 | 0 | count | ff_hot temp=-40.0 sample 1 | 0 | 0 | met on the schematic |
| largest move of any trip point after a decision 2 LSB away | at most 0.05 | 0.0019531 | LSB | ff_hot prior=2 temp=-40.0 | 0.0019531 | 0.0019531 | met on the schematic |
| non-overlap of ph2 falling to ph1 rising | at least 3, at most 12 | 3.994 | ns | ff_hot temp=-40.0 | 3.994 | 3.994 | met on the schematic |
| non-overlap of ph1 falling to ph2 rising | at least 3, at most 12 | 3.999 | ns | ff_hot temp=-40.0 | 3.999 | 3.999 | met on the schematic |
| delayed phase ph1d behind ph1 | at least 1, at most 4 | 1.329 | ns | ff_hot temp=-40.0 | 1.329 | 1.329 | met on the schematic |
| non-overlap of ph2 falling to ph1 rising, at the crossings | at least 3, at most 12 | 3.994 | ns | ff_hot temp=-40.0 vdd=1.32 | 3.994 | 5.674 | met on the schematic |
| non-overlap of ph1 falling to ph2 rising, at the crossings | at least 3, at most 12 | 3.999 | ns | ff_hot temp=-40.0 vdd=1.32 | 3.999 | 5.679 | met on the schematic |
| delayed phase ph1d behind ph1, at the crossings | at least 1, at most 4 | 1.329 | ns | ff_hot temp=-40.0 vdd=1.32 | 1.329 | 1.911 | met on the schematic |
| first OTA open-loop DC gain in its integrating feedback, at the crossings | at least 50 | 55.562 | dB | ff_hot temp=-40.0 vdd=1.08 | 55.562 | 57.041 | met on the schematic |
| first integrator differential loop phase margin, at the crossings | at least 60 | 85.718 | deg | ff_hot temp=-40.0 vdd=1.32 | 85.718 | 87.317 | met on the schematic |
| first integrator common-mode loop phase margin, at the crossings | at least 45 | 94.407 | deg | ff_hot temp=-40.0 vdd=1.32 | 94.407 | 96.545 | met on the schematic |
| second integrator differential loop phase margin, at the crossings | at least 60 | 68.634 | deg | ff_hot temp=-40.0 vdd=1.32 | 68.634 | 69.735 | met on the schematic |
| second integrator common-mode loop phase margin, at the crossings | at least 45 | 91.868 | deg | ff_hot temp=-40.0 vdd=1.32 | 91.868 | 93.105 | met on the schematic |
| full-scale step of the first integrator to 0.05% of its final value, at the crossings | at most 150 | 54.847 | ns | ff_hot temp=-40.0 vdd=1.32 | 39.356 | 54.847 | met on the schematic |
| first OTA's 50 dB differential range in its integrator feedback, y1's peak of 0.300 V at 1.2 V plus margins | at least 0.4 | 0.77546 | V | ff_hot temp=-40.0 | 0.77546 | 0.77546 | met on the schematic |
| first OTA's 50 dB differential range, y1's peak of 0.270 V at 1.08 V plus margins, at both temperatures | at least 0.37 | 0.58008 | V | ff_hot temp=-40.0 vdd=1.08 | 0.58008 | 0.58008 | met on the schematic |
| first OTA's 50 dB differential range, y1's peak of 0.330 V at 1.32 V plus margins, at both temperatures | at least 0.43 | 0.77546 | V | ff_hot temp=-40.0 vdd=1.32 | 0.77546 | 0.77546 | met on the schematic |
| second OTA's 50 dB differential range in its integrator feedback, y2's peak of 0.278 V at 1.2 V plus margins | at least 0.378 | 0.85563 | V | ff_hot temp=-40.0 | 0.85563 | 0.85563 | met on the schematic |
| second OTA's 50 dB differential range, y2's peak of 0.250 V at 1.08 V plus margins, at both temperatures | at least 0.35 | 0.64915 | V | ff_hot temp=-40.0 vdd=1.08 | 0.64915 | 0.64915 | met on the schematic |
| second OTA's 50 dB differential range, y2's peak of 0.306 V at 1.32 V plus margins, at both temperatures | at least 0.406 | 0.85563 | V | ff_hot temp=-40.0 vdd=1.32 | 0.85563 | 0.85563 | met on the schematic |
| slowest switch group (sampling, bottom-plate shorts, dac, cmfb) to 14 bits of vdd | at most 100 | 53.66 | ns | ff_hot temp=-40.0 | 53.66 | 53.66 | met on the schematic |
| slowest switch group to 14 bits of vdd, at the crossings | at most 100 | 53.66 | ns | ff_hot temp=-40.0 vdd=1.32 | 52.5 | 53.66 | met on the schematic |

## ss_rc_fast

`signoff sim benches/crossings.toml ... --corner ss_cold_rc_fast` on d6097f3, finished. Schematic unless a row says otherwise.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first OTA open-loop DC gain in its integrating feedback | at least 50 | 55.402 | dB | ss_cold_rc_fast | 55.402 | 55.402 | met on the schematic |
| first integrator differential loop phase margin | at least 60 | 82.354 | deg | ss_cold_rc_fast | 82.354 | 82.354 | met on the schematic |
| first integrator common-mode loop phase margin | at least 45 | 98.596 | deg | ss_cold_rc_fast | 98.596 | 98.596 | met on the schematic |
| second integrator differential loop phase margin | at least 60 | 69.713 | deg | ss_cold_rc_fast | 69.713 | 69.713 | met on the schematic |
| second integrator common-mode loop phase margin | at least 45 | 91.654 | deg | ss_cold_rc_fast | 91.654 | 91.654 | met on the schematic |
| full-scale step of the first integrator to 0.05% of its own final value | at most 150 | 57.47 | ns | ss_cold_rc_fast | 57.47 | 57.47 | met on the schematic |
| threshold 1 (lowest) error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.048094 | LSB | ss_cold_rc_fast, 3sigma of 2 samples | -0.048094 | 0.018197 | met on the schematic |
| threshold 2 error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.10233 | LSB | ss_cold_rc_fast, 3sigma of 2 samples | -0.071682 | 0.10233 | met on the schematic |
| threshold 3 error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.016636 | LSB | ss_cold_rc_fast, 3sigma of 2 samples | -0.016636 | 0.0082234 | met on the schematic |
| threshold 4 (middle) error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.07976 | LSB | ss_cold_rc_fast, 3sigma of 2 samples | -0.07976 | 0.069395 | met on the schematic |
| threshold 5 error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.019203 | LSB | ss_cold_rc_fast, 3sigma of 2 samples | -0.013943 | 0.019203 | met on the schematic |
| threshold 6 error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.11379 | LSB | ss_cold_rc_fast, 3sigma of 2 samples | -0.085088 | 0.11379 | met on the schematic |
| threshold 7 (highest) error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.15386 | LSB | ss_cold_rc_fast, 3sigma of 2 samples | -0.15386 | 0.12787 | met on the schematic |
| comparator decisions not resolved in the threshold search, every sample | at most 0 | 0 | count | ss_cold_rc_fast sample 1 | 0 | 0 | met on the schematic |
| largest move of any trip point after a decision 2 LSB away | at most 0.05 | 0.033203 | LSB | ss_cold_rc_fast prior=2 | 0.033203 | 0.033203 | met on the schematic |
| non-overlap of ph2 falling to ph1 rising | at least 3, at most 12 | 8.533 | ns | ss_cold_rc_fast | 8.533 | 8.533 | met on the schematic |
| non-overlap of ph1 falling to ph2 rising | at least 3, at most 12 | 8.537 | ns | ss_cold_rc_fast | 8.537 | 8.537 | met on the schematic |
| delayed phase ph1d behind ph1 | at least 1, at most 4 | 2.722 | ns | ss_cold_rc_fast | 2.722 | 2.722 | met on the schematic |
| non-overlap of ph2 falling to ph1 rising, at the crossings | at least 3, at most 12 | 9.756 | ns | ss_cold_rc_fast temp=85 vdd=1.08 | 5.335 | 9.756 | met on the schematic |
| non-overlap of ph1 falling to ph2 rising, at the crossings | at least 3, at most 12 | 9.763 | ns | ss_cold_rc_fast temp=85 vdd=1.08 | 5.339 | 9.763 | met on the schematic |
| delayed phase ph1d behind ph1, at the crossings | at least 1, at most 4 | 1.716 | ns | ss_cold_rc_fast temp=-40 vdd=1.32 | 1.716 | 3.05 | met on the schematic |
| first OTA open-loop DC gain in its integrating feedback, at the crossings | at least 50 | 52.344 | dB | ss_cold_rc_fast temp=85 vdd=1.08 | 52.344 | 56.846 | met on the schematic |
| first integrator differential loop phase margin, at the crossings | at least 60 | 82.354 | deg | ss_cold_rc_fast temp=-40 vdd=1.08 | 82.354 | 87.241 | met on the schematic |
| first integrator common-mode loop phase margin, at the crossings | at least 45 | 95.271 | deg | ss_cold_rc_fast temp=-40 vdd=1.32 | 95.271 | 98.596 | met on the schematic |
| second integrator differential loop phase margin, at the crossings | at least 60 | 68.502 | deg | ss_cold_rc_fast temp=85 vdd=1.32 | 68.502 | 70.285 | met on the schematic |
| second integrator common-mode loop phase margin, at the crossings | at least 45 | 91.654 | deg | ss_cold_rc_fast temp=-40 vdd=1.08 | 91.654 | 94.225 | met on the schematic |
| full-scale step of the first integrator to 0.05% of its final value, at the crossings | at most 150 | 65.75 | ns | ss_cold_rc_fast temp=85 vdd=1.08 | 57.47 | 65.75 | met on the schematic |
| first OTA's 50 dB differential range in its integrator feedback, y1's peak of 0.300 V at 1.2 V plus margins | at least 0.4 | 0.59063 | V | ss_cold_rc_fast | 0.59063 | 0.59063 | met on the schematic |
| first OTA's 50 dB differential range, y1's peak of 0.270 V at 1.08 V plus margins, at both temperatures | at least 0.37 | 0.379 | V | ss_cold_rc_fast temp=85 vdd=1.08 | 0.379 | 0.59063 | met on the schematic |
| first OTA's 50 dB differential range, y1's peak of 0.330 V at 1.32 V plus margins, at both temperatures | at least 0.43 | 0.60401 | V | ss_cold_rc_fast temp=85 vdd=1.32 | 0.60401 | 0.77401 | met on the schematic |
| second OTA's 50 dB differential range in its integrator feedback, y2's peak of 0.278 V at 1.2 V plus margins | at least 0.378 | 0.65331 | V | ss_cold_rc_fast | 0.65331 | 0.65331 | met on the schematic |
| second OTA's 50 dB differential range, y2's peak of 0.250 V at 1.08 V plus margins, at both temperatures | at least 0.35 | 0.47235 | V | ss_cold_rc_fast temp=85 vdd=1.08 | 0.47235 | 0.65331 | met on the schematic |
| second OTA's 50 dB differential range, y2's peak of 0.306 V at 1.32 V plus margins, at both temperatures | at least 0.406 | 0.68647 | V | ss_cold_rc_fast temp=85 vdd=1.32 | 0.68647 | 0.85037 | met on the schematic |
| slowest switch group (sampling, bottom-plate shorts, dac, cmfb) to 14 bits of vdd | at most 100 | 64.76 | ns | ss_cold_rc_fast | 64.76 | 64.76 | met on the schematic |
| slowest switch group to 14 bits of vdd, at the crossings | at most 100 | 64.76 | ns | ss_cold_rc_fast temp=-40 vdd=1.08 | 51.35 | 64.76 | met on the schematic |

## ff_rc_slow

`signoff sim benches/crossings.toml ... --corner ff_hot_rc_slow` on d6097f3, exited with 1. Schematic unless a row says otherwise.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first OTA open-loop DC gain in its integrating feedback | at least 50 | 54.428 | dB | ff_hot_rc_slow | 54.428 | 54.428 | met on the schematic |
| first integrator differential loop phase margin | at least 60 | 86.408 | deg | ff_hot_rc_slow | 86.408 | 86.408 | met on the schematic |
| first integrator common-mode loop phase margin | at least 45 | 93.953 | deg | ff_hot_rc_slow | 93.953 | 93.953 | met on the schematic |
| second integrator differential loop phase margin | at least 60 | 70.009 | deg | ff_hot_rc_slow | 70.009 | 70.009 | met on the schematic |
| second integrator common-mode loop phase margin | at least 45 | 91.615 | deg | ff_hot_rc_slow | 91.615 | 91.615 | met on the schematic |
| full-scale step of the first integrator to 0.05% of its own final value | at most 150 | 77.875 | ns | ff_hot_rc_slow | 77.875 | 77.875 | met on the schematic |
| threshold 1 (lowest) error, mean and 3 sigma | at least -0.25, at most 0.25 |  | LSB |  |  |  | not measured |
| threshold 2 error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.11864 | LSB | ff_hot_rc_slow, 3sigma of 2 samples | -0.11338 | 0.11864 | met on the schematic |
| threshold 3 error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.017849 | LSB | ff_hot_rc_slow, 3sigma of 2 samples | -0.017849 | 0.015296 | met on the schematic |
| threshold 4 (middle) error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.098426 | LSB | ff_hot_rc_slow, 3sigma of 2 samples | -0.075589 | 0.098426 | met on the schematic |
| threshold 5 error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.0083494 | LSB | ff_hot_rc_slow, 3sigma of 2 samples | -0.0083494 | -6.3057e-05 | met on the schematic |
| threshold 6 error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.15966 | LSB | ff_hot_rc_slow, 3sigma of 2 samples | -0.072364 | 0.15966 | met on the schematic |
| threshold 7 (highest) error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.23478 | LSB | ff_hot_rc_slow, 3sigma of 2 samples | -0.23478 | 0.21269 | met on the schematic |
| comparator decisions not resolved in the threshold search, every sample | at most 0 | 0 | count | ff_hot_rc_slow sample 1 | 0 | 0 | met on the schematic |
| largest move of any trip point after a decision 2 LSB away | at most 0.05 | 0.0019531 | LSB | ff_hot_rc_slow prior=2 | 0.0019531 | 0.0019531 | met on the schematic |
| non-overlap of ph2 falling to ph1 rising | at least 3, at most 12 | 5.248 | ns | ff_hot_rc_slow | 5.248 | 5.248 | met on the schematic |
| non-overlap of ph1 falling to ph2 rising | at least 3, at most 12 | 5.253 | ns | ff_hot_rc_slow | 5.253 | 5.253 | met on the schematic |
| delayed phase ph1d behind ph1 | at least 1, at most 4 | 1.619 | ns | ff_hot_rc_slow | 1.619 | 1.619 | met on the schematic |
| non-overlap of ph2 falling to ph1 rising, at the crossings | at least 3, at most 12 | 4.359 | ns | ff_hot_rc_slow temp=-40 vdd=1.32 | 4.359 | 7.117 | met on the schematic |
| non-overlap of ph1 falling to ph2 rising, at the crossings | at least 3, at most 12 | 4.363 | ns | ff_hot_rc_slow temp=-40 vdd=1.32 | 4.363 | 7.123 | met on the schematic |
| delayed phase ph1d behind ph1, at the crossings | at least 1, at most 4 | 1.38 | ns | ff_hot_rc_slow temp=-40 vdd=1.32 | 1.38 | 2.216 | met on the schematic |
| first OTA open-loop DC gain in its integrating feedback, at the crossings | at least 50 | 52.718 | dB | ff_hot_rc_slow temp=85 vdd=1.08 | 52.718 | 57.037 | met on the schematic |
| first integrator differential loop phase margin, at the crossings | at least 60 | 86.408 | deg | ff_hot_rc_slow temp=85 vdd=1.32 | 86.408 | 89.065 | met on the schematic |
| first integrator common-mode loop phase margin, at the crossings | at least 45 | 93.499 | deg | ff_hot_rc_slow temp=-40 vdd=1.32 | 93.499 | 95.537 | met on the schematic |
| second integrator differential loop phase margin, at the crossings | at least 60 | 70.009 | deg | ff_hot_rc_slow temp=85 vdd=1.32 | 70.009 | 71.713 | met on the schematic |
| second integrator common-mode loop phase margin, at the crossings | at least 45 | 91.034 | deg | ff_hot_rc_slow temp=-40 vdd=1.32 | 91.034 | 92.555 | met on the schematic |
| full-scale step of the first integrator to 0.05% of its final value, at the crossings | at most 150 | 77.875 | ns | ff_hot_rc_slow temp=85 vdd=1.32 | 63.843 | 77.875 | met on the schematic |
| first OTA's 50 dB differential range in its integrator feedback, y1's peak of 0.300 V at 1.2 V plus margins | at least 0.4 | 0.61263 | V | ff_hot_rc_slow | 0.61263 | 0.61263 | met on the schematic |
| first OTA's 50 dB differential range, y1's peak of 0.270 V at 1.08 V plus margins, at both temperatures | at least 0.37 | 0.38494 | V | ff_hot_rc_slow temp=85 vdd=1.08 | 0.38494 | 0.58008 | met on the schematic |
| first OTA's 50 dB differential range, y1's peak of 0.330 V at 1.32 V plus margins, at both temperatures | at least 0.43 | 0.61263 | V | ff_hot_rc_slow temp=85 vdd=1.32 | 0.61263 | 0.77546 | met on the schematic |
| second OTA's 50 dB differential range in its integrator feedback, y2's peak of 0.278 V at 1.2 V plus margins | at least 0.378 | 0.69778 | V | ff_hot_rc_slow | 0.69778 | 0.69778 | met on the schematic |
| second OTA's 50 dB differential range, y2's peak of 0.250 V at 1.08 V plus margins, at both temperatures | at least 0.35 | 0.47645 | V | ff_hot_rc_slow temp=85 vdd=1.08 | 0.47645 | 0.64915 | met on the schematic |
| second OTA's 50 dB differential range, y2's peak of 0.306 V at 1.32 V plus margins, at both temperatures | at least 0.406 | 0.69778 | V | ff_hot_rc_slow temp=85 vdd=1.32 | 0.69778 | 0.85563 | met on the schematic |
| slowest switch group (sampling, bottom-plate shorts, dac, cmfb) to 14 bits of vdd | at most 100 | 52.37 | ns | ff_hot_rc_slow | 52.37 | 52.37 | met on the schematic |
| slowest switch group to 14 bits of vdd, at the crossings | at most 100 | 62.77 | ns | ff_hot_rc_slow temp=85 vdd=1.08 | 52.21 | 62.77 | met on the schematic |

## q30_ff_hot_low

`signoff sim benches/crossings.toml ... --samples 30 --corner ff_hot --at vdd=1.08` on 82c1f86, finished. Schematic unless a row says otherwise.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| threshold 1 (lowest) error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.10566 | LSB | ff_hot vdd=1.08, 3sigma of 30 samples | -0.10566 | 0.09712 | met on the schematic |
| threshold 2 error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.1056 | LSB | ff_hot vdd=1.08, 3sigma of 30 samples | -0.1056 | 0.098229 | met on the schematic |
| threshold 3 error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.089512 | LSB | ff_hot vdd=1.08, 3sigma of 30 samples | -0.089512 | 0.088521 | met on the schematic |
| threshold 4 (middle) error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.10375 | LSB | ff_hot vdd=1.08, 3sigma of 30 samples | -0.10175 | 0.10375 | met on the schematic |
| threshold 5 error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.088759 | LSB | ff_hot vdd=1.08, 3sigma of 30 samples | -0.076859 | 0.088759 | met on the schematic |
| threshold 6 error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.08986 | LSB | ff_hot vdd=1.08, 3sigma of 30 samples | -0.087075 | 0.08986 | met on the schematic |
| threshold 7 (highest) error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.13751 | LSB | ff_hot vdd=1.08, 3sigma of 30 samples | -0.13751 | 0.10723 | met on the schematic |
| comparator decisions not resolved in the threshold search, every sample | at most 0 | 0 | count | ff_hot vdd=1.08 sample 1 | 0 | 0 | met on the schematic |
| largest move of any trip point after a decision 2 LSB away | at most 0.05 | 0 | LSB | ff_hot prior=2 vdd=1.08 | 0 | 0 | met on the schematic |

## q30_ff_cold_high

`signoff sim benches/crossings.toml ... --samples 30 --corner ff_hot --at temp=-40` on af7345a, finished. Schematic unless a row says otherwise.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| threshold 1 (lowest) error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.083216 | LSB | ff_hot temp=-40.0, 3sigma of 30 samples | -0.083216 | 0.063866 | met on the schematic |
| threshold 2 error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.079055 | LSB | ff_hot temp=-40.0, 3sigma of 30 samples | -0.079055 | 0.064914 | met on the schematic |
| threshold 3 error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.065051 | LSB | ff_hot temp=-40.0, 3sigma of 30 samples | -0.065051 | 0.059894 | met on the schematic |
| threshold 4 (middle) error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.072545 | LSB | ff_hot temp=-40.0, 3sigma of 30 samples | -0.071062 | 0.072545 | met on the schematic |
| threshold 5 error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.064831 | LSB | ff_hot temp=-40.0, 3sigma of 30 samples | -0.05189 | 0.064831 | met on the schematic |
| threshold 6 error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.066914 | LSB | ff_hot temp=-40.0, 3sigma of 30 samples | -0.056576 | 0.066914 | met on the schematic |
| threshold 7 (highest) error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.089988 | LSB | ff_hot temp=-40.0, 3sigma of 30 samples | -0.089988 | 0.082747 | met on the schematic |
| comparator decisions not resolved in the threshold search, every sample | at most 0 | 0 | count | ff_hot temp=-40.0 sample 1 | 0 | 0 | met on the schematic |
| largest move of any trip point after a decision 2 LSB away | at most 0.05 | 0.0019531 | LSB | ff_hot prior=2 temp=-40.0 | 0.0019531 | 0.0019531 | met on the schematic |

## q30_ff_rc_slow

`signoff sim benches/crossings.toml ... --samples 30 --corner ff_hot_rc_slow` on af7345a, finished. Schematic unless a row says otherwise.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| threshold 1 (lowest) error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.10608 | LSB | ff_hot_rc_slow, 3sigma of 30 samples | -0.10608 | 0.082438 | met on the schematic |
| threshold 2 error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.094536 | LSB | ff_hot_rc_slow, 3sigma of 30 samples | -0.094536 | 0.078963 | met on the schematic |
| threshold 3 error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.081495 | LSB | ff_hot_rc_slow, 3sigma of 30 samples | -0.081495 | 0.07751 | met on the schematic |
| threshold 4 (middle) error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.097133 | LSB | ff_hot_rc_slow, 3sigma of 30 samples | -0.096821 | 0.097133 | met on the schematic |
| threshold 5 error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.081315 | LSB | ff_hot_rc_slow, 3sigma of 30 samples | -0.067202 | 0.081315 | met on the schematic |
| threshold 6 error, mean and 3 sigma | at least -0.25, at most 0.25 | 0.08599 | LSB | ff_hot_rc_slow, 3sigma of 30 samples | -0.075913 | 0.08599 | met on the schematic |
| threshold 7 (highest) error, mean and 3 sigma | at least -0.25, at most 0.25 | -0.11712 | LSB | ff_hot_rc_slow, 3sigma of 30 samples | -0.11712 | 0.1048 | met on the schematic |
| comparator decisions not resolved in the threshold search, every sample | at most 0 | 0 | count | ff_hot_rc_slow sample 1 | 0 | 0 | met on the schematic |
| largest move of any trip point after a decision 2 LSB away | at most 0.05 | 0.0019531 | LSB | ff_hot_rc_slow prior=2 | 0.0019531 | 0.0019531 | met on the schematic |

## dc_ff_cold_high

`signoff sim benches/crossings.toml ... --corner ff_hot --at temp=-40 --at vdd=1.32 --at dcin=-0.3` on 0c27904, finished. Schematic unless a row says otherwise.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit: triangle-weighted mean of 96 codes after valid against the ideal | at most 1 | 0.068 | %FS | ff_hot dcin=-0.3 temp=-40.0 vdd=1.32 | 0.068 | 0.068 | met on the schematic |
| whole circuit: enable to valid output | at most 5 | 1.7535 | us | ff_hot dcin=-0.3 temp=-40.0 vdd=1.32 | 1.7535 | 1.7535 | met on the schematic |
| whole circuit: stretch wake-up time | at most 2 | 1.7535 | us | ff_hot dcin=-0.3 temp=-40.0 vdd=1.32 | 1.7535 | 1.7535 | met on the schematic (stretch) |
| whole circuit: triangle-weighted mean of the 96 codes after valid, untrimmed, against the ideal | at most 1 | 0.068 | %FS | ff_hot dcin=-0.3 temp=-40.0 vdd=1.32 | 0.068 | 0.068 | met on the schematic |
| model against transistors: the same weighted mean code | at most 0.5 | 0.1215 | %FS | ff_hot dcin=-0.3 temp=-40.0 vdd=1.32 | 0.1215 | 0.1215 | met on the schematic |
| whole circuit: cycles in which DAC1's inputs differ from the code rotated by the reference pointer | at most 0 | 0 | cycles | ff_hot dcin=-0.3 temp=-40.0 vdd=1.32 | 0 | 0 | met on the schematic |

## dc_ss_hot_low

`signoff sim benches/crossings.toml ... --corner ss_cold --at temp=85 --at vdd=1.08` on a1a2100, finished. Schematic unless a row says otherwise.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit: triangle-weighted mean of 96 codes after valid against the ideal | at most 1 | 0.085 | %FS | ss_cold dcin=-0.5 temp=85.0 vdd=1.08 | 0.0049 | 0.085 | met on the schematic |
| whole circuit: enable to valid output | at most 5 | 1.9532 | us | ss_cold dcin=0.5 temp=85.0 vdd=1.08 | 1.686 | 1.9532 | met on the schematic |
| whole circuit: stretch wake-up time | at most 2 | 1.9532 | us | ss_cold dcin=0.5 temp=85.0 vdd=1.08 | 1.686 | 1.9532 | met on the schematic (stretch) |
| whole circuit: triangle-weighted mean of the 96 codes after valid, untrimmed, against the ideal | at most 1 | 0.085 | %FS | ss_cold dcin=-0.5 temp=85.0 vdd=1.08 | 0.0049 | 0.085 | met on the schematic |
| model against transistors: the same weighted mean code | at most 0.5 | 0.1336 | %FS | ss_cold dcin=-0.5 temp=85.0 vdd=1.08 | 0.0243 | 0.1336 | met on the schematic |
| whole circuit: cycles in which DAC1's inputs differ from the code rotated by the reference pointer | at most 0 | 0 | cycles | ss_cold dcin=-0.5 temp=85.0 vdd=1.08 | 0 | 0 | met on the schematic |

## dc_tt_slow_clock

`signoff sim benches/crossings.toml ... --corner tt --at duty=0.45 --at edge_ns=2 --at rclk=1000 --at dcin=0.05` on 0c27904, finished. Schematic unless a row says otherwise.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit: triangle-weighted mean of 96 codes after valid against the ideal | at most 1 | 0.0073 | %FS | tt dcin=0.05 duty=0.45 edge_ns=2.0 rclk=1000.0 | 0.0073 | 0.0073 | met on the schematic |
| whole circuit: enable to valid output | at most 5 | 1.7026 | us | tt dcin=0.05 duty=0.45 edge_ns=2.0 rclk=1000.0 | 1.7026 | 1.7026 | met on the schematic |
| whole circuit: stretch wake-up time | at most 2 | 1.7026 | us | tt dcin=0.05 duty=0.45 edge_ns=2.0 rclk=1000.0 | 1.7026 | 1.7026 | met on the schematic (stretch) |
| whole circuit: triangle-weighted mean of the 96 codes after valid, untrimmed, against the ideal | at most 1 | 0.0073 | %FS | tt dcin=0.05 duty=0.45 edge_ns=2.0 rclk=1000.0 | 0.0073 | 0.0073 | met on the schematic |
| model against transistors: the same weighted mean code | at most 0.5 | 0.0243 | %FS | tt dcin=0.05 duty=0.45 edge_ns=2.0 rclk=1000.0 | 0.0243 | 0.0243 | met on the schematic |
| whole circuit: cycles in which DAC1's inputs differ from the code rotated by the reference pointer | at most 0 | 0 | cycles | tt dcin=0.05 duty=0.45 edge_ns=2.0 rclk=1000.0 | 0 | 0 | met on the schematic |
