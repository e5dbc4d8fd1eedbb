# Switch still late at the earliest code

## Symptom

The cmp testbench at tt (schematic) gave `code_zero_min = code_zero_max = 0`. Even at code 0, the earliest turn-off, both switches opened after their current had reversed, so the search had no code left on the early side.

## Cause

The fixed part of the DAC (8 units) was sized from the planned delay of 0.6 to 1.2 ns. The driver alone takes 1.4 ns from the decision to the half-way point of the gate, and the current falls to zero about 1.7 ns after the decision. At about 45 mV/ns the comparator must decide at about 76 mV above the rail, against 36 mV at code 0.

## Fix

The fixed part is now 24 units. The same testbench gives the zero-current code at 7.5 and 7.6 (paths a and b), with steps of about 7 mV near it. The thresholds at codes 0 to 3 exceed the switch voltage shortly after closure, so those codes open the switch at the end of the 2 ns blanking time. The search only passes through them on its way down, and the cmp testbench counts them (`blanked_codes`) and leaves them out of the step figures.
