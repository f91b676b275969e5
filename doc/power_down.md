# Power-down

The modulator is powered down by holding en low. The bench's bias current into ibias is
disconnected with en, each bias node is parked on the rail that turns its mirror off, the clock
generator stops with every phase low, and both integrators are held in reset. The control logic
keeps its en synchroniser and output clamps on the supply and leaves its core on a ground that en
opens. No block then draws a static current, and what remains is the off current of the lv
devices. The pd_current row limits the total to 1 uA at ff_hot (ff, 1.32 V, 85 C), logic included.

## State in power-down

| Block | Held by | State |
|---|---|---|
| bias | its own inverter of en, xpd1 to xpd3, series switch xmsw | vbp at vdd, ibias and vbn_cmp at vss, drain of the mirror NMOS xmn1 open |
| OTA, in each integrator | its own inverter of en, xmoffbn, xmoffcn, xmoffcm, xmoffbp, xmoffcp, footer xmfoot | vbp and vcasp at vdd, ibias, vcasn and cmc at vss, sources of xmbpn and xmcps open |
| clkgen | clock input NAND and the m and q latches, all gated by en | ph1, ph2, ph1d, ph2d, lat and clk_logic low, their complements high |
| int1, int2 | int_rst, clamped high by the logic | summing nodes on vcmi, outputs on vcm, every sampling and transfer switch open |
| ladder | header xmh, off from its own inverter of en | taps, vcm and vcmi at 0 V |
| comparators | footer xmen, tail gate vbn_cmp at 0 V, lat low | preamp off, latch nodes precharged high, SR latch holding the last decision |
| rotator, DACs | ptr clamped to 0 | thermometer code passed to the DAC unrotated, DAC plate switches open |
| logic | en on the synchroniser resets and the output clamps, footer Xfooter | ptr, code and valid low, int_rst high, core flops cleared, core ground open |

Since the ladder is off, vcm and vcmi fall to 0 V, and the integrator outputs and summing nodes
follow them through the reset switches. The comparators and the rotator are not cleared, so the
last code is held on t0 to t6 and on the DAC inputs through power-down.

The logic's core (every flop but the synchroniser) sits on vss_core, which Xfooter (4/0.13 um
NMOS, gate en) connects to vss. The core's flops are cleared by the synchronised en. Its outputs
do not reach the pins while en is low, because each output of spandel_ctrl passes a NOR or NAND
clamp on en that stays on the full supply. The footer is inserted by mk/logic.mk after synthesis.

## Leakage control

At ff_hot an lv NMOS leaks most near L = 0.5 um and least at the minimum length, while an lv PMOS
leaks less the longer it is (doc/failures/pd-leakage.md has the device figures). The devices that
hold vdd off in power-down are therefore either short and stacked, or opened from the supply by a
short series switch. PMOS devices that hold vdd off are drawn at 0.18 um where their speed allows.

| Block | Device | Size (um) | Purpose |
|---|---|---|---|
| bias | xmsw | NMOS 2/0.13 | series switch that opens the 8/2 um mirror NMOS from vbp |
| OTA | xmfoot | NMOS 2/0.13 | footer under xmbpn and xmcps, whose drains are parked at vdd |
| OTA | xmenn | NMOS 0.3/0.13 | enable inverter |
| comparator | xmen | NMOS 4/0.13 | footer under the 8/1 um preamp tail |
| comparator | xmb1, xmb3, xmq1, xmq2, xmq5, xmq6 | PMOS 0.5/0.18 and 1/0.18 | output buffers and SR latch |
| clkgen | clkgen_delay, clkgen_guard | NMOS stacks of two and three 0.15/0.13 | delay and non-overlap stages |
| clkgen | clkgen_buf, clkgen_inv | PMOS 6/0.18 and 1/0.18 | phase buffers and small inverters |
| ladder | xmin | NMOS 0.3/0.13 | inverter of en for the header gate |
| DAC | dac_inv | PMOS 0.5/0.18, NMOS 0.3/0.13 | input buffer of each unit |
| logic | Xfooter | NMOS 4/0.13 | switched ground of the core |

## Leakage by block

Each block was powered from its own zero-volt source off vdd in benches/pd_blocks.sp, at ff_hot
with en low from the start, the clock held low and the comparator latches set to code 4. The mean
supply current is taken from 9 to 10 us. Figures are in nA.

