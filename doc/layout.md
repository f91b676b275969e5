# OTA layout

The first integrator's OTA (blocks/ota.spice, with its switched-capacitor CMFB) is drawn by layout/ota.tcl on the kit's Magic device generators. `make layout` runs the script and writes build/layout/ota.mag and build/layout/ota.gds. The script reads every size and net from the schematic, so a change of size there is drawn on the next build. A new device must still be given a place in the floorplan.

![OTA layout](plots/ota_layout.png)

The picture shows build/layout/ota.gds as built from layout/ota.tcl, drawn by benches/layout_plot.py through KLayout with the kit's layer properties (`make plots`).

## Floorplan

Every device is drawn as single fingers (the schematic's w/ng each) in rows placed on one vertical axis. From the bottom to the top the rows are:

| Row | Devices | Ring |
|---|---|---|
| 1 | folding sinks xmsinkp/xmsinkn with the CMFB sinks xmcmp/xmcmn in the middle | ptap, vss |
| 2 | NMOS cascodes xmcasnp/xmcasnn | ptap, vss |
| 3 | NMOS bias and power-down, with the CMFB NMOS switches of the p side on the left and of the n side mirrored on the right | ptap, vss |
| 4 | capacitors xcop, xcsp, xccp, xccn, xcsn, xcon | none |
| 5 | PMOS bias and power-down, with the CMFB PMOS switches mirrored as in row 3 | ntap, vdd |
| 6 | PMOS cascodes xmcaspp/xmcaspn | ntap, vdd |
| 7 | output sources xmtopp/xmtopn | ntap, vdd |
| 8 | tail xmtail | ntap, vdd |
| 9 | input pair xminp/xminn with one dummy at each end | ntap, src (own n-well) |

Each row has a gate channel below it and a drain and source channel above it. Every pin is taken up or down on a Metal2 stub to a Metal3 track of its net, and the tracks end on vertical Metal2 lanes at the sides. Nets of the p half run on lanes left of the rows and nets of the n half on lanes mirrored to the right, at the same distance from the axis. Shared nets are split between the two sides. The vss rail runs along the bottom and the vdd rail along the top, both on Metal3. Each capacitor's top plate is taken out on TopMetal1 and its bottom plate on a Metal5 tab, and each goes down a via stack to its channel.

## Matching

Matched pairs are interdigitated ABBA in one row, so each half has its centroid on the row's axis. A pair with an odd finger count is split into twice as many fingers of half the width, because an odd count cannot share a centroid in one row. No pair of the present schematic has one. The CMFB sinks sit in the middle of the sink row with the sinks split evenly on both sides. The input pair's dummies have gate, source and drain on src, so the LVS compare drops them and they put no junction bias on the src well. The capacitors and CMFB switches are mirrored about the axis.

## Sign-off

| Check | Result |
|---|---|
| DRC, kit KLayout deck | zero errors |
| LVS, netgen | matched |
| pex, capacitance only | done, ota.wiring_fF = 1363 fF |
| area | ota.area_um2 = 40563 um2 |
| fault tests/faults/ota_layout_crossed_pair.patch | lvs fails |

All figures come from `signoff run signoff/ota.toml` on the OTA of f0e1936, with the input pair at 160/0.75 um and the output sources at 54/2 um. The row ota_alone_gain holds benches/ota_open.sp, the OTA alone on the extracted netlist with 2 pF on each output, DC feedback through 1 MH inductors, the input common mode at vdd/4 and ph1 held on.

| Corner | gain_db | ugf_mhz | ota_ua |
|---|---|---|---|
| tt | 55.80 | 45.7 | 168.5 |
| ss_cold | 56.56 | 53.4 | 152.0 |
| ff_hot | 55.54 | 43.1 | 179.5 |

The wire loads (cparasitic lines) were removed from the schematic when the layout existed, because the extracted netlist carries the drawn capacitance in their place. Magic numbers the extracted devices, so the CMFB capacitors carry no schematic names in build/extracted/ota.spice.
