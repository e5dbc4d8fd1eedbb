# Whole circuit on the extracted paths does not start

## Symptom

The whole-circuit configuration simulates both paths on the extraction of the drawn path. With the layout of commit fb44866 the rect testbench (2.2 V peak, 18 kOhm, field on from t = 0 and held, every node from zero) gives no figure at three corners and does not finish at the fourth:

| Corner | Outcome | Rail over the last 4 us |
|---|---|---|
| tt | power-on reset never released, search never ran | 0.883 to 0.942 V |
| ss_cold | power-on reset never released, search never ran | 0.996 to 1.050 V |
| ss_hot | power-on reset never released, search never ran | 0.951 to 1.027 V |
| ff_hot | ngspice had not finished after the testbench's 50 minutes | |

The rail rises through the switches' body diodes and the NMOS pair until the reference's ready enables both paths, then sags and stays near 1 V, under the power-on release of about 1.5 V. With the path's schematic the same testbench started at every corner and calibrated within 9.8 us.

## Cause

The extracted path opens its switch after the current has reversed even at code 0 (note on the drawn path's late opening). Both paths are enabled as soon as the reference is ready, at a rail of 0.6 to 0.8 V, so they take over from the body diodes at the power-on code 0, and each opening returns charge from the rail to the tank. At a rail near 1 V the comparator and driver are slower still, so the reverse charge holds the rail below the power-on release and the search never runs.

Until this configuration simulated the extraction, the rect testbench ran on the path's schematic, which carries no estimated wire loads, so it met the rail, startup and reverse_charge rows that the drawn path fails.

## Fix

The path was drawn again and resized until its extraction opens the switch before the current's zero at code 0 at tt (note on the drawn path's late opening). With both paths on the new extraction, the rect testbench from field onset (signoff run of `signoff/kaolect.toml` on the layout of this fix) starts, calibrates and holds its rail at every corner:

| Corner | Rail | Start-up and search done | Reverse charge | Codes | PCE |
|---|---|---|---|---|---|
| tt | 2.005 V | 8.58 us | 0.000 % | 6, 6 | 59.32 % |
| ss_cold | 2.004 V | 9.77 us | 0.000 % | 3, 3 | 61.26 % |
| ss_hot | 1.941 V | 9.10 us | 0.000 % | 3, 3 | 57.58 % |
| ff_hot | 2.012 V | 8.05 us | 0.000 % | 10, 10 | 57.81 % |

PCE stays under 65 %, because the extracted paths draw 39 to 49 uA of overhead.

## Still open: a slowly rising field

With the field rising linearly over 10 us (`make ramp`, the same circuit and corners, 20.5 us) the whole circuit starts at tt and ff_hot (search done at 16.61 and 15.06 us from the start of the ramp, rail 2.004 and 2.011 V, no reverse charge), but not at the slow corners. At ss_hot the power-on reset is never released and the rail lies between 0.947 and 0.971 V over the last 4 us with the field at full strength. At ss_cold the reset is released at 11.76 us, and the run stops with a time step too small at 15.14 us, before the search has finished.

A rising field enables both paths at code 0 while the rail is still near 1 V, and there the extracted path is far too slow. The turnoff testbench with the path's rail held low (`make lowrail`, extracted path, field of 2.2 V peak) gives the switch voltage at the opening at code 0:

| Rail | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 1.0 V | -909.5 mV | switch never opens | -2146.9 mV | -339.7 mV |
| 1.2 V | -344.6 mV | -629.1 mV | -643.7 mV | -123.6 mV |
| 1.4 V | -130.5 mV | -288.7 mV | -330.3 mV | -10.3 mV |
| 1.8 V (`signoff/path.toml`) | +56.3 mV | -20.0 mV | -40.6 mV | +106.5 mV |

At ss_hot the present schematic without wire loads reads -809.8, -310.0 and -101.7 mV at 1.0, 1.2 and 1.4 V, and the schematic of commit fb44866 -1126.9, -499.0 and -251.7 mV.

The decision chain slows down at every stage as the rail falls. Times of each node's mid-rail crossing after the current's zero, at ss_hot and code 0 (the same testbench with the internal nodes saved, extracted path):

| Rail | out2 rises | c falls | on falls | onb rises | pg falls | switch opens |
|---|---|---|---|---|---|---|
| 1.2 V | +0.12 ns | +1.24 ns | +3.28 ns | +4.47 ns | +4.91 ns | +5.58 ns |
| 1.4 V | -0.65 ns | +0.26 ns | +1.75 ns | +2.53 ns | +2.81 ns | +3.30 ns |
| 1.8 V | -1.77 ns | -1.42 ns | -0.41 ns | +0.05 ns | +0.21 ns | +0.54 ns |

From out2 to the opening the chain takes 2.3 ns at 1.8 V and 5.5 ns at 1.2 V. The largest part at every rail is the state logic from c to on, two three-input NAND gates in series, which take 1.0 ns at 1.8 V and 2.0 ns at 1.2 V.

Sizing within this logic does not reach a 1.2 V rail. Three copies of the extraction with devices widened (wiring as extracted, so the wider devices' own wires are not counted) opened the switch, at ss_hot, 1.2 V and code 0, after the current's zero by:

| Copy of the extraction | Switch opens |
|---|---|
| as drawn | +5.58 ns |
| xx1 and xy at twice their widths | +5.30 ns |
| xx1, xy and xx3 at twice their widths | +4.97 ns |
| the same with the tail at twice its width (12 uA) | +4.77 ns |

Doubling a NAND gate loads the gate before it, and on itself carries 24 fF of wiring and six gate inputs, so each step buys a few tenths of a nanosecond where about 5 ns are missing.

With a field step the full field stands behind the rail from the start, and it crosses 1.6 V for the last time 1.7 to 3.4 us after onset, at most 1.2 us after the reference is ready. A slow ramp lets the paths take over near 1 V, where the reverse current that they let through balances the charge that they deliver. A path that opens before the current's zero at a rail near 1 V at the slow corners, or paths held off until the rail can run them, are still to be found; the second changes the start-up sequence that the architecture sets (paths enabled by the reference's ready). Enabling the paths from the power-on reset instead of ready was judged in the design review to deadlock at ss_cold.

Every figure in this note comes from `signoff sim signoff/kaolect.toml rect --corner CORNER` on the extraction of the layout of commit fb44866 (symptom), from `signoff run signoff/kaolect.toml`, `make ramp` and `make lowrail` on the layout of the fix, from the turnoff testbench on the two schematics named, one corner a run, and from its deck run by ngspice with the internal nodes saved, on the extraction and on the widened copies.