| Block | Before, recorded | Before, pd_blocks | d8f0231 | After |
|---|---|---|---|---|
| bias | 121 | 121 | 13 | 13 |
| clkgen | 187 | 186 | 187 | 95 |
| reset drive (xrst1 to xrst3) | not split | 33 | 33 | 37 |
| int1 | 201 | 221 | 96 | 70 |
| int2 | 200 | 225 | 101 | 76 |
| quantizer | 184 | 189 | 186 | 142 |
| rotator | 7 | 4 | 4 | 4 |
| logic | 440 | 454 | 77 | 77 |
| sum of the blocks | 1340 | 1432 | 698 | 514 |
| pd bench, whole circuit | 1460 | 1461 | not run | 520 |

| Column | Run | Netlist |
|---|---|---|
| Before, recorded | the split recorded in the first version of doc/failures/pd-leakage.md (f271335), each analog block on its own supply branch with en low and static inputs, on the tree of 04dd2c8. Its deck was not kept, and it did not split out the reset drive. | schematic |
| Before, pd_blocks | `signoff sim` of pd_blocks and of pd at ff_hot with `--samples 0`, in a copy of commit 04dd2c8 with benches/pd_blocks.sp added and its logic netlist built by make | schematic (the OTA was not drawn yet) |
| d8f0231 | `signoff sim` of pd_blocks at ff_hot with `--samples 0`, in a copy of commit d8f0231 with benches/pd_blocks.sp added, `make layout` run there | schematic, OTA extracted (capacitance) |
| After | `signoff sim` of pd_blocks and of pd at ff_hot with `--samples 0`, in a copy of the working tree taken at 22:47 UTC on 23 December 2026. Its circuits were committed unchanged in 227f578 and 66cfadd, so it matches 0c27904. | schematic, OTA extracted (capacitance) |

The recorded pd bench total of 1.46 uA and its 440 nA logic branch are reproduced on 04dd2c8
(1.461 uA and 443 nA), which places the recorded split on that tree. The pd bench was not run on
d8f0231, whose pd deck is recorded in signoff/pending as stopping at a clock edge.

The pd_blocks total is within 2 % of the pd bench on the same tree, 1.2 % low after the rework
(514 against 520 nA) and 2.0 % low before it (1432 against 1461 nA). The logic reads 6 nA lower
in pd_blocks than in the pd bench (77 against 83 nA). The two benches reach power-down differently.
The pd bench converts first and measures from 1.5 us after en falls, while pd_blocks ramps the
supply with en already low. The cause of the logic's difference was not traced.

The held code changes the quantizer's share, because current flows from the high comparator
outputs to the low ones through the rotator's open transmission gates. The After deck was run with
each code (plain ngspice on copies of its run folder's deck):

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| quantizer (nA) | 101 | 121 | 135 | 142 | 142 | 136 | 123 | 103 |
| total (nA) | 475 | 495 | 508 | 515 | 514 | 507 | 492 | 471 |

Code 4, which the deck holds, is within 1 nA of the worst.

## Where the remaining current goes

Device currents come from a plain ngspice run of the After deck with every device's drain and
gate currents saved, read at 10 us.

| Block | Share (nA) | Main contributors |
|---|---|---|
| quantizer | 142 | about 40 through the rotator at code 4, seven latch feet xml0 (2/0.13 um) at 3.8 each, ladder header xmh 9.8, ladder enable NMOS xmin (0.3/1 um in this run, since shortened to 0.13 um) 5.6 |
| clkgen | 95 | six phase-buffer PMOS (6/0.18 um) at 5.7 each, five buffer NMOS (2/0.13 um) at 4.3 each |
| logic | 77 | the always-on synchroniser flops and eight clamps, footer 10.4 |
| int2, int1 | 76, 70 | DAC about 40 each, mostly its plate switches xp2 and xp4 (1/0.13 um PMOS), OTA about 25 (PMOS tail and sources at zero gate drive) |
| reset drive | 37 | gate current of the NMOS reset switches, held on with rst at vdd (27.6), three inverters 9.3 |
| bias | 13 | series switch xmsw 4.0, gate current of xpd2 and xpd3 5.0 |

## Not covered

Only ff_hot was run, without mismatch. The OTA is the only extracted block, and the logic is the
synthesised netlist without wiring. Wake-up from power-down is not part of these runs.

The currents still drift slowly at 10 us. A 40 us run of a draft of the deck, on the tree as it
stood at 22:26 UTC the same day, fell from 515 nA (2 to 3 us) to 496 nA (39 to 40 us), mostly in
clkgen, so the figures above are slightly high for a long power-down.
