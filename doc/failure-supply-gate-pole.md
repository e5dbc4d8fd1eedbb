# Logic supply gate pole below crossover

## Symptom

The first regulator, a current-mirror amplifier driving the pass gate directly, had a phase margin of 24 degrees at 0.1 uA of load and below zero at 15 uA in the scratch loop-gain deck at tt.

## Cause

The amplifier's output resistance at about 100 nA is tens of megaohms, so its gain at the pass gate was near 90 and the gate pole, with about 3 fF on the node, sat near 0.9 MHz. The output capacitor makes the other pole, and the crossover scales with the pass transconductance, which rises about tenfold from light to full load (7 to 70 uS). At full load the crossover lay near 11 MHz, far above the gate pole. A resistor between the gate and the mirror node would set the gain, but it needs about 12 Mohm, whose own capacitance swamps the 3 fF node.

## Fix

The gain at the gate is limited by two small devices instead. A replica pmos (xlimit), gated by the pass gate and about 1/300 of its size, returns a current proportional to the load into the mirror diode, which lowers the gate resistance in proportion to the pass transconductance. A weak-inversion nmos pair (xclamp1, xclamp2) on 6 nA holds the gain down near the rest point at light load. Together they cost under 10 nA at light load. Load regulation is the price: vlogic falls by 72 mV from 0.1 to 15 uA at tt (1.234 to 1.162 V) and by 124 mV at ss_cold (1.286 to 1.162 V).

Every circuit figure in this note comes from the schematic (no block is drawn and no model exists yet), in the runs named above.
