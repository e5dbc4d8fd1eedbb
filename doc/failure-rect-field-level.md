# Input peak off its target in the whole-circuit testbench

## Symptom

With a fixed EMF, the rect testbench reached an input peak several percent away from vpk, so its PCE belonged to a different operating point. The input peak also depends on the code that the search keeps, so no fixed EMF could serve every corner.

## Cause

The input peak is set by the tank and the rail, which moves with the load current, the switch losses and the codes. The EMF that gives a given peak is only known after the circuit has settled.

## Fix

The EMF holds a start value (90% of the estimate for vpk) through start-up and the search. From 8 us a slow servo, a peak detector and an integrator, raises it until the input peak sits at vpk. The testbench fails unless the peak in the measurement window is within 1% of vpk, and prints the EMF it used.

Every circuit figure in this note comes from the schematic (no block is drawn and no model exists yet), in the runs named above.
