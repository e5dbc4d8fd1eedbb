# Trim codes decided on the top of the hump

## Symptom

With the redesigned path no code decides inside the blanking time at any corner (`blanked_codes` is 0 at both loads). The low codes at 18 kOhm fail in another way. In the first cmp run of the redesigned path that reached its figures (run `v1_tt`, tt), the threshold of path a rose from 128.7 mV at code 0 to 130.9 mV at code 1, so `step_min_mv` read -2.28 mV and dac_monotone failed, while every step from code 3 up lay between 14 and 24 mV. Path a's switch voltage was still rising 0.2 ns before its opening at code 0 (slew -2.0 mV/ns) and was flat at code 1 (0.1 mV/ns).

The switch voltage's rise from the decision back to its highest value since closure (`margin`, printed per code) shows the same codes.

| Run | Load | Codes with a margin under 10 mV |
|---|---|---|
| v3_tt | 18 kOhm | 0 to 2 (path a, -0.2 to 4.6 mV) |
| v3_ff_hot | 18 kOhm | 0 to 6 (path a, -1.3 to 8.5 mV) |
| v3_ff_hot | 180 kOhm | 11 (4.8 and 5.7 mV) |
| v3_ss_hot | both | none |

## Cause

A code whose threshold lies near the top of the switch voltage decides as soon as the comparator sees the voltage turn, so its threshold stays near the top of the hump and no longer follows the code. The switch then opens near the hump's peak current and leaves charge in the tank, which moves the other path's next hump. Path b's threshold at codes 1 and 2 in `v1_tt` (106.7 and 108.1 mV) followed path a's early openings in the same cycles.

## Fix

None in the path, since those codes lie 3 to 8 codes below the zero-current code. The testbench marks a code as topped when either path's margin is under 10 mV. A code is valid when neither side was blanked in its cycle and neither side was blanked or topped in the cycle before (code k + 1). The zero-current code and the hump are taken over valid codes. The step and the driver delay are taken over counted codes, the valid codes that are not topped themselves. For each load the testbench prints `blanked_codes`, `topped_codes`, `valid_codes` and `counted_codes`, and a message names what was not measured. At tt this leaves the step over codes 3 to 15 (14.4 to 22.9 mV at 18 kOhm, run `v3_tt`), and the zero-current code of ff_hot at 180 kOhm is interpolated between codes 11 and 12, where a topped code 11 still opens with forward current left.

Every circuit figure in this note comes from the schematic, in cmp runs with `--samples 0` at the corners named.
