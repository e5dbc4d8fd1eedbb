# Planted dac fault read as no value

## Symptom

In the sign-off run of commit c67ae55 the fault check `dac_bits_swapped` failed: no run of `dac_monotone` went from pass to fail, because three of the four runs with the fault gave no value. With the two upper dac bits swapped, the cmp testbench read a threshold step of -119 mV from code 7 to code 8 at 18 kOhm (tt), the fault that the check plants.

## Cause

The light-load sweep starts 8 codes above the zero-current code of the 18 kOhm sweep. With the dac out of order, that code was misplaced, the 180 kOhm sweep found both sides opening with forward current left at its first code, and the testbench quit with an error before it printed any figure, the fully measured 18 kOhm step among them.

## Fix

When the 180 kOhm sweep cannot place its zero-current code, the testbench says so, prints the figures of the 18 kOhm sweep alone (`ton_error_max_ns`, `step_min_mv`, `step_max_mv`), and leaves out every figure defined over both loads (`threshold_mid_mv`, `ton_error_min_ns`, `code_zero_min`, `code_zero_max`, `driver_delay_ns`), so those rows read no value rather than a figure from half the sweep. With the fault applied to a copy of the tree, the tt run now gives `step_min_mv = -120.22` and dac_monotone fails there, while the nominal tree gives 14.36 mV (`signoff sim signoff/kaolect.toml cmp --corner tt --samples 0`, both schematic).

## Fault hidden by the hump-top rule

With the path of the trim-range fix (units of a quarter of m1), the same fault gave `dac_monotone` met at tt with 31.69 mV. Code 8, which with the bits swapped has a threshold far above code 7's, decided on the top of its hump, so it was left out as topped and code 7 after it as not valid, and no counted pair straddled the fault. A topped code reads within 10 mV of its hump's top, so its threshold is at least its reading; over the 52 runs of the nominal tree, neighbouring topped codes read within 21 mV of each other (from -9.3 to +20.5 mV, 503 pairs), and no code that decides in its own cycle lies below a topped code. The testbench now bounds the step from such a code k to a topped code k + 1 by the difference of their readings, and when that bound is under -50 mV it enters step_min with a message. The fault's tt run then reads a step of at most -178.29 mV from code 7 to code 8 and dac_monotone fails, while the nominal tt run still gives 27.42 mV (`signoff sim signoff/kaolect.toml cmp --corner tt --samples 0`, schematic, with and without the patch applied to a copy of the tree).

In the sign-off run of this tree the fault's runs read step_min_mv of -178.29 mV at tt, -156.93 mV at ss_cold and -195.46 mV at ss_hot, but at ff_hot the codes out of order left the input peak between 2.13 and 2.28 V during the 18 kOhm sweep, outside the 3 % band, and the run stopped without a figure, as the testbench must when its input is off. The fault check counts that run as no value and fails; the case stands on the pending list.
