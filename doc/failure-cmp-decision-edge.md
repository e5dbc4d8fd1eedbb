# Decision edge taken inside the blanking time

## Symptom

After the fixed DAC part was enlarged, the cmp testbench reported a step of -1.8 V between two codes and a driver delay of 60 ns.

## Cause

The testbench took the decision as the first fall of c in each code's cycle. At early codes c falls right after closure and the switch stays closed only because of the blanking time. At code 0 the first fall in the window even belonged to the end of the previous hump.

## Fix

The decision is now the last fall of c before the switch opens. A code whose decision comes less than 1.5 ns after closure is counted as blanked, and the step and delay figures skip it.

Every circuit figure in this note comes from the schematic (no block is drawn and no model exists yet), in the runs named above.
