# POR falling edge stopped the transient

## Symptom

The scratch POR ramp at ff_hot stopped with `Timestep too small` on the rail node at 171.8 us, just as the rail fell through the falling threshold, so `fall_v` was not measured.

## Cause

The rail came from a source through 100 ohm with no capacitance, and the divider tap and the POR outputs had none either. The hysteresis switch changes the divider as the output snaps, and the solver could not follow that step on nodes with no charge storage.

## Fix

The por testbench puts 1 nF on each rail behind its 100 ohm source, as a real rail has, and the POR carries its estimated wire loads (4 fF on vdiv, ibias, vlogic and por_n). The run completes at all four corners.

Every circuit figure in this note comes from the schematic (no block is drawn and no model exists yet), in the runs named above.
