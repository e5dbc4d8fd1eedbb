# POR level raised by body effect

## Symptom

The first scratch POR run at tt (rail 0 to 2.2 V in 110 us) tripped at 1.85 V instead of 1.5 V.

## Cause

The level v(ibias) is a diode-connected nmos on top of the ptat resistor, and the divider was sized for 0.84 V there. With its source at 0.34 V and its body on vss, the nmos has a higher threshold, so the level was 1.03 V. The comparator nmos shares the source node, so it tripped at that level.

## Fix

The ptat resistor was cut to 624 kohm for zero temperature coefficient with the body effect included, which puts the level at 0.93 V, and the divider was resized to the measured trip point. The logic-supply comparator was resized the same way (0.5u x 4u, trip about 1.0 V).

Every circuit figure in this note comes from the schematic (no block is drawn and no model exists yet), in the runs named above.
