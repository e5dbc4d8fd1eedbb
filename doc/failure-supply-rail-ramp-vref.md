# vref lifted by rail ramps

## Symptom

Once the start-up overshoot was removed (see "vlogic driven above its range by the reference at start-up"), the supply testbench still reported `vlogic_max_v` of 1.358 V at ss_cold and 1.364 V at ss_hot, against 1.32 V. The peak came at 17.1 us, at the end of the 5 us rail ramp from 1.45 to 2.8 V. The bias_ref before that fix gave the same peak there (1.365 V at ss_hot, scratch copy of the supply testbench), below its start-up peak of 1.53 V.

## Cause

vref at ss corners sits near the top of its process spread, so the margin is small before the rail moves. Two effects then add at ss_hot (schematic, scratch decks):

| Effect | vref | vlogic |
|---|---|---|
| Settled, rail 1.45 V | 0.625 V | 1.28 V |
| Settled, rail 2.8 V | 0.640 V | 1.316 V |
| End of the 5 us ramp to 2.8 V | 0.663 V | 1.364 V |

The settled rise (15 mV) comes from the output conductance of the unprotected mirrors (no cascode at a 1.35 V rail), about 4% more reference current at 2.8 V. The ramp adds another 5% to the current, because vbp has about 45 fF of overlap and junction capacitance to nodes that do not follow the rail (estimated). Charging it at 0.27 V/us takes about 12 nA from the pmos diode, which the mirrors copy. A capacitor from vdd to vbp does not help, because vbp moves with the rail during a ramp. A larger filter on vref only delays the peak (0.86 pF gave 1.336 V and let vlogic reach 1.08 V only after 7.3 us).

## Fix

xc_comp (about 40 fF of cap_cmim) feeds a current proportional to the rail slope from vdd into nres, which lowers the gate drive of xmn_wide by the same amount as the vbp coupling raises the pmos current. xr_comp (1 Mohm of rhigh) in series sets a corner near 3 MHz. Without it, the cap carried the 27 MHz rail ripple into nres (8.8 mV peak to peak on nres for 20 mV on the rail, and vref 9 mV high for 100 mV of ripple, tt scratch deck). With it (checked at 55 fF), vref under ripple is within 0.1 mV of the value without compensation.

The capacitor value is a compromise. At 55 fF the rising ramp was fully cancelled, but on the falling ramp from 2.8 to 1.45 V vref rose 10 mV and vlogic peaked at 1.336 V at ss_hot. At 40 fF the highest vlogic is the settled value at 2.8 V, 1.312 V at ss_cold and 1.316 V at ss_hot (supply testbench, `signoff sim`, schematic). That leaves 4 mV of margin at ss_hot, and the coupling it cancels is an estimate that layout extraction will replace. A lasting fix needs either less supply sensitivity in the reference core or a narrower vref spread over process, and stays open.

Note that the ref testbench reads the reference current from v(nres), which now also carries the compensation current while the rail ramps. On its 0.09 V/us ramp that is about 3.6 nA, or 3% of the reference current, so `iref_ready_pct` reads up to 3% above the true current at the ready edge. The settled `started` check is not affected, because the ramp has ended by then.
