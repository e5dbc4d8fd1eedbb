# Reference current lagging a rising rail

## Symptom

A scratch deck of bias_ref on the rail ramp of the ref testbench (0 to 1.8 V in 20 us, tt) held the reference at about half of its final current from 0.9 V to 1.45 V of rail, and it reached its operating point only near 1.6 V. The DC operating point at 1.2 V had the full current.

## Cause

The first cut used pmos mirrors of 8u x 4u, so vbp carried about 450 um2 of gate. That gate couples vbp to the rail, so vbp rose with the rail and the pmos devices stayed nearly off (vsg about 0.25 V at 1.1 V of rail). The only current pulling vbp down was the 50 nA of the wide nmos, which is about what the coupling needs at 0.09 V/us, so the mirror opened only slowly.

## Fix

The pmos mirrors were cut to 4u x 2u (a quarter of the gate area, vsg still about 0.65 V at 125 nA), and the start-up device pulls vbp to vss directly instead of into vbn. The start-up leg now senses the pmos side (the node vgs, fed by a pmos mirror) rather than vbn, so it stays on until the pmos side conducts. The ref testbench now reaches its current at 0.9 V of rail at tt.

Every circuit figure in this note comes from the schematic (no block is drawn and no model exists yet), in the runs named above.
