# Missing co-simulation library

## Symptom

A copy of the scratch co-simulation deck run with plain `ngspice -b` (tt) printed `Cannot open shared library $ROOT/build/kaolect_cal_cosim.so` and `d_cosim failed to load simulation binary`, and then went on with the transient. Every logic output stayed low, so no trim code and no `done` ever appeared.

## Cause

`d_cosim` reports a library it cannot load as a message and leaves its outputs at their initial low state. The simulation is not stopped. `$ROOT` in the model's `simulation` path is replaced with the project root only when the deck is run by signoff, so a deck run by hand does not find the library, and the same happens when `make` was not run first.

## Fix

Build the library with `make` before any bench that includes `benches/cal_logic.inc`, and run those benches through signoff. A bench with the logic in it must fail loudly when `done` never rises, rather than measure a circuit left at the power-on code. For a deck run by hand, the `$ROOT` in its copy of the model line is replaced with the project root.

Every circuit figure in this note comes from the schematic (no block is drawn and no model exists yet), in the runs named above.
