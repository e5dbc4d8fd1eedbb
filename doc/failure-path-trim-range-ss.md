# Zero-current code below the trim range at the ss corners

## Symptom

In the cmp testbench at 18 kOhm, the redesigned path opens at zero current near code 4.7 at tt and 8.3 at ff_hot, but at 0.28 (path a) and 0.34 (path b) at ss_hot. At ss_cold even code 0 opens after the current has reversed, so the zero-current code reads 0 on both paths. trim_range_low needs at least 1.

| Run | Corner | Zero-current code, 18 kOhm (a, b) | Threshold at code 0 | Decision to gate delay | Turn-on after the crossing |
|---|---|---|---|---|---|
| v6_tt | tt | 4.77, 4.73 | 130.3 mV | 1.57 ns | 1.79 to 2.19 ns |
| v6_ss_hot | ss_hot | 0.28, 0.34 | 110.4 mV | 1.91 ns | 2.49 to 2.89 ns |
| v6_ss_cold | ss_cold | 0, 0 | 76.8 mV | 1.52 ns | 2.00 to 2.49 ns |

## Cause

At the ss corners the comparator and driver are slower and the switch closes later, so the hump starts nearer its peak and its switch voltage falls faster at turn-off (35 to 36 mV/ns at the code kept, against 25 to 27 mV/ns at tt). The threshold needed for a turn-off at zero current rises with both, while the realised threshold at code 0 falls (77 mV at ss_cold against 130 mV at tt), so the range of 16 codes ends below the needed threshold.

## Fix

None yet. The fixed part of the turn-off offset, or the step, must grow so that the range covers the ss corners at 18 kOhm with the codes for mismatch left at both ends, and the ff_hot zero at 180 kOhm (about 11.4) still fits below code 14. trim_range_low stands in the pending list until then.

Every circuit figure in this note comes from the schematic, in cmp runs with `--samples 0` at the corners named.
