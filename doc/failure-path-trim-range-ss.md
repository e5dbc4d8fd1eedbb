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

## Attempts

The zero-current code moves with the ratio of the trim unit to the m1 current and with the tail current. A sensitivity run at tt (nominal draw, 18 kOhm) gave -0.27 codes for 5 mV more gate offset on mn3, +0.37 on m2, -0.28 on mp3, -0.31 on the largest dac unit and -0.1 for 20 mV on the decision inverter, but +1.7 codes for 20 % more tail current. The tail is mirrored from a single 0.5u/2u bias diode, whose mismatch (about 7 mV) thus dominated the spread of the zero-current code over the draws.

| Attempt | Change | Zero-current code at 18 / 180 kOhm (nominal draw) | Outcome |
|---|---|---|---|
| 1 | trim units 1.5 times larger | tt 7.12 / 10.13, ff_hot 9.96 / 11.87, ss_cold 2.85, ss_hot 3.59 (18 kOhm) | ss runs gave figures only with the peak check off; too little room at ss_cold for the draws |
| 2 | trim units twice as large (a quarter of m1) | tt 8.37 / 10.41, ff_hot 10.51, ss_cold 4.94 / 8.36, ss_hot 5.63 / 8.67 | over 12 draws at tt the low end came to 4.83 and the high end to 12.44; turn-on later (2.51 ns at tt) because the larger units load ng; scaled from the tt spread, ss_cold at 18 kOhm would keep about 1.5 codes and ff_hot at 180 kOhm would reach about 14.0 |
| 3 | as 2, with the bias diode, tail, idle source, window detector and blanking source mirrored from four units in place of one | tt 9.83 / 12.15, ss_cold 7.26 / 10.48, ss_hot 7.26 / 10.15, ff_hot 11.51 / 13.22 | all 48 draws give figures; the lowest code over the draws is 7.01 at tt, 3.34 at ss_cold, 5.12 at ss_hot and 9.47 at ff_hot, the highest 13.28, 12.09, 11.35 and 14.22; the spread over the draws at tt and 18 kOhm falls to about 1 code, but the whole range sits about 1.3 codes high, and ff_hot draw 1 misses trim_range_high by 0.22 |
| 4 | as 3, with 0.3125 of the m1 copy on out2 only while the switch is off, so that every code's turn-off threshold moves by 1.25 steps while the turn-on threshold stays | tt 8.12 / 10.33, ss_cold 5.63 / 9.13, ss_hot 5.63 / 8.79, ff_hot 9.81 / 11.36 | all 48 draws give figures; the lowest code over the draws is 6.00 at tt, 2.82 at ss_cold, 4.14 at ss_hot and 8.36 at ff_hot, the highest 11.50, 10.29, 9.59 and 12.32; trim_range_low and trim_range_high are met with 1.8 and 1.7 codes to spare |

The figures of attempts 3 and 4 come from `signoff sim signoff/kaolect.toml cmp --corner tt,ss_cold,ss_hot,ff_hot` (nominal and 12 draws at each corner). The ss figures of attempt 1 and the first of attempt 2 come from runs with the peak check disabled; the attempt 2 figures at ss_cold and ss_hot in the table come from runs with the peak servo of the note on the cmp peak servo.

## Fix

Attempt 4 stands in the path. The trim unit is a quarter of the m1 current, every nmos mirror, the tail among them, is fed from a bias diode of four units, and 0.3125 of the m1 copy on out2 is switched off while the switch is on. In the whole circuit the search now keeps codes 8 and 8 at tt, 6 and 6 at ss_cold and ss_hot and 10 and 10 at ff_hot (`signoff sim signoff/kaolect.toml rect --corner tt,ss_cold,ss_hot,ff_hot`, 2.2 V peak, 18 kOhm), in place of code 0 at both ss corners.

The split copy adds its own mismatch (and with a longer device list the draws need not fall on the same devices as before): over the draws of attempt 4 the two paths of one draw differ by up to 4 codes at ss_cold, against about 3 in attempt 3.

Every circuit figure in this note comes from the schematic, in cmp runs with `--samples 0` at the corners named, or in the 12-draw runs where so named.
