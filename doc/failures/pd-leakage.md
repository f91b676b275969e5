# Power-down current over its row at ff_hot

## Symptom

The pd bench read 1.46 uA at ff_hot against the 1 uA row, with 0.44 uA in the logic's supply
branch (schematic, logic as standard cells, tree of 04dd2c8). The split by block is in
doc/power_down.md.

## Cause

The current was the off current of lv devices with vdd across them, in three groups. The device
currents below come from a plain ngspice run of the pd_blocks deck on 04dd2c8 (schematic) with
every device's currents saved, read at 10 us.

| Group | Devices | Current (nA) |
|---|---|---|
| logic | all 57 standard cells on the full supply | 454 |
| NMOS of 0.5 to 2 um holding vdd off | bias mirror xmn1 (8/2 um) 112, xmbpn and xmcps of both OTAs (5/2 um) 56 each, the six off clkgen delay NMOS (0.15/0.5 um) 5.5 each, OTA enable NMOS (0.3/0.5 um) 5.5 each, ladder enable NMOS xmin (0.3/1 um) 5.6 | 385 |
| minimum-length PMOS and inverters | six clkgen phase-buffer PMOS (4/0.13 um) 13.8 each, the 28 input inverters of the 14 DAC units 72, comparator output buffers and SR latch PMOS 64 | 219 |

The clkgen delay stages and the ladder's enable NMOS had been drawn long on purpose to leak less,
and the bias mirror is 2 um long for accuracy. At this corner those lengths are the worst choice.
The kit's lv NMOS leaks most near L = 0.5 um, because its threshold falls with length faster than
the longer channel cuts the current. The PMOS threshold hardly moves with length, so a longer PMOS
does leak less. Single off devices with vdd across them and the gate tied to source and bulk
(model, plain ngspice with the kit's mos_ff library, 1.32 V, 85 C):

| L (um) | 0.13 | 0.18 | 0.26 | 0.5 | 1 | 2 | 5 |
|---|---|---|---|---|---|---|---|
| 8 um NMOS (nA) | 27 | 63 | 122 | 182 | 162 | 112 | 59 |
| NMOS threshold, model (V) | 0.34 | 0.28 | 0.23 | 0.18 | 0.14 | 0.12 | 0.11 |
| 8 um PMOS (nA) | 26 | 7.5 | | 2.0 | | 0.67 | |

Short NMOS in series leak far less. Two 8/0.13 um NMOS stacked carry 5.6 nA against 27 nA for one,
and two 0.15/0.13 um stacked carry 0.16 nA against 0.53 nA for one and 5.5 nA for one at 0.5 um.

The first version of this note held that the leakage does not fall with length and put every off
NMOS at about 14 nA per um of width. That is the figure near 2 um only. At 0.13 um it is 3.4 nA per
um, and a stack of two 0.13 um devices 0.7 nA per um.

## Fix

The NMOS of the second group were shortened to 0.13 um, stacked or opened from vdd by a short
series switch. The PMOS of the third group were lengthened to 0.18 um where their speed allows,
and the logic's core was moved onto a switched ground.

| Change | Revision | Block current (nA) |
|---|---|---|
| 2/0.13 um series switch xmsw in the drain of the bias mirror NMOS | d8f0231 | bias 121 to 13 |
| OTA footer xmfoot (2/0.13 um) under xmbpn and xmcps, enable NMOS 0.3/0.13 um, denser PMOS mirrors (doc/failures/ota-power-down-leakage.md) | d8f0231 | int1 221 to 96, int2 225 to 101 |
| logic core on vss_core, opened by Xfooter (4/0.13 um), outputs clamped by en | d8f0231 | logic 454 to 77 |
| clkgen delay and guard stages on stacks of 0.15/0.13 um NMOS, buffer PMOS 6/0.18 um, inverter PMOS at 0.18 um, clock input NAND gated by en | 227f578 | clkgen 187 to 95 |
| comparator output buffers and SR latch PMOS at 0.18 um | 227f578 | quantizer 186 to 142 |
| DAC input buffer dac_inv (0.5/0.18 um PMOS, 0.3/0.13 um NMOS), with the wider OTA and int2 switches of 66cfadd | 227f578 | int1 96 to 70, int2 101 to 76 |

int2's reset switches from vcmi (8 um since 66cfadd) raise the reset drive from 33 to 37 nA,
through the gate current of the NMOS that rst holds on.

## Runs

| Run | pd_blocks total (nA) | pd bench (uA) | Netlist |
|---|---|---|---|
| copy of 04dd2c8 | 1432 | 1.461, logic 0.443 | schematic |
| copy of d8f0231 | 698 | not run | schematic, OTA extracted |
| copy of the working tree at 22:47 UTC on 23 December 2026, the circuits of 0c27904 | 514 | 0.520, logic 0.083 | schematic, OTA extracted |

Each run is `signoff sim` of the bench at ff_hot with `--samples 0`, from a copy of
signoff/spandel.toml with the pd_blocks bench added. The row is met with 0.48 uA of margin at
ff_hot. Other corners and mismatch were not run.

The ladder's enable NMOS xmin, which holds vdd in power-down, was 0.3/1 um in these runs and
carried 5.6 nA. It was then shortened to 0.3/0.13 um, where a single device carries 0.53 nA.
