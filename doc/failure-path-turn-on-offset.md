# Turn-on offset that did not reach the comparator

## Symptom

The path was redesigned to close its switch 0.3 to 1.0 ns after the input crosses the rail. Four ways of placing the turn-on threshold below the rail were built and run in a path testbench (coil, tank, rect_nmos, both paths, reference and a 200 pF rail with 18 or 180 kOhm, tt, 2.2 V peak, fixed codes and a code sweep). Each one gave a correct static threshold in a DC sweep of the comparator alone, and each one still closed the switch 2.5 to 3.5 ns after the crossing in the transient.

| Attempt | Static turn-on threshold (DC) | Closure after the crossing, 18 kOhm | What held it back |
|---|---|---|---|
| sink ratio at the m2 drain (m2 current against 5 of 16 tail units) | about -40 mV | 5.5 to 6 ns | the high-impedance m2 drain swung rail to rail on 1 to 4 uA and could not follow the hump; the window opened only 100 mV below the rail |
| trim current in a resistor between m1's drain and gate, source resistor for the turn-on part | -91 mV | 2.8 ns | the resistor cut m1's diode feedback at high frequency, so vin's coupling through m2's gate capacitance moved ng by 100 mV, and ng settled in about 6 ns after the window opened |
| the same with each m2 in a well tied to its source | -99 mV | 4 to 10 ns, none at 180 kOhm | the gate-to-well capacitance coupled the full input swing into ng, which rose to 2.18 V above a 1.98 V rail |
| separate turn-on and turn-off comparators on ng1 and ng | -74 to -146 mV | 3.0 ns | m1's gate behind the trim resistor settled in about 10 ns, so the source resistor's drop was not there when the input crossed |

## Cause

Any resistor inside m1's diode loop makes the gate node slow to settle after the window opens and soft against vin's coupling, and the trim units' gates on ng (23 units of 1u/2u, about 200 fF) slowed it further. The comparator then met the crossing with its threshold still near the rail.

## Fix

m1 is a plain diode again, and the trim units are short (1u/1u, an eighth of m1 each), so ng settles within the window's lead. The turn-on offset comes from a 15 kOhm kit resistor in the sources of m1 and m3, which their 8 uA turn into 120 mV, and which a PMOS shorts while the switch is on; the out2 mirror ratio (twice m2's current while off, half while on) is the fixed part of the turn-off threshold. In the same testbench the switch now closes 1.8 to 2.4 ns after the crossing at 18 kOhm and 1.0 to 1.9 ns at 180 kOhm, never before it, and the zero-current code is about 4.5 at 18 kOhm and 10.5 at 180 kOhm. The 1.0 ns upper bound of the turn-on error is not met; the remaining delay is the comparator's own integration time at 4 uA (about 1.5 ns) plus the state logic and driver (about 1.1 ns).

A faster closure that kept the turn-off decisions in order was also tried: with ng lighter still (0.5u/0.5u units), the window's opening itself tripped the comparator and the switch closed 1.4 ns before the crossing, and with a settling delay on the set path the closure came 0.6 ns after the crossing but every code opened at the end of the blanking time, because the comparator had not recovered from its own state change at closure.

Every figure in this note comes from the schematic, in the path testbench runs named above; none is from a drawn or extracted layout.
