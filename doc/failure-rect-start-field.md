# Start-up field off at the detuned corners

## Symptom

The rect testbench held the EMF at 90% of the tt estimate through start-up at every corner and raised it only from 8 us. At ff_hot the start-up read 14.6 us against 12 us, because the rail rose only once the servo had raised the field. The tank capacitor follows the corner's cap_carea (0.9 times typical at ff_hot, 1.1 times at ss), so one field cannot serve every corner.

The first per-corner estimate (the tank's reactance filled up to resonance at tt by 1.85 pF of pins) was then checked in steady runs of rect_nmos and both paths at code 8, with the rail and its load, a coil field servo and no logic. The EMF that holds the input peak at 2.2 V was 0.189 V at tt, 0.326 V at ff_hot and 0.231 V at ss_hot, against estimates of 0.187, 0.278 and 0.287 V. The estimate was 15% low at ff_hot and 24% high at ss_hot.

## Cause

Away from tt the required field is set mostly by the detuning, and the detuning is set by the total tank capacitance. The reactive part of the fundamental pin current in the same runs is only 0.30 pF at tt (0.23 pF at ss_hot, 0.41 pF at ff_hot), so the tank sits about 3% below resonance at tt and the estimate put 1.5 pF too much capacitance on it at every corner. Each 0.1 pF moves the required field by about 1.1% at ff_hot and ss_hot, and much less at tt, which is near resonance.

## Fix

`benches/field.inc` now takes 0.3 pF for the pins. The loaded input resistance comes from the load and an overhead of 35 uA over a conversion efficiency of 0.89, with the rail 0.2 V below the peak. These are the figures of the present paths (input resistance 7.4 to 7.7 kOhm in the runs above). The estimate is then within 1.1% of the steady runs at tt, ff_hot and ss_hot. In the whole circuit (rect at 2.2 V peak and 18 kOhm) the start field came to 0.990 of the final field at tt and 0.995 at ff_hot. The rect testbench starts from this field at each corner, holds it until the search is done, and prints `field_ratio`, the start EMF over the EMF that the servo settles on. The overhead and efficiency must be updated when the paths change, and `field_ratio` shows when they have drifted.

Every circuit figure in this note comes from the schematic, in the runs named above (the steady runs are scratch decks at 2.2 V peak and 18 kOhm, run once per corner).
