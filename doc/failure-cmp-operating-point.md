# cmp operating point failing at ff_hot and 180 kOhm

## Symptom

A scratch deck made from the generated cmp deck at ff_hot, with the start estimates of commit b5f3273 and the rail started at 2.131 V for 180 kOhm, stopped before its first time step:

```
Error: Transient op failed, timestep too small
doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "xpa.ng"
```

signoff voids a run whose log holds either line, so the light-load section of the testbench gave no figure at that corner. The same deck at 18 kOhm (rail started at 2.002 V) and at ss_cold and ss_hot passed its operating point.

## Cause

Not fully found. The operating point is solved with the rail held by `.ic` and `ready` held low, so both comparators sit with their bias off and their common-gate node `ng` floating on leakage. Gmin and source stepping both failed there at 2.131 V, 0.07 V above the rail that the loops settle on at that load.

## Fix

The refitted start estimates put the rail at 2.06 V for 180 kOhm. Scratch decks that stop 3 ns into the run pass their operating point at ff_hot and ss_cold with that rail, and every cmp run since has passed it at the four corners. A start rail that moves again must be checked at ff_hot and 180 kOhm first.

Every circuit figure in this note comes from the schematic, in the scratch decks named above.
