# No conduction hump at ff_hot in the cmp testbench

## Symptom

At ff_hot every run of the cmp testbench stopped with `path a found no complete hump at code 0`. The switch node peaked at 1.33 V against a 1.8 V rail, so no switch ever closed. At ss_cold some runs stopped because a late code left its switch closed to the end of the cycle.

## Cause

The tuning capacitor is cap_cmim, which is 49.2 pF at tt, 44.3 pF at the bcs corner and 54.1 pF at the wcs corner (13.56 MHz, kit models). With a Q of 20, a 10% change of capacitance detunes the tank by several bandwidths, and the fixed EMF that gives a full hump at tt leaves the ff_hot tank far below the rail. The testbench also treated a switch that never opened inside its cycle as a missing measurement.

## Fix

A copy of the tuning capacitor is driven by a known 13.56 MHz current, and its voltage gives the corner's capacitance. The EMF is scaled so that the coil current of the unloaded tank is the one of the tuned tank at tt (`field_scale`, printed: 1.00 at tt, 2.35 at ff_hot, 2.02 at ss_cold and ss_hot). A switch that stays closed to the end of its cycle now counts as late (`stuck_codes`, printed), and its code is left out of the step figures. Every corner now gives figures. Note that the scaling keeps the coil current of the unloaded tank only, so the humps at the ss corners come out larger than at tt, and all codes are late there at the nominal draw.

Every circuit figure in this note comes from the schematic (no block is drawn and no model exists yet), in the runs named above.
