# Comparator too slow for the conduction hump

## Symptom

In the first cuts of the path, simulated in the cmp testbench at tt, the turn-off decision came too late in the conduction hump for any code to open the switch before its current reversed.

## Cause

The first cut switched its tail through a current mirror that was itself turned on by the window, and that mirror settled more slowly than the window leads the rail crossing. The next cut had a high-impedance comparator output that sat near the triode edge of its load and slewed slowly.

## Fix

The tail is now a steady-gate mirror whose drain is switched by the window, so the bias node never moves. The pair feeds a diode load, and its current is compared at out2 against a copy of the rail-side current plus the DAC, which keeps every node low in impedance until the final inverter. The decision and the driver now take about 1.4 ns, which the fixed DAC part compensates (see the note on the trim range).

Every circuit figure in this note comes from the schematic (no block is drawn and no model exists yet), in the runs named above.
