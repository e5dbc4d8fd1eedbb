# Blanking test of the cmp testbench set by a misread delay

## Symptom

With the KLU solver, the tt nominal cmp run marks all 16 codes of the 18 kOhm sweep as blanked (`valid_codes_heavy = 0`), so its zero-current code comes from the 180 kOhm sweep alone (`code_zero_min = 9.32`). The same deck with the sparse solver gave 14 valid codes and a zero-current code of 4.73 at 18 kOhm.

## Cause

The blanking test compares each code's decision-to-opening delay with the shortest delay of the codes that decided at least 0.5 ns after closure. In the KLU run, path a at code 2 reads a delay of 0.008 ns, against 1.43 to 1.97 ns at every other code. A decision read 8 ps before the opening cannot be the one that opened the switch, since the driver alone takes about 1.4 ns. That one value becomes the base, and every other code then lies more than 1 ns above it and reads blanked.

## Fix

A decision read less than 0.5 ns before the opening is now taken as not measured: that code counts as blanked, and its delay stays out of the base. With this change the tt nominal run of the same deck and solver gives 13 valid codes at 18 kOhm and a zero-current code of 4.77 and 4.73 (paths a and b), the same as the sparse solver gave, and 9.44 and 9.47 at 180 kOhm (`signoff sim signoff/kaolect.toml cmp --corner tt --samples 0`). The 12-draw runs at the four corners were repeated with the change; their figures are in the README.

Every circuit figure in this note comes from the schematic, in `signoff sim signoff/kaolect.toml cmp --corner tt,ss_cold,ss_hot,ff_hot` (12 draws and the nominal at each corner, KLU solver) and in an earlier nominal tt run of the same testbench with the sparse solver.
