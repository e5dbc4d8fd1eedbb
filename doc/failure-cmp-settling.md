# cmp operating point drifting through the code sweep

## Symptom

The cmp testbench drives both paths through the coil, the rectifier and the rail of the whole circuit. In its first form it started the rail 0.13 V below vpk, took the field from field.inc and ran a field servo on the input peak for six cycles before holding the field for the 16 code cycles. At 18 kOhm and tt the input peak then fell from 2.21 to 2.08 V during the sweep and the rail from 2.06 to 1.92 V. A servo-only run of 40 cycles at 180 kOhm still had its rail rising by 1.3 mV a cycle, and a servo on the peak with the rail held stiff (rail set point moved on the holding current) ended at 18 kOhm with the peak 1% high and the field 3% low, after which the peak fell by 3% during the sweep.

## Cause

Two states settle slowly. The rail settles against the output resistance of the rectifier, about 4 kOhm at 18 kOhm and 17 kOhm at 180 kOhm with the input peak held (tt), which with 200 pF gives 0.8 and 3.4 us. The tank settles with the coil's L/R and its loaded Q, about 0.25 to 0.4 us. A rail above its steady value lightens the tank load, so a servo on the peak lowers the field and holds it too low. With the rail held stiff the input peak is pinned to the rail plus the hump's overshoot and hardly follows the field, so a servo from peak to field has almost no gain.

## Fix

The loops are paired the other way round. During eight settling cycles the rail is held through 1 ohm at a set point that moves until the input peak sampled after each hump is vpk, and the field moves until the holding source delivers no charge over a cycle. Both converge within about five cycles at 18 kOhm. The rail is then let go and a slow servo (about 1 us) holds the peak through the sweep. The start values (rail drop, input power besides the load, extra pin capacitance) are fitted to settled tt runs of this testbench, so they only shorten the settling and do not set the operating point.

The sweep itself moves the peak, because the early codes open at the end of the blanking time and leave charge in the tank. The testbench therefore requires the mean input peak over the sweep within 1% of vpk and every half-cycle within 3%, and prints the mean, the lowest and the highest.

Every circuit figure in this note comes from the schematic, in cmp runs at tt.
