# Power and power-down benches stopped at a driven edge

## Symptom
In the CI run of 6c2c0a5 the power bench stopped at tt with "timestep too small" at 0.8 us,
naming node ibias, and the pd bench stopped at ff_hot at 1.31 us, naming node clk. Both decks
still drove their clock and en as single 0.5 ns ramps, which the dc bench had given up
(doc/failures/dc-clock-breakpoint.md). At 0.8 us en rises and the bias block starts.

## Cause
The mechanism is the one of the dc bench. After a quiet stretch the time step grows across a
whole driven edge, Newton diverges on that step, and the PSP model, which has no voltage limiting,
overflows. Both stops fall on an edge that the bench drives.

## Fix
benches/power.sp and benches/pd.sp draw the clock and en edges in eight straight pieces each, as
benches/dc.py does. A run of power.sp on a working tree before 227f578 then stopped
later, at 4.33 us, 1.2 ns after a falling clk edge had ended, where the clock generator makes its
own phase edges. Those edges come from the circuit and cannot be drawn in pieces by the bench, so
a stop there remains possible, and a run that stops fails its row.

## Runs after the fix
`signoff sim signoff/spandel.toml BENCH --corner CORNER --samples 0`, schematic with the extracted
OTA:

| bench | corner | tree | result |
|---|---|---|---|
| power | tt | 227f578 with the switches of attempt 2 (doc/failures/switch-settle.md) | ran to the end, 0.5407 mW |
| power | tt | 0c27904 | ran to the end, 0.5409 mW |
| pd | ff_hot | 227f578 with the switches of attempt 2 (doc/failures/switch-settle.md) | ran to the end, 0.513 uA, logic 0.083 uA |
| pd | ff_hot | 0c27904 | ran to the end, 0.520 uA, logic 0.083 uA |
