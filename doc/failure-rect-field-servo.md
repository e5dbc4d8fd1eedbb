# Field servo too slow to bring the input peak back to vpk

## Symptom

At ss_cold and ss_hot the rect testbench ended with an input peak of 2.27 and 2.33 V in its measurement window, so it printed no figure. Its servo was an integrator that acted from 8 us on a peak detector that drooped with 5 us.

## Cause

The input peak follows the rail, because each switch clamps its input to the rail plus the drop of its conduction hump. The rail settles slowly at the detuned corners. In a steady run of rect_nmos and both paths at ss_hot (code 8, no logic, scratch deck), the rail relaxed with a time constant of about 3.5 us at a fixed field, against well under 1 us at tt. An integrator around that pole either rings or, with a gain low enough to stay damped, needs more than 10 us to remove an error of a few percent. A detector that droops 0.74% between peaks also follows a falling peak only slowly.

## Fix

The servo now has a proportional and an integral path (a current into 3 MOhm in series with 1 pF), with the integral corner at 3 us, near the slow rail pole. It acts in both directions and only once the search is done, so the field stays at its start value through start-up and the search. The detector droops with 1.5 us (2.4% a half-cycle), so it follows a falling peak within a cycle. Its output is filtered over 0.15 us to keep the ripple out of the proportional path, and the set point allows for its mean of 0.9856 of the peak (0.9852 to 0.9860 measured in the steady runs at tt and ss_hot). In the steady run at tt, started with the rail precharged and the tank empty, the input peak overshot by about 8% and settled within 2 us to within 0.1% of 2.2 V. Settling is slower at ss_hot, where the start field must therefore be close. The testbench fails unless the input peak over its window is within 1% of vpk.

Every circuit figure in this note comes from the schematic, in the runs named above.
