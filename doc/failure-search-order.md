# Search decided on a hump that steady state never sees

## Symptom

In the first whole circuit at tt the search tried side a while side b sat at code 0 and while the rail rose from 1.65 to 2.0 V. Side a kept code 9 and opened at about 1 mA, 4 ns into a 7 ns hump, and PCE was 68%.

## Cause

Code 0 opens the switch at the end of the blanking time, which leaves charge in the tank for the other side's hump. Side a was therefore trimmed for a larger hump than it meets once both codes are in place. The 16-cycle settling count also started the search while the rail was still about 18% below its final value, so the humps of the first bits were those of a low rail.

## Fix

The search interleaves the sides bit by bit (a3 b3 a2 b2 a1 b1 a0 b0). Each code always holds its kept bits and its next trial bit, so the side that is not being sampled sits at the middle of its remaining range and is within a code of its result when the last bits are decided. The settling count is 64 cycles (4.7 us), and the search takes 32 cycles (2.4 us) after it.

With code 0 held through the settling count, the rail still started the search 3.7% below its final value at tt (1.951 V against 2.025 V). It had settled, but at the power-on code, whose early turn-off delivers less charge. Both codes now go to mid-scale on the first clock after reset, so the rail settles at the first trial code. The power-on code forced by the level shifters while por_n is low stays at 0. The mid-scale settling has been checked in a logic simulation of the search alone (every pair of boundary codes is found, in 97 clock cycles), not yet in a whole-circuit run.

Every circuit figure in this note comes from the schematic, from the rect runs at tt named above (the first whole circuit, and the present netlist at 2.2 V peak and 18 kOhm with the interleaved search and code 0 through the settling count).
