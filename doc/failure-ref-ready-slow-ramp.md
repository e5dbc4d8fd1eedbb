# ready on a very slow rail ramp (open)

## Symptom

On a scratch copy of the ref testbench with the rail ramped over 400 us instead of 20 us, ready rose at 0.78 V of rail with 59% of the final current at ss_cold, and at 0.55 V with 45% at ff_hot. At ss_cold the current reached 80% at 0.82 V and 90% at 0.85 V of rail. On a 1 V/us ramp ready rose while the ramp itself held the current 25 to 57% high.

## Cause

The multiplier starts from its own leakage before its devices have headroom, so on a slow ramp its current follows the rail up to about 0.9 V. ready tells that the loop has started and that about 0.5 us has passed, but it has no absolute measure of the current. On a fast ramp the rail couples into vbp and the current stays high until the ramp ends.

## Status

Not fixed in this cut. A rail-level condition on ready (about 1.3 V at ss_cold) would hold it low until the current is final, but the rectifier's paths are enabled by ready and the rail is only charged by diode action until then, so such a condition risks a deadlock at the slow corner. In both cases the error lasts only while the rail is below about 0.9 V or still ramping, where the paths cannot work anyway.

Every circuit figure in this note comes from the schematic (no block is drawn and no model exists yet), in the runs named above.
