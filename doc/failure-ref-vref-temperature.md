# vref from a vgs and a ptat drop

## Symptom

The first vref was the vgs of a diode-connected nmos plus a ptat drop on rppd, set to 0.60 V at tt 27 C. Operating points of bias_ref gave -0.8 mV/K and 0.675 V at ss_cold and 0.51 V at ff_hot, which is +12% and -15%.

## Cause

The vgs falls by about 1 mV/K, and the two parts cancel only near 0.8 V, where the ptat drop is about 0.3 V. At 0.6 V the ptat part is too small to cancel the vgs, and the slow and cold corner adds both errors.

## Fix

The vgs is scaled by an rhigh divider (0.72, only the ratio matters) and the ptat part is added on top through an rppd resistor carrying two units of the reference current. An nmos mirror takes that current back at the tap, so the divider ratio holds. vref is now 0.598 to 0.602 V at tt over -20 to 85 C and 0.572 to 0.629 V over the four corners (ref testbench), which is the process spread of the vgs alone.

Every circuit figure in this note comes from the schematic (no block is drawn and no model exists yet), in the runs named above.
