# Switch opened at the end of a 2 ns blanking time

## Symptom

In the whole-circuit run at tt (rect, schematic, `signoff sim signoff/kaolect.toml rect --corner tt`), switch a conducted for 2.5 ns in every half-cycle after the search, against 6.9 ns for switch b. Its gate opened right at the end of the blanking time.

## Cause

The switch voltage starts from zero at closure and peaks near the middle of the 7 ns hump. With 2 ns of blanking, a code whose threshold lay above the switch voltage at 2 ns opened the switch there, although the voltage would have passed the threshold later in the hump. A short conduction leaves charge in the tank and enlarges the other side's hump, so the two sides settled unequally.

## Fix

The blanking inverter's pull-down is now 14 um long instead of 8 um, which puts the end of the blanking at about 3.5 ns, past the peak of the hump. After the change the same run at tt keeps codes 9 and 11 and reaches 67.97% PCE (rect at tt and 2.2 V peak, schematic), and the cmp run at tt counts 3 blanked codes instead of 4.
