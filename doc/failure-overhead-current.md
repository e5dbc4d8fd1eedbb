# Overhead current above its limit

## Symptom

`signoff sim signoff/kaolect.toml rect --corner tt` on the path with quarter-m1 trim units gave an overhead of 28.9 uA against the 24 uA of the overhead row, and a run of the same deck with a sense source on each block's supply gave 12.8 uA for each path against the 7.5 uA budgeted.

## Cause

Each node of the path toggles once a cycle, so each femtofarad costs about 27 nA at a 2 V rail, and the state logic, the window and the predrivers were sized for speed. The path testbench (`benches/path.sp`, both paths at code 8 on the steady field, tt, 18 kOhm, rail 1.82 V, schematic), run on a copy of the path with a zero-volt source in the supply of each gate, gave for path a, out of 12.05 uA:

| Part | Current |
|---|---|
| switch gate, through the pull-up of the last driver stage | 3.26 uA |
| predrivers and the latch strobe inverter | 0.82 uA |
| comparator: m1, its copy and the DAC through rs and its bypass | 3.78 uA, of which the DAC and the copy 2.15 uA |
| state logic, blanking and lockout (14 gates) | 3.61 uA, of which the inverter onb 0.88, the gate on 0.55, the decision inverter 0.50 |
| window detector and its gates | 0.58 uA |

The crossover of the last driver stage, the time integral of the smaller of its two device currents, is 0.02 uA: the break-before-make stage works, and the gate charge itself is the cost. The positive pull-up current is 3.67 uA, of which 0.42 uA flows back when the input swing pulls the gate above the rail. The window is open for 16 ns of each 73.7 ns cycle, 6.1 ns before the rail crossing: 8.4 ns before the closure and 7.7 ns of conduction.

## Attempts

Each row is a copy of the path run in the path testbench at tt and code 8 (current of path a, closure after the rail crossing), and where it was promising in `signoff sim signoff/kaolect.toml cmp --samples 0` at tt, ss_cold and ff_hot (zero-current codes of the 18 kOhm sweep, schematic).

| Change | Path a | Turn-on | cmp | Kept |
|---|---|---|---|---|
| none | 12.05 uA | 2.15 ns | tt codes 8.12 and 8.15 | |
| 1. gates off the decision path at the least size, the decision path at about two thirds of its widths, predrivers and strobe inverter smaller | 10.85 uA | 2.26 ns | tt 8.08 and 8.12, ss_cold 5.54 and 5.62; ton_error_max 2.23 ns at tt | yes |
| 2. as 1, m1 and m2 doubled to 8 um and the NMOS diode doubled, so that every copy and DAC unit carries half | 9.96 uA | 2.51 ns | not run | no |
| 3. as 2 with a 45 um switch | 9.52 uA | 2.50 ns | tt 1.89 and 0, ff_hot 5.26 and 5.26: m2's larger gm/I shrinks every offset in millivolts (smallest step 18.6 against 27.4 mV at tt) | no |
| 4. as 3 with a 3 uA tail | 8.16 uA | 2.96 ns | tt 0 and 0 | no |
| 5. as 1, copies and DAC units halved in width (1 um units), NMOS diode doubled | 10.47 uA | 2.20 ns | input peak 2.26 V at tt and 2.24 V at ss_cold, off its 1% band, so no figure; ff_hot 9.59 and 9.61 with a smallest step of 45 mV | no |
| 6. as 5, units of 2u/2u instead of 1u/1u | not run | | tt 4.45 and 4.50, ton_error_max 2.94 ns (twice the gate area on ng), ss_cold peak off its band | no |
| 7. as 5 with a 45 um switch, then also its drivers scaled to it | 9.59 and 9.48 uA | 2.29 ns | peak off its band at tt and ss_cold | no |
| 8. as 5 with rs at 20 kOhm | 10.85 uA | 1.82 ns | ff_hot 9.76 and 9.79, peak off its band at tt and ss_cold; the decision inverter's crossover doubles to 1.03 uA | no |
| 9. window pull-up 0.6 or 1 um (on top of 7), or its limit at 1 or 0.5 uA (on top of 3) | 9.60, 9.60, 9.55, 9.38 uA | 2.28, 2.26, 2.48, 2.87 ns | | no |
| 10. comparator switches (rs bypass, off-state NMOS, DAC switches) narrower, on top of 7 or of 5 | 9.45 and 9.90 uA | 2.37 ns | | no |

