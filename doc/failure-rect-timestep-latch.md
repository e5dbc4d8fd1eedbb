# Whole-circuit run stopped at a latch strobe

## Symptom

With the real latch in place, the rect testbench stopped with `timestep too small` (step 6.25e-22 s, cause unrecorded) at 6.566 us at tt and at 7.329 us at 2.8 V peak. The same deck stopped at the same instant every time it was run. At tt the instant fell inside a latch strobe on side b, with the strobe timer node falling through the threshold of its inverter. At 2.8 V peak it fell at a switch closure after the search had finished.

## Cause

Not found. Raising `itl4` to 60 or limiting the integration order to 2 left the stopping instant unchanged to the picosecond, so the Newton iteration limit and the integration order are not the cause. The step had shrunk to exactly one eighth of the smallest step that ngspice allows, which points to a step forced down to that size and then refused once. The timer, its snap transistor and the two isolated input gates of the latch are small nodes that are driven fast and carry no wire load. Removing the snap transistor moved the stop to 4.637 us instead of curing it.

## Fix

The latch now carries estimated wire loads on its timer, snap, expired and input gate nodes (1 to 2 fF, as a routed net would have), and every bench runs with `rshunt=1e12` (1 TOhm from every node to ground, about 2 pA a node). With both, the tt deck ran through 7.6 us, past the former stop, in a scratch run of the same netlist. At 2.8 V peak the same pair of changes still stopped at 7.108 us in that scratch run, so the fix is partial and the whole-circuit runs at 2.8 V peak can still stop. A stopped run prints no figure and stands on the pending list with this reason.
