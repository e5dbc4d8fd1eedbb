# Start-up sense node held low

## Symptom

In the same scratch ramp at tt, the start-up sense node of bias_ref stayed between 0.03 and 0.2 V until the rail passed 1.2 V, so the start-up device never turned on and the reference started only at 1.5 V of rail.

## Cause

The sense node was pulled up by a long pmos keeper alone (0.5u x 150u, gate at vss). At 1 V of rail it gives about 6 nA, and its own channel capacitance to the gate is large, so the node could not follow a rail rising at 0.09 V/us. With its source on vbn, the start-up device also lost its gate drive as vbn rose.

## Fix

A 96 fF cap_cmim from vdd to the sense node lifts it with the rail, and the keeper only holds it at DC. The start-up device has its source on vss. The keeper is kept weak (0.1 uA at 2.1 V) because it draws current for as long as the reference runs.

Every circuit figure in this note comes from the schematic (no block is drawn and no model exists yet), in the runs named above.