So the logic sizing (attempt 1) saves 1.2 uA a path without moving the codes. The copies and the DAC cannot simply be halved: the offsets are set by ratio and by m2's gm/I together, and the narrower units move the step. The tail and the switch are set against the turn-on delay and the conduction loss.

## Switch width

With attempt 1 in a copy of the path, `signoff sim signoff/kaolect.toml rect --corner tt --at vpk=2.2` was run with the switch at 35, 40, 45, 55 and 65 um (testbench trtol 7, no wire on the logic nets):

| Switch | PCE | Overhead | Codes | CPU |
|---|---|---|---|---|
| 35 um, 6 fingers | 70.33 % | 24.76 uA | 5, 5 | 1589 s |
| 40 um | stopped at 3.13 us | | | |
| 45 um, 8 fingers | 71.81 % | 25.17 uA | 7, 7 | 1563 s |
| 55 um, 10 fingers | stopped at 3.02 us; with 1 fF on each logic net, 71.40 % and 27.02 uA | | | |
| 65 um | stopped at 7.19 us | | | |

From 45 to 35 um the gate charge falls by 0.4 uA in all but the conduction loss grows by more, so PCE falls by 1.5 points. The 45 um switch gives the highest PCE of the runs that ran through. The stops are those of the note on the whole-circuit time-step stops.

On the path in use (quarter-m1 trim units, its logic at the sizes in the netlist), copies with the switch at 45 um (8 fingers) and 65 um (12 fingers) were run by `signoff sim signoff/kaolect.toml rect --corner tt --at vpk=2.2`, side by side with up to five other simulations on the machine; the 55 um row is the run of the README's table:

| Switch | PCE | Overhead | Codes | Rail | CPU |
|---|---|---|---|---|---|
| 45 um, 8 fingers | 70.38 % | 28.10 uA | 7, 7 | 2.026 V | 1814 s |
| 55 um, 10 fingers (in use) | 70.88 % | 28.9 uA | 8, 8 | 2.041 V | 1716 s |
| 65 um, 12 fingers | 71.37 % | 29.67 uA | 9, 9 | 2.054 V | 1835 s |

Each 10 um adds about 0.5 points of PCE, from the lower conduction loss, and 0.8 uA of gate charge to the overhead, and moves the zero-current code up by one. The switch stays at 55 um: the overhead row is already missed, and a wider switch would miss it by more for half a point, while PCE meets its 65 % row at every corner with the 55 um switch.

## Attempt 1 with the 45 um switch in the whole circuit

Attempt 1 with the 45 um switch, 1 fF of wire on each net of the state logic, window and predrivers, and the testbench at `xtrtol` 5 (both from the note on the whole-circuit time-step stops) was run by `signoff sim signoff/kaolect.toml rect --corner tt,ss_cold,ss_hot,ff_hot` and `signoff sim signoff/kaolect.toml cmp --corner tt,ss_cold,ss_hot,ff_hot`:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| PCE | 70.57 % | 71.54 % | 68.09 % | 69.28 % |
| Overhead | 26.35 uA | 24.09 uA | 25.97 uA | 30.05 uA |
| Codes kept | 6, 6 | 4, 3 | 3, 3 | 9, 9 |
| Start-up | 10.42 us | 11.54 us | 10.95 us | 9.82 us |
| Lowest zero-current code of the draws run | 4.19 (12 draws) | 0.10 (draws 1 to 4: 0.10 to 0.58) | 1.81 (6 draws) | not run |

Against the same copy without the wire at `xtrtol` 7 (25.17 uA, codes 7 and 7 at tt), the overhead is 1.2 uA higher and the tt codes one lower; against the path in use every code sits 2 to 3 lower (tt 6 against 8, ss_hot 3 against 6, ff_hot 9 against 10). The wire and the switch were not run apart at the ss corners, so how the shift divides between them is not known. At ss_cold four of four draws run have their zero-current code below 1, so trim_range_low would be missed. With the planted dac fault, the cmp testbench of this path fails dac_monotone at all four corners (-185.4 to -138.5 mV). At 2.8 V peak the tt and ss_hot runs ran through (71.19 and 69.54 %) and ss_cold and ff_hot stopped at 11.77 and 9.54 us.

## Fix

None kept. The path stays at its design with the quarter-m1 trim units (note on the trim range at the ss corners), and the overhead row stays on the pending list with its figure from the whole circuit, 28.9 uA. A smaller path needs its fixed turn-off offset moved up by two to three codes with the wire in place, which was not run.

Every figure in this note comes from the schematic, in the runs named above.
