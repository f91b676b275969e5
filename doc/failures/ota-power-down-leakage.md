# OTA leakage in power-down

An OTA alone on its own supply, with en low, ibias left open, the inputs and vcm at 0 V and the
CMFB phases static, drew 151.5 nA at ff, 85 C, 1.32 V (plain ngspice with the kit's ff corner).
Of that, 112 nA went through the two 5/2 um NMOS that turn the bias current into vbp and vcasp.
Power-down pulls both of those nodes to vdd, so each NMOS held 1.32 V with its gate at 0 V. At this
corner the lv NMOS threshold is about 0.12 V and the current is subthreshold channel current,
which a longer channel does not stop (an 8 um device carries 27, 182, 112 and 59 nA at
L = 0.13, 0.5, 2 and 5 um). The other large shares were the PMOS tail (19 nA) and output sources
(8 nA), whose gates sit at vdd and whose drains fall to 0 V through the folding sinks, and the
enable inverter's 0.3/0.5 um NMOS (5.5 nA).

## Fix

- The two mirror NMOS now have their sources on a footer NMOS (2/0.13 um, gate en). In power-down
  the footer's drain rises until the mirrors' gates sit below their sources, and the pair carries
  0.6 nA each. In operation the footer drops 4 mV, which is part of the PMOS mirror ratio.
- The enable inverter's NMOS is 0.3/0.13 um (0.5 nA).
- The PMOS mirrors run at 1.5 times their first density (tail 96/1 um for about 90 uA), which cuts their
  leakage at the same current by a third. The tail now carries 12.8 nA and the output sources
  3.1 nA each.

The same measurement gives 27.8 nA (27.1 nA with the inputs at 0.33 V). The rest is the PMOS
current at zero gate drive, which only a higher density or a supply switch would lower further.
