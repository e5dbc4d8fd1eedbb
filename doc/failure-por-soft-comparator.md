# POR comparator softer than its DC sweep

## Symptom

A DC sweep of the POR gave 1.49 V rising and 1.40 V falling at tt, but the scratch ramp (0.02 V/us both ways) gave 1.55 V and 1.36 V at tt and 1.65 V rising at ss_hot, above the 1.6 V limit.

## Cause

The rail comparator is a degenerated nmos against a 31 nA pmos load. Its output leaves the rail only slowly (about 40 mV of rail to fall by 0.5 V), and the reset switch and the hysteresis switch were driven straight from it, at thresholds far from the rail. The DC sweep showed a sharp step at 1.49 V that the transient did not reproduce, so sizing from it set the threshold about 50 mV low.

## Fix

An inverter with a strong pmos and a weak nmos now reads the comparator output and drives the reset and hysteresis switches rail to rail, and the pmos loads were made 4u long for more gain. These moved the rising threshold by less than 20 mV. What brought it under the limit was setting the divider from the transient trip points rather than from the DC sweep. Most of the 85 to 110 mV of hysteresis now comes from the soft region, and the hysteresis resistor only adds about 15 mV. The por testbench gives 1.45 to 1.58 V rising over the four corners, so the slow and hot corner keeps only about 25 mV of margin.

Every circuit figure in this note comes from the schematic (no block is drawn and no model exists yet), in the runs named above.
