# Whole-circuit run stopped by a time step too small

## Symptom

To bring one rect run under 15 minutes of CPU, it was tried with `reltol` of 1e-3 and 2e-4 and maximum steps of 1 and 2 ns. Every such run stopped with `timestep too small` between 1.8 and 3.8 us, around the time the paths are enabled and the switches close for the first time.

## Cause

At a switch closure the PSP models of the 55 um switch and of its driver change their charge by large amounts within a few picoseconds. With the looser tolerance the step control accepts a large step before the edge and then cannot find a step that converges through it.

## Fix

The configuration keeps `method=gear reltol=1e-4` and the testbench a maximum step of 0.5 ns. A run of 16 us then takes about 20 to 25 minutes of CPU, which is above the 15 minutes planned. The run prints its own CPU time (`cpu_s`), and the excess stands on the pending list.

Every circuit figure in this note comes from the schematic (no block is drawn and no model exists yet), in the runs named above.
