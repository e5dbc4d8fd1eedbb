# Time-step control with XSPICE devices

## Symptom

The scratch co-simulation deck of the start-up search logic (tt, 6 us of search with the kit cells at its pins) took 40 s of analysis time. The log shows `Reducing trtol to 1 for xspice 'A' devices`.

## Cause

When a circuit holds any XSPICE `A` device (here the bridges and `d_cosim`), ngspice lowers `trtol` from 7 to 1 for the whole circuit, so every analog node is held to a tighter truncation-error step. `.options trtol=` does not change this. Only the control variable `xtrtol` does.

## Fix

`set xtrtol=7` before the `tran` line keeps the usual time-step control. On the same deck it took 27 s instead of 40 s, with the same codes (5 and 10), the same done time (3.788 us, within 10 ps) and the logic supply current within 0.3% (4.19 against 4.20 uA). Whether the whole-circuit bench may use it must be shown on that bench's own figures before it is adopted there.

Every circuit figure in this note comes from the schematic (no block is drawn and no model exists yet), in the runs named above.
