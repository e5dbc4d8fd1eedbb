# ready asserted during the start-up overshoot

## Symptom

The ref testbench at tt reported `iref_ready_pct = 128`, that is, ready rose while the reference current was 28% above its final value.

## Cause

The start-up device pulls vbp hard, so the current overshoots by about 35% and settles over about 0.5 us. ready followed the sense node through three inverters and rose as soon as the start-up leg let go.

## Fix

The first stage of the ready path is now a unit pmos mirror charging 120 fF against an nmos held on by the sense node. ready rises about 0.5 us after the start-up leg releases, and only if the reference current flows. The ref testbench reports 100 to 108% at the four corners.

Every circuit figure in this note comes from the schematic (no block is drawn and no model exists yet), in the runs named above.
