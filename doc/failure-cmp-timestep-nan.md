# cmp runs stopped by a time step too small

## Symptom

With the rail on its 200 pF capacitor and the coil as in the whole circuit, cmp runs stopped with `Timestep too small ... trouble with node "emf_p"` a few nanoseconds after a switch closure. Every run with an independent SIN source as the emf and a maximum step of 0.5 ns stopped within 1.2 us (four of four, at 53 ns, 0.49 us, 1.08 us and 1.19 us, tt, 18 kOhm). With the emf as a B source and the same step, two of five run sections stopped (0.16 us at 180 kOhm, 0.97 us at 18 kOhm). A stiff rail instead of the capacitor, and an ideal capacitor instead of cap_cmim, stopped as well. The stop in the 1.19 us run came 2.1 ns after the closure of path a, while its blanking node `md` was rising.

## Cause

Not found. With `set ngdebug` the run reports `non-convergence, node emf_p is nan`, so the whole solution turned NaN. The node named is only the first node of the deck, and the step is cut down to its limit (1e-11 of the maximum step, divided by 8) without ever converging again. A restart from the node voltages saved 1.2 ns before the stop ran through the same instant. A floating-point trap on invalid operations shows them inside the PSP103 and r3_cmc evaluations throughout a run that works, so a NaN from a model evaluation is not rare in itself. Which evaluation carried it into the matrix at the stop was not found. Note that signoff voids a run whose log holds the message, so a second attempt inside the deck cannot rescue it.

## Fix

Partial. The emf is a B source and the maximum step is 0.1 ns. No run of the testbench has stopped since, over the runs listed in the report of the rebuilt testbench (about 20% more CPU time than at 0.5 ns).

Every circuit figure in this note comes from the schematic, in the runs named above.
