# Switches slower than 100 ns to 14 bits at ss_cold

## Symptom
The switches bench (benches/switches.sp, schematic integrators with the extracted OTA in the CMFB
fixture) measures the voltage across every closed switch under the real phases. At ss_cold
(-40 C, 1.08 V) two groups missed the 100 ns limit for 14 bits of vdd on d8f0231:

| group | ns |
|---|---|
| int2 bottom-plate short (28/56 um) | 138 |
| CMFB switches (0.5/1 um) | 167 |

Every other group and every other crossing met the limit.

## Cause
Two causes were found, one for each group.

1. The switches bench holds both integrators in reset, so that their outputs stay at vcm while
   every switch runs. In ph2 the charge that the bottom-plate short moves off cs2 then returns
   through int2's reset switches on the summing nodes rather than through the OTA's virtual
   ground. At 2 um these switches and cs2 plus cf2 leave a tail of about 29 ns (1.3 mV at 40 ns,
   0.1 mV at 100 ns), which widening the short itself could not remove. The same path carries the
   charge in every reset cycle before the integrators are released.
2. The CMFB charge capacitors are precharged to vcm (vdd/2) in ph2. At ss_cold and 1.08 V neither
   device of a transmission gate at mid-rail has much gate drive, so the switch resistance is tens
   of kOhm. The note that first blamed the recovery of the OTA's bias node was wrong: splitting the
   CMFB figure showed the precharge to vcm as the slow part (100 ns at 4/8 um) and the share
   capacitor to the bias node at 63 ns.

## Attempts
All at ss_cold, where the slowest figure was found.

| attempt | change | int2 short (ns) | CMFB (ns) | slowest (ns) | run |
|---|---|---|---|---|---|
| 1 | CMFB gates 2/4 um | 114 | 148 | 148 | switches bench, a working tree of d8f0231 |
| 2 | CMFB 4/8 um and share switches 2 um, int2 short 56/112 um | 111.65 | 100.16 | 111.65 | `signoff sim signoff/spandel.toml switches --corner ss_cold`, 227f578 with these sizes |
| 3 | int2 reset summing switches 8 um, CMFB precharge to vcm 8/16 um | 40.3 | 70.66 | 70.66 | the same command on 66cfadd |

With attempt 3 the bench reads 50.85 to 70.66 ns over the four supply and temperature crossings of
ss_cold. With the short back at 28/56 um (attempt 3 otherwise) int2's short took 56.5 ns, so the
56/112 um short is kept for margin.

## Fix
The sizes of attempt 3 are in top/int2.spice and blocks/ota.spice. The OTA was redrawn
(`make layout`) and `signoff run signoff/ota.toml` passed with the wider switches (area
39,790 um2).

## DAC plates at ff, 85 C, 1.08 V
`make crossings` on 4754d70 found the DAC bottom plates of both integrators never within 14 bits of
their rail in ph2 at ff, 85 C, 1.08 V, so the bench counted the whole 168 ns phase. This is not a
settling tail. The plate on vss stood 66.9 uV above it, against 65.9 uV allowed, because the off
pair short (2/4 um) leaks about 30 nA from the other plate, which stands at vdd, through the two
0.5 um NMOS in series that hold the plate. The plate on vdd stood 58 uV below it. The NMOS of each
plate drive are now 1 um. At that crossing the DAC groups then took 57.85 and 55.67 ns (switches
bench, ff_hot with `--at temp=85 --at vdd=1.08`). The row switch_settle_crossings holds this case
in CI.
