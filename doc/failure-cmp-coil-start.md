# Coil current at the start of the cmp testbench

## Symptom

The cmp testbench starts the tank at the rising zero crossing of the input, with the capacitor empty and the coil at its full current (vpk ω C, 9.56 mA at tt). In the first runs the first half-cycle reached an input peak of 3.8 V and the rail jumped from 2.07 to 2.7 V.

## Cause

The coil current is set in the operating point by a current source across the inductor, which is off from the first time step. In the operating point the emf already has its value at time zero (vpk times the imaginary part of the field factor, 0.187 V at tt). With the input nodes held at 0 V by `.ic`, that voltage drove 16.2 mA through the 11.5 ohm coil resistance, and the inductor carried this current on top of the one set for it, 25.8 mA in all.

A second fault of the same start came up once the coil current was right. The operating point of one run left the state latch of path a closed onto an input at 0 V, so the switch conducted 4.3 mA from the rail into the input for the first 5.5 ns. The rail lost 0.13 V and the first hump of path b peaked at 2.7 mA.

## Fix

The current source is reduced by the current that the emf drives through the coil resistance in the operating point, so the coil starts at 9.56 mA and the first peak is 2.23 V. `ready` is held low in the operating point, so both paths start open, and the testbench fails if either switch is closed 1 ns into the run.

Every circuit figure in this note comes from the schematic, in cmp runs at tt.
