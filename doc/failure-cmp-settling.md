# cmp operating point drifting through the code sweep

## Symptom

The cmp testbench drives both paths through the coil, the rectifier and the rail of the whole circuit. In its first form it started the rail 0.13 V below vpk, took the field from field.inc and ran a field servo on the input peak for six cycles before holding the field for the 16 code cycles. At 18 kOhm and tt the input peak then fell from 2.21 to 2.08 V during the sweep and the rail from 2.06 to 1.92 V. A servo-only run of 40 cycles at 180 kOhm still had its rail rising by 1.3 mV a cycle, and a servo on the peak with the rail held stiff (rail set point moved on the holding current) ended at 18 kOhm with the peak 1% high and the field 3% low, after which the peak fell by 3% during the sweep.

With the redesigned path, the testbench of commit b5f3273 stopped at tt with `cmp: mean input peak 2.22904 V over the sweep is not within 1% of vpk = 2.2 V (heavy load)` (run `base_tt`). Its start estimates had been fitted to the previous path. In scratch decks made from the generated deck, with 20 to 30 settling cycles at code 15, the field that the loops settled on was 12% below the start estimate at tt and 26% to 27% above it at ss_cold and ss_hot (18 kOhm), and 20% below it at tt and about 30% above it at ss_cold and ss_hot (180 kOhm). The field loop, an integrator on the filtered holding current, still moved by 0.4% a cycle after 16 cycles, so the rail was let go 55 mV below its free value and rose through the sweep.

## Cause

Two states settle slowly. The rail settles against the output resistance of the rectifier, about 4 kOhm at 18 kOhm and 17 kOhm at 180 kOhm with the input peak held (tt), which with 200 pF gives 0.8 and 3.4 us. The tank settles with the coil's L/R and its loaded Q, about 0.25 to 0.4 us (4 cycles). A rail above its steady value lightens the tank load, so a servo on the peak lowers the field and holds it too low. With the rail held stiff the input peak is pinned to the rail plus the hump's overshoot and hardly follows the field, so a servo from peak to field has almost no gain.

An integrator alone on the holding current, behind the tank's 4-cycle lag, cannot settle in much under 8 cycles without ringing. The old loop's time constant was about 11 cycles, and a start field 12% to 27% off needed 25 cycles or more.

## Fix

The loops are paired the other way round. During the settling cycles the rail is held through 1 ohm at a set point that moves until the input peak sampled after each hump is vpk, and the field moves until the holding source delivers no charge over a cycle. The rail is then let go and a servo of about 8 cycles holds the peak through the sweep.

The holding current is now averaged over each whole cycle and held for the next cycle, so the field loop sees no hump ripple, and the loop is proportional and integral with its zero near the tank's time constant. The last average is held through the sweep, so the field does not step when the rail is let go. The start estimates (rail drop, 110 uW of input power besides the load, 0.4 pF over the field.inc capacitance) were refitted to the settled scratch runs at code 15 and put the start field within 3.4% of the settled one in each of them (tt, ss_cold and ss_hot at both loads, ff_hot at 18 kOhm). At tt and 18 kOhm the loops now settle in about 4 cycles. At ss_hot they ring with a period of about 5 cycles and an amplitude of 1% to 2% in field. At 180 kOhm the short sweep averages little of that ringing: with 4 settling cycles the mean input peak over the sweep read 2.226 V at ss_cold (run `v4_ss_cold`), and with 6 it read 2.176 V at ff_hot (run `v5_ff_hot`), both outside 1%. The testbench now settles for 6 cycles at 18 kOhm and 8 at 180 kOhm.

The sweep itself moves the operating point, because the codes move the opening along the hump. The testbench therefore requires the mean input peak over the sweep within 1% of vpk and every half-cycle within 3%, and prints the mean, the lowest and the highest.

| Run | Mean input peak, 18 kOhm | Mean input peak, 180 kOhm |
|---|---|---|
| v6_tt | 2.191 V | 2.197 V |
| v6_ss_cold | 2.216 V | 2.206 V |
| v6_ss_hot | 2.212 V | 2.205 V |
| v6_ff_hot | 2.188 V | 2.182 V |

At tt and 18 kOhm the humps at code 4, the code that the whole circuit's search keeps (rect, tt, 2.2 V peak: 1.085 mA and 26.2 mV/ns), peak at 1.063 and 1.078 mA and fall at 25.5 and 26.8 mV/ns at turn-off on paths a and b (run `v6_tt`), within 2.5% of the whole circuit. The rail over the sweep averages 2.014 V against 2.039 V in the whole circuit, since the sweep starts from the settled rail at code 15.

Every circuit figure in this note comes from the schematic, in the cmp runs and scratch decks named above.
