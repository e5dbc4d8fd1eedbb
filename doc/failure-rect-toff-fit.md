# Early turn-off fit bent by the current collapse

## Symptom

In the unit test of the rect measurement (`test_turn_off_error_early_and_late`), a switch that opened 2.0 ns before its current reached zero read -1.970 ns on side b. The test waveform is sampled on a non-uniform time grid, as ngspice writes it.

## Cause

The early case extrapolates iout to zero with a straight line fitted over the last 1 ns before turn-off. The fit was resampled up to the turn-off instant itself. That last point was interpolated between a sample on the falling current and one taken after the current had begun to collapse as the switch opened, so the line was bent and its zero moved by 30 ps.

## Fix

The fit now ends at the last sample before turn-off. The same test reads -2.000 ns within 1 ps on both sides, in both orders.

The figures in this note come from the tools and unit tests named above, not from a circuit simulation.
