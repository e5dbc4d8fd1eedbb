# Drawn path opens its switch too late

## Symptom

The path drawn by `layout/path.py` passes DRC and LVS, but on its extracted netlist the turn-off threshold lies far below the schematic's. In the turnoff testbench at tt (path alone, 1.8 V rail, 2.2 V peak field), the switch voltage at the opening at code 0 reads +135.5 mV on the schematic and -41.1 mV on the extracted netlist, so even the earliest code opens with the current already reversed and `code_zero` reads 0 against at least 1. The DAC is also no longer monotonic on the extracted netlist: code 8 opens 11 to 30 mV earlier than code 7, and codes 4 and 12 about as early as codes 3 and 11.

In the path testbench (`benches/path.sp`, both paths at code 7 on the steady field) the first extracted layout reached 12.7 % PCE with the rail at 1.04 V, against 57.9 % and 1.84 V for its schematic.

## Cause

Wire capacitance on nets that the schematic had sized for a few femtofarads. The first extraction gave 140 fF on out2, 240 fF on on and onb and 82 fF on ng, where the schematic carried 2 fF of estimated wire on out2 and none on most logic nets. The comparator and its state logic run on microamperes, so every node became several times slower: the window opened about 6 ns late (vin above the rail instead of 0.6 V below it), the decision reached the gate 3.5 ns after c instead of 1.2 ns, and the turn-off decision fell after the current's zero.

Removing the extracted capacitance of one group of nets at a time from the netlist of the final layout (turnoff testbench, tt, switch voltage at the opening at code 0, against -41.1 mV with every capacitor in place):

| Capacitors removed | Code 0 threshold |
|---|---|
| out2 (24.2 fF) | +31.3 mV |
| cmp (22.3 fF) | -0.8 mV |
| ng (32.4 fF) | -17.1 mV |
| s1 (33.7 fF) | -36.2 mV |
| on and onb (26.5 and 37.7 fF) | +8.4 mV |
| c, x1, x2, x3 (10.7 to 14.3 fF) | +9.7 mV |
| the dac's nu and nv nets | -35.1 mV |
| driver, window, blanking and lockout nets | +7.8 mV |

The DAC's order breaks at the carries because each branch node nu charges to s1 while its branch waits behind xmv and dumps that charge into out2 when the switch closes. The charge follows the wire on nu, which is not binary weighted (13 fF on the one-unit branch, 27 fF on the eight-unit branch), so seven units on three branches carry more charge than eight units on one.

## Attempts

| Layout or circuit | out2, cmp, ng (fF) | Result |
|---|---|---|
| One row of nmos and one of pmos, channel tracks, crossing slots after each group | 140, 69, 82 | path testbench 12.7 % PCE |
| Devices spaced by their diffusion, critical nets nearest their rows, slots at each net's median | 37, 37, 41 | path testbench 19.5 % |
| Mirror in one twelve-finger pcell with shared drains, dac in two seven-finger pcells, one gate riser per pcell | 28, 24, 35 | path testbench 30.9 % |
| Bias diode halved, so every path current doubles | 28, 24, 35 | path testbench 31.3 % |
| Fingers of at most 2.2 um, so the rows and their risers are lower | 23, 23, 30 | path testbench 35.8 % |
| Logic pairs in poly columns with their drains strapped | 21, 21, 30 | path testbench 34.5 % |
| Decision chain next to the core and the switch beside the driver | 24, 22, 30 | turnoff, code 0 at -182.7 mV |
| Decision chain twice as wide, then the onb driver too | 24, 22, 31 | -93.9 mV, then -76.8 mV |
| DAC units 1.5 times larger (3u/1u) | 24, 22, 32 | -41.1 mV |
| Tail current 1.5 times larger and a stronger pg pull-down (not kept) | | -48.2 mV |

The layout was then drawn again. Each row below is one step, judged by the turnoff testbench at tt at code 0 on the extracted netlist (switch voltage at the opening, and the time from the current's zero to the gate edge; the schematic of the same sizes read +19.8 mV and -0.63 ns):

| Layout or circuit | out2, cmp, ng, c, on, onb (fF) | Code 0 at tt |
|---|---|---|
| Layout of commit fb44866 | 24, 22, 30, 11, 26, 35 | -254 mV, 3.35 ns late |
| Two stacked row pairs, the analog core below and the logic above, nets joined across channels by one metal column each | 21, 13, 30, 11, 28, 35 | -215 mV, 3.02 ns late |
| Logic devices contacted one by one instead of linked by poly across the channel | 21, 13, 30, 8, 25, 36 | -124 mV, 1.97 ns late |
| Rows facing each other across one channel, pads and gate contacts on the channel side, logic sources on metal1 rails, stack nodes joined on metal1, the pmos row's risers on metal4 and columns on metal5 | 26, 17, 51, 8, 25, 33 | -172 mV, 2.62 ns late |
| Logic outputs joined on metal1 between its rows, logic tracks under its nmos row; channel spaces of 0.5 um | 21, 12, 35, 7, 24, 29 | -124 mV, 1.98 ns late |
| DAC units in one fifteen-finger pcell, their switches beside the sensing devices, the mirror under these, columns where the tracks grow least | 23, 13, 39, 7, 20, 25 | -107 mV, 1.73 ns late |
| Nets of one row type (s1, the DAC drains, nt1, n4, np3) on the outer sides, so that the channel between the rows carries out2, cmp, ng and c | 12, 11, 19, 11, 21, 22 | -94 mV, 1.56 ns late |
| Logic tracks over the logic's own nmos row, just under its gate contacts | 12, 11, 19, 10, 17, 20 | -68 mV, 1.17 ns late |
| Tail at 6 uA (24 bias units) and the decision chain upsized (xia nmos 2 um, xx1 and xx3 pmos 1.2 and 1 um, xy nmos 2.5 um, xpp nmos 2 um) | 11, 11, 19, 10, 16, 20 | +21 mV, 0.35 ns early |
| DAC switches of 0.3 um a unit, blanking current 2 uA, fixed copy of one m1 (the codes one code higher), switch in ten fingers, a second onb inverter beside the DAC switches | 12, 11, 19, 11, 24, 11 | +56 mV, 0.35 ns early |

## Fix

The path is drawn in two row pairs, the analog core with the decision inverter below and the state logic, driver and switch above, with each row pair's rows facing one channel and the nets that stay in one row on the outer sides. The extraction still carries 11 to 24 fF on out2, cmp, c, on and onb, so the schematic now runs the tail at 6 uA and a wider decision chain, which bring the extracted path's code 0 to +56 mV at tt (turnoff in `signoff/path.toml`), and the DAC's switches grow with its branches, so that every carry falls at every corner (steps of 8.3 mV and more in the cmp testbench's nominal draw, and 3.0 mV and more over its draws). The whole circuit on the extracted paths is in the note on the whole circuit on the extracted paths.

Every figure in this note comes from extracted netlists of `layout/path.py`, at the layout of the row (`signoff run` of a configuration of kind analog on `build/gds/path.gds`, checks drc, lvs and pex) simulated by `signoff sim ... turnoff --corner tt` and `signoff sim ... path --corner tt`, and from the same decks run by ngspice with capacitors removed from the extracted netlist, except the schematic figures named as such and the cmp steps of the Fix, which come from `signoff run signoff/kaolect.toml` on the final layout.
