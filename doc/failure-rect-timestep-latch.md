# Whole-circuit runs stopped by a time step too small

## Symptom

With the real latch in place, rect runs stop with `timestep too small` (step 6.25e-22 s, cause unrecorded) at one instant that differs from run to run: 6.566 us at tt and 7.329 us at 2.8 V peak in the first runs, then 13.195 us at tt, 11.030 us at ss_cold and 4.416 us at tt and 2.8 V peak after the blanking was lengthened. A stopped run prints no figure. Each deck stops at the same instant every time it is run, so the runs are repeatable, but any change to the netlist, the options or even the stop time moves the instant.

## Cause

Not found. The reported step is one eighth of the smallest step that ngspice allows (1e-11 of the 0.5 ns maximum step), so the step was cut down to that limit and refused once more. The following were tried on scratch copies of the same netlists, each run to just past the stopping instant:

| Change | Result |
|---|---|
| `itl4` raised to 60 | same instant, to the picosecond |
| integration order limited to 2 | same instant |
| snap transistor of the latch timer removed | stopped earlier (4.637 us) |
| 1 to 2 fF wire loads on the latch timer and input gates | tt passed its former instant, 2.8 V stopped at 7.108 us |
| `rshunt=1e12` | tt passed its former instant |
| stop time 5.5 us instead of 16 us | passed the former instant at 4.416 us |

Because the instant moves with every change and the iteration limit does not matter, the stop looks like a step-control failure at one of the fast edges of the circuit rather than a fault of a block. The PSP devices come in through OSDI, which does not name the device that failed to converge.

## Fix

Partial. The latch wire loads and `rshunt=1e12` (1 TOhm from every node to ground, about 2 pA a node) are kept. Runs that still stop are on the pending list with this reason. A lasting fix needs the failing device found, for example by running one stopping deck with the device models' convergence reports switched on, which has not been done.

Every circuit figure in this note comes from the schematic (no block is drawn and no model exists yet), in the runs named above.
