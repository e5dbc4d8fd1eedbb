# Logic supply divider too slow for the loop

## Symptom

The loop gain of the logic supply regulator, broken at the amplifier input in a scratch copy of the supply testbench at tt, showed a negative phase margin at 1.5, 4 and 15 uA of load once the ideal divider was replaced by the kit's rppd segments. The same loop had 50 to 60 degrees with ideal resistors.

## Cause

The divider is 4.9 Mohm of rppd, about 9.7 mm of 0.5 um poly, so its distributed capacitance to the substrate is a few hundred femtofarads. With every segment's body on vss the tap fell to 0.34 of vlogic near 300 kHz, with more than 100 degrees of lag at 1 MHz, which is where the loop crosses over. Equal capacitors across the upper and lower halves (0.5 pF each) only moved the dip, because the parasitic capacitance of the upper half still went to ground.

## Fix

The four upper segments have their body terminal on vlogic, the lower four on vss. The network is then the same from either end, and the tap stays within 1% of half of vlogic up to 1 MHz (3% at 10 MHz) with no added capacitor. The supply testbench reports a phase margin of 74 to 80 degrees at light load and 61 to 90 degrees at full load over the four corners.

Every circuit figure in this note comes from the schematic (no block is drawn and no model exists yet), in the runs named above.
