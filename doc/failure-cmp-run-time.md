# cmp run time

## Symptom

One cmp run of commit b5f3273 took about 500 s of CPU (10 settling and 16 code cycles at 18 kOhm, 16 and 16 at 180 kOhm, 58 cycles of 73.7 ns). The configuration runs the testbench at 4 corners with 12 mismatch draws each, 52 runs, so one run must stay near 150 s.

## Cause

The cost is in the transistors, not in the testbench's own sources. A 6-cycle scratch deck at tt took 32.4 s for 5846 accepted and 1145 rejected time points, with 4.1 Newton iterations a point on 1796 equations, 83% of it in device evaluation. The same deck with every behavioural source replaced by a fixed one took 34.8 s. The 0.1 ns maximum step alone forces 737 points a cycle, so a cycle costs about 5.3 s and cannot be made cheaper without a looser step or tolerance, both of which stop the whole circuit with a time step too small.

## Fix

Simulated time is cut instead.

| Part | Before | Now |
|---|---|---|
| settling at 18 kOhm | 10 cycles | 6 cycles |
| codes at 18 kOhm | 16 | 16 |
| settling at 180 kOhm | 16 cycles | 8 cycles |
| codes at 180 kOhm | 16 | from 8 codes above the 18 kOhm zero-current code down to the first code at which both paths open with forward current left |

The shorter settling rests on the refitted start estimates and the faster field loop described in the note on the cmp settling. At 180 kOhm the run is paused after each code (`stop when` and `resume`), and the sweep ends once the zero-current code of both paths lies inside it. The 18 kOhm sweep keeps all 16 codes, because the step of every code pair is a row (dac_monotone) and its planted fault swaps the two upper bits.

| Run | Corner | Cycles at 18 kOhm | Cycles at 180 kOhm | CPU time |
|---|---|---|---|---|
| v6_tt | tt | 6 + 16 | 8 + 4 | 193.5 s |
| v6_ss_cold | ss_cold | 6 + 16 | 8 + 3 | 193.0 s |
| v6_ss_hot | ss_hot | 6 + 16 | 8 + 3 | 188.3 s |
| v6_ff_hot | ff_hot | 6 + 16 | 8 + 5 | 205.8 s |

Every run shared the machine with up to eight other simulations.

The run does not reach 150 s. The 16 codes at 18 kOhm are about 90 s of it on their own, and the settling cannot be much shorter than the loaded tank's time constant of about 4 cycles, since the loops already ring at the ss corners.

Every circuit figure in this note comes from the schematic, in the runs named above.
