# vlogic driven above its range by the reference at start-up

## Symptom

The supply testbench reports `vlogic_max_v` of 1.41 to 1.55 V at the four corners, against 1.32 V. The peak comes 0.5 us after the rail reaches 1.8 V on the 2 us start-up ramp. With a stand-in reference whose vref rises without overshoot, the same regulator peaked at 1.23 to 1.24 V at tt, ss_cold and ff_hot.

## Cause

vref from bias_ref rises to about 1.3 V while its start-up leg pulls vbp, and returns to 0.6 V over about 1.5 us. The regulator follows it, as it should, to twice that value. Its pass device can only source current, so vlogic then falls through the 240 nA divider alone, about 12 mV/us, and is still near 1.42 V 6 us later. A slower rail gives less overshoot: 1.35 V peak on a 5 us ramp and 1.25 V on a 20 us ramp. vref also rises about 0.1 V while the rail moves 1.35 V in 1 us, so the rail steps in the testbench take 5 us.

## Fix

Not fixed in the regulator. vref must reach 0.6 V without overshoot on a 2 us rail ramp, which is a change to bias_ref. A sink on vlogic that acts only above the set point was considered and left out of this cut. The first 15 uA load step at 1.45 V also starts from this overshoot, with the pass gate at the rail, which is where `vlogic_min_v` is found at ff_hot (1.081 V).
