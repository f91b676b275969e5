# Whole-circuit run failed on d_cosim time reversals

## Symptom
In `make crossings` on 0c27904, two of the three dc runs at ss, 85 C, 1.08 V (dcin 0.05 and 0.5)
failed with lines such as

    Error: time reversal (7.393681e-06->7.393677143e-06) in Icarus Shim VPI!

14 and 73 times, once a clock period at the same phase. Both runs had reached the end of the
transient. The dc bench fails a run on any line of the ngspice log that starts with "Error", so
neither printed its figures. The run at dcin -0.5, and the runs at ff, -40 C, 1.32 V and at tt with
the slow clock, reported none.

## Cause
d_cosim cannot take back a time step. The logic in Icarus is advanced to the end of each analog
step as it is tried. When ngspice then rejects the step and retries a shorter one, Icarus stands
ahead of the analog time until that catches up. Icarus' shim prints the error whenever the lag
is larger than one tick of the logic's time precision (1 ps), waits, and carries on. The largest lag in
these runs was 3.88 ps. `set xtrtol=3` (D10) makes rejected steps more frequent than the
trtol = 1 that ngspice otherwise forces with XSPICE devices.

The lag cannot change a decision of the logic. Its inputs (the thermometer code and en) settle
nanoseconds before the clk_logic edge that samples them, and an input that arrives during the lag
is applied at most 3.88 ps late. The waveforms of the two failed runs, read afterwards by the dc
bench's own functions, gave 96 codes, no DWA error, and code errors of 0.0049 and 0.0729 %FS.

## Fix
benches/waves.py reads each reversal and its lag. benches/dc.py accepts a lag of up to 10 ps, the
logic's own output delay in d_cosim, and prints cosim_reversals and cosim_skew_ps. A larger lag,
or any other error, still fails the run. The three runs at ss, 85 C, 1.08 V were then repeated in
`make crossings` (doc/crossings.md).
