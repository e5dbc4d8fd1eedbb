# Kaolect

Kaolect is a self-calibrating full-wave active rectifier for IHP SG13G2, built on sg13_hv devices. It takes a 13.56 MHz coil voltage of 2.0 to 2.8 V differential peak and makes an unregulated rail of about 2.1 V for a battery-free sensor microcontroller drawing 100 uA. Each of the two PMOS switches is driven by an offset-controlled comparator, whose turn-off offset is trimmed at start-up by a binary search. A StrongARM latch samples the switch node against the rail just after each turn-off and tells the search whether the switch opened early or late.

```
 coil EMF-L-R --+-- vinp --+---------------------------> path a --+
                C_t        rect_nmos (to vss)                      +-- vout -- C_rail, load
 ---------------+-- vinn --+---------------------------> path b --+
                                                  vdd tied to vout at the switch sources
 bias_ref      ibias, vref -> paths, latch, por, logic_supply; ready -> path enables
 por           waits for the rail and for vlogic; por_n -> shift_up, shift_down -> rst_n
 latch         toff_a, toff_b in; reversed -> shift_down -> kaolect_cal
 slicer        vinp -> shift_down -> clk -> kaolect_cal (stopped once done)
 kaolect_cal   code_a, code_b, side, sample_en -> shift_up -> paths, latch
 logic_supply  PMOS-pass regulator, vlogic 1.2 V -> kaolect_cal, shift_down
```

## Results

The path is drawn (`layout/path.py`) and signed off on its own configuration, `signoff/path.toml`, whose figures come from its extracted layout. The whole-circuit configuration, `signoff/kaolect.toml`, simulates both paths on that extraction. The whole-circuit figures below come from earlier runs with the path's schematic, which carries no estimated wire loads, and hold for that schematic only. With the drawn paths extracted the whole circuit fails the rail, startup and reverse_charge rows: from field onset it does not start at ss_cold, ss_hot or tt, because the extracted path opens its switch after the current has reversed even at code 0, and the rail stays near 1 V under the power-on release (note on the whole circuit on the extracted paths). The behavioural model does not exist yet. Rows that are not met stand in `signoff/pending` with their best figure.

### Whole circuit

These figures hold for the path's schematic only; with the drawn paths extracted the whole circuit fails the rail, startup and reverse_charge rows and does not start at ss_cold and ss_hot (above). The whole circuit (`rect`, 2.2 V peak, 18 kOhm, start-up search in co-simulation, last 2 us of 14.5 us) from `signoff sim` of the whole-circuit configuration, then on the path's schematic, with the testbench's largest step at 0.3 ns (commit 636b1aa with that step, one corner a run, `--at vpk=2.2 -j 1`), which runs the same decks as the sign-off run of the next commit and measures them with `benches/rect_post.py`. With the 0.45 ns step of earlier commits the ss_cold run stopped with a time step too small at 8.83 us, and the three other corners gave the same figures within 0.05 points of PCE.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| PCE (`pce_pct`) | 72.14 % | 73.63 % | 70.26 % | 69.68 % | at least 65 % on the extracted paths (pce) |
| Rail (`vrail_v`) | 2.038 V | 2.034 V | 1.999 V | 2.036 V | at least 1.8 V |
| Input peak (`vin_pk_v`) | 2.201 V | 2.203 V | 2.202 V | 2.200 V | within 1 % of 2.2 V |
| Reverse charge (`qrev_pct`) | 0.000 % | 0.000 % | 0.000 % | 0.000 % | at most 5 % |
| Start-up and search done (`t_ready_us`) | 8.65 us | 9.77 us | 9.18 us | 8.12 us | at most 12 us |
| Rail within 3 % of its final value (`t_rail_band_us`) and search start (`t_search_us`) | 5.57, 6.29 us | 4.14, 7.41 us | 4.07, 6.82 us | 2.64, 5.76 us | search after the rail |
| Reference within 10 % (`t_ref_us`) | 2.31 us | 2.42 us | 2.06 us | 1.77 us | at most 12 us |
| Reset held with vlogic in range (`reset_hold_ns`) | 304 ns | 940 ns | 1169 ns | 799 ns | at least 147 ns |
| Overhead current (`i_overhead_ua`) | 27.3 uA | 24.3 uA | 26.6 uA | 31.6 uA | at most 24 uA at tt (not met) |
| Codes kept, a and b | 6, 6 | 3, 3 | 4, 4 | 8, 8 | printed |
| Closures in a half-cycle, most and least | 1, 1 | 1, 1 | 1, 1 | 1, 1 | exactly 1 |
| Threshold after trim (`toff_error_ns`) | -1.68 ns | -1.28 ns | -1.31 ns | -2.22 ns | printed |
| Current at the opening (`i_open_pct`, and a, b in uA) | 31.1 % (353, 351) | 24.9 % (276, 275) | 25.9 % (272, 270) | 38.0 % (437, 434) | printed |
| Peak switch current, a and b | 1.135, 1.139 mA | 1.108, 1.111 mA | 1.051, 1.054 mA | 1.150, 1.155 mA | printed |
| Turn-off slew, a and b | 28.1, 28.2 mV/ns | 33.3, 33.4 mV/ns | 33.6, 33.8 mV/ns | 23.9, 24.1 mV/ns | printed |
| Start field over final field (`field_ratio`) | 1.002 | 1.023 | 1.021 | 0.997 | within 3 % |
| CPU time (`cpu_s`) | 1737 s | 1746 s | 1669 s | 1749 s | 15 minutes planned (not met) |

The threshold after trim is the turn-off error measured on the switch current: minus the current at the opening over its slope in the last nanosecond before the gate edge, so a negative figure is an early opening. The search keeps a code that opens the switch with about a third of its peak current still flowing, 1.3 to 2.2 ns before its zero, because the latch judges the switch node after the opening, when it falls faster; whether to move its sampling instant is not decided. The settling count is 40 cycles, so the search starts after the rail is within 3 % of its final value at every corner and start-up ends by 9.8 us.

### Drawn path

`make layout` runs `layout/path.py` in KLayout's batch mode, which places the path of `ip/path.spice` from the kit's PCells (nmosHV, pmosHV, rppd, ptap1, ntap1) and writes `build/gds/path.gds` and `doc/path_layout.png`, and then `layout/rules.py`, the project's own measurement of LU.b and of the space beside wide lines. The nmos devices stand in one row and the pmos devices in one row above it, each with horizontal Metal3 tracks on both sides and Metal2 risers from every strip and gate contact. The sensing pair and its copies (m1, m2, mp3 and mp3o in halves, ABBA) stand about the DAC's one-unit source, with the other DAC units in two seven-finger PCells mirrored about it and dummies at both ends; the NMOS mirror is one twelve-finger PCell whose drain strips are shared (a a b c c c c c c b a a) with a dummy at each end. Logic pairs share a poly column, with their drains strapped across. The switch has 20 fingers of 2.75 um, each strip with a via column and a 0.5 um Metal2 strap, in its own NWell tied to vout, and vin and vout run on 1 um Metal3.

From `signoff run signoff/path.toml` on commit 636b1aa (extracted layout unless marked):

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| DRC errors, LVS | 0, match | | | | zero, match |
| Area (`path.area_um2`) | 12180 um2 | | | | printed |
| Zero-current code of the path alone (`code_zero`) | 0 | 0 | 0 | 0 | 1 to 14 (not met) |
| Switch voltage at the opening at code 0, extracted | -252.6 mV | -341.3 mV | -498.3 mV | -191.1 mV | printed |
| The same on the schematic (`--schematic`) | 2.1 mV | -48.2 mV | -76.8 mV | 28.6 mV | printed |
| Smallest step (`step_min_mv`) | 17.8 mV | 16.8 mV | 18.9 mV | 17.1 mV | above 0 (path_dac_monotone) |
| CPU time of turnoff (`cpu_s`) | 53 s | 53 s | 49 s | 53 s | printed |

`python3 layout/rules.py build/gds/path.gds --metals Metal1,Metal2,Metal3` on the same layout prints an LU.b worst distance of 17.6 um (margin 2.4 um) and a space of 0.280 um beside the switch's 0.5 um Metal2 straps (margin 0.040 um against 0.24 um); no wide line on Metal1 or Metal3 has a neighbour within reach of its rule. The kit's own deck does not flag two wide lines too close to each other or a notch in one, which the project's measurement does (its tests).

The extracted path opens its switch far too late: the wiring adds 24 fF to out2, 22 fF to cmp, 30 fF to ng and 27 to 38 fF to on and onb, where the schematic was sized for a few femtofarads. One whole-circuit run with an earlier drawn version (commit 5ceecc1, `signoff sim` of the whole-circuit configuration with the path's layout key, tt) gave 54.22 % PCE, 55.8 uA of overhead and codes 0 and 0. The attempts and the sensitivity of each net are in the note on the drawn path's late opening. The path alone also sits 4 to 5 codes below the whole circuit, because its locked corners hold its rail at 1.8 V (note on the path alone below the trim range).

### Current budget

From the tt rect deck of commit 8f8086a, the path's schematic before it was drawn, with its estimated wire loads, repeated by ngspice with a 0 V sense source on each block's supply and averaged over the last 2 us (70.88 % PCE, codes 8 and 8, 1628 s of CPU). It was not repeated on the present netlist, whose overhead at tt is 27.3 uA.

| Block | Current |
|---|---|
| path a | 12.82 uA |
| path b | 12.80 uA |
| bias_ref | 1.97 uA |
| por | 0.45 uA |
| logic_supply, with the search logic and shift_down | 0.76 uA |
| latch | 0.005 uA |
| shift_up, ten of them, and the rest (not sensed) | 0.09 uA |
| total (`i_overhead_ua`) | 28.89 uA |

The switch is 55 um wide. At tt with 2.2 V peak, rect runs of copies with 45 and 65 um gave 70.38 and 71.37 % PCE and 28.10 and 29.67 uA of overhead (codes 7 and 9), against 70.88 % and 28.9 uA at 55 um: each 10 um buys half a point of PCE for 0.8 uA of gate charge, and the wider switch would miss the overhead row by more (note on the overhead current).

In the path testbench (`make pathbench`, tt, code 7, both paths at fixed codes on the steady field), path a draws 11.85 uA at 18 kOhm (rail 1.82 V) and 11.34 uA at 180 kOhm (rail 1.99 V), and closes 2.15 and 1.63 ns after the rail crossing. Split by gate in a copy of the path with a sense source on each instance's supply, at code 8 and 18 kOhm, path a's 12.05 uA are: the switch's gate charge 3.26 uA, the predrivers and strobe inverter 0.82 uA, the comparator with its DAC 3.78 uA, the state logic, blanking and lockout 3.61 uA and the window 0.58 uA. The paths draw more in the whole circuit because its rail sits 0.2 V higher. The attempts to cut this are in the note on the overhead current.

### Mismatch in the whole circuit

`make mismatch` runs rect with four fixed-seed mismatch draws at tt and at ss_hot. On the netlist of commit 787fe14 (the path before it was drawn; not rerun since), seven of the eight draws calibrate, keeping codes 5 to 9, with PCE from 68.36 to 70.96 % and no reverse charge. The first tt draw stopped with a time step too small at 2.87 us, during start-up; its deck run again with the testbench's xtrtol at 5 calibrated with codes 8 and 8 and 70.49 %. Two draws finish their search after 12 us (12.04 and 12.57 us), and in tt draw 3 the reset was released while vlogic was still under 1.08 V. The runs and their figures are in `doc/mismatch.rst`.

### Block testbenches

Each from `signoff sim signoff/kaolect.toml BENCH --corner tt --samples 0`.

| Figure | Value | Limit | Testbench |
|---|---|---|---|
| vlogic over rail ramps and load steps (`vlogic_min_v`, `vlogic_max_v`) | 1.141 to 1.259 V | 1.08 to 1.32 V | supply |
| Regulator phase margin (`phase_margin_deg`) | 76.1 deg | at least 45 deg | supply |
| Reference current against its own equation, Vt ln 8 over the kit resistor (`iref_ua`, `iref_expected_ua`, `iref_ratio`) | 0.1235 uA, 0.1099 uA, 1.124 (ss_cold 1.121, ss_hot 1.111, ff_hot 1.131) | ratio 1.05 to 1.20 (started = 1) | ref |
| Start-up leg current at the end of the ramp | 9.7e-15 A at tt, 1.9e-12 A at ff_hot | under 1 % of iref | ref |
| Power-on release, rising and falling (`rise_v`, `fall_v`) | 1.492 V, 1.405 V | at most 1.6 V, at least 1.35 V | por |
| Latch offset and decision time (`offset_mv`, `decision_ns`) | 0.44 mV, 2.67 ns | printed | latch |
| Latch current while strobing (`i_strobing_ua`) | 2.79 uA | printed | latch |
| vlogic at dc with the reference, 1.45 V and 15 uA / 2.8 V and 0.1 uA (`vlogic_low_v`, `vlogic_high_v`, nominal draw) | 1.145 V / 1.258 V | 1.08 to 1.32 V in every draw (not met: 24 of 48 draws outside, note on the logic supply in mismatch draws) | supply_dc |

### Paths

The cmp testbench puts the reference and both paths on the coil, rect_nmos and the rail of the whole circuit, and steps the trim codes at 18 and 180 kOhm. Its paths and reference stand in the order of the whole circuit's top level, so each draw has the same mismatch in these devices as the draw of the same seed in rect. Its 3 % input band is judged on the codes that set each figure, so a draw whose far codes lift the input still gives its zero-current code. The figures come from the sign-off configuration's run of `signoff run signoff/kaolect.toml` on commit 636b1aa (path schematic), which runs the nominal draw and 12 mismatch draws at each corner.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| Threshold step, smallest (`step_min_mv`, nominal) | 20.43 mV | 15.27 mV | 16.22 mV | 21.96 mV | above 0 (dac_monotone) |
| Threshold step, smallest over the draws | 15.80 mV | 9.77 mV | 9.24 mV | 15.26 mV | printed |
| Earliest closure after the rail crossing (`ton_error_min_ns`, nominal) | 1.98 ns | 2.23 ns | 2.58 ns | 1.81 ns | at least 0 (turn_on_late) |
| Latest closure after the rail crossing (`ton_error_max_ns`, nominal) | 2.57 ns | 2.80 ns | 3.30 ns | 2.44 ns | at most 1.0 ns at tt (not met) |
| Zero-current code of path a, nominal, 18 / 180 kOhm | 5.95 / 8.76 | 2.78 / 6.71 | 3.60 / 7.22 | 8.35 / 10.06 | printed |
| Zero-current code, lowest of the draws (`code_zero_min`) | 4.66 | 1.12 | 2.42 | 7.37 | at least 1 |
| Zero-current code, highest of the draws (`code_zero_max`) | 9.51 | 8.06 | 8.19 | 10.82 | at most 14 |
| Draws with a figure | 11 of 12 | 12 of 12 | 12 of 12 | 12 of 12 | every draw (not met at tt) |
| Threshold at the power-on code over the draws (`threshold_mid_mv`) | 151 to 169 mV | 138 to 150 mV | 166 to 177 mV | 159 to 198 mV | printed |
| CPU time (`cpu_s`, nominal) | 158 s | 145 s | 134 s | 142 s | printed |

Draw 5 at tt stops with a time step too small at 1.107 us of its 180 kOhm sweep, so trim_range_low and trim_range_high, which must hold in every draw, stay on the pending list; the other 51 runs give zero-current codes from 1.12 to 10.82. The codes lie about two codes lower than with the path's schematic of commit 787fe14 (4.1 to 12.2), because the drawn path's mirror units, tail fingers and switch fingers changed the currents (note on the path alone below the trim range). The crossings are recorded in `doc/crossings.rst` and were not rerun.

### Open rows

`signoff/pending` holds every open row with its best figure. In short:

- The path is drawn and passes DRC and LVS, but its extraction opens the switch far too late: the drawn path alone reads code 0 at every corner against the trim range of 1 to 14, and one whole-circuit run at tt with an earlier drawn version reached 54.2 % PCE with 55.8 uA of overhead. With the drawn paths extracted the whole circuit fails the rail, startup and reverse_charge rows: it does not start at ss_cold, ss_hot or tt, and the ff_hot run does not finish within its 50 minutes. The figures of 69.7 to 73.6 % PCE hold for the path's schematic only (notes on the drawn path's late opening and on the whole circuit on the extracted paths).
- The path alone on its own testbench sits 4 to 5 codes below the whole circuit, because its locked corners hold its rail at 1.8 V, so path_trim_range misses on the schematic too at tt, ss_cold and ss_hot (note on the path alone below the trim range).
- The overhead current is 27.3 uA against 24 uA at tt on the schematic (note on the overhead current).
- The switch closes about 2.5 ns after the rail crossing at tt against 1.0 ns (turn_on_prompt).
- Whole-circuit and cmp runs can stop with a time step too small: a Newton iteration across a regenerating edge diverges to megavolts, where the PSP model returns NaN (note on the whole-circuit time-step stops). On the present netlist the ss_cold rect run at 2.2 V stopped this way until the largest step was cut from 0.45 to 0.3 ns, one cmp draw at tt stops this way, and so does the 2.8 V run at ff_hot (at 4.12 us), while the 2.8 V runs at tt, ss_cold and ss_hot give 71.39, 72.53 and 70.54 % PCE.
- The logic supply with its reference leaves its 1.08 to 1.32 V window in 24 of 48 mismatch draws at dc (note on the logic supply in mismatch draws, `doc/mismatch.rst`).
- One rect run takes about 29 minutes of CPU against 15 and one cmp draw 2.5 to 3.5 minutes, so the sign-off run's simulations take about 380 CPU-minutes against 200; `.ci/run` on a clean clone of commit 9cc760b took 51.6 minutes on 8 cores (SIGNOFF OPEN on both configurations).
- The behavioural model, the logic testbench and flow, the datasheet and their faults are not built yet.

## Set-up and use

The two commands below do the whole set-up on a fresh Debian machine that has the tools of this workplace (ngspice 45 with Verilator's `vlnggen`, KLayout, Magic and Netgen, the IHP SG13G2 kit under `PDK_ROOT`, and the `signoff` command). The first runs the main job, the whole circuit at typical with the start-up search in co-simulation. The second runs the tests, which is the command that `.ci/run` calls.

```
python3 -m pip install -r requirements.txt && make rect
python3 -m pip install -r requirements.txt && make check
```

`make check` builds the search logic into `build/kaolect_cal_cosim.so`, draws the path into `build/gds/path.gds` with KLayout (`make layout`, which also runs the project's own LU.b and wide-metal measurement), runs the unit tests of the measurement code, and then runs `signoff run` on every configuration in `signoff/`: `kaolect.toml` for the whole circuit and `path.toml` for the drawn path (DRC, LVS, extraction and its turnoff testbench). The project needs the `signoff` tool. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vinp, vinn | in | coil | coil terminals, with the tuning capacitor across them |
| vout | out | rail | switch sources and their wells |
| vdd | supply | rail | every other rail current (bias, comparators, drivers, latch, level shifters); tie to vout at the switch sources |
| vss | supply | ground | ground |
| vlogic | out | logic | 1.2 V regulated supply for the search logic |
| clk | out | logic | coil clock from the slicer, stopped once done is high |
| rst_n | out | logic | reset, low until the rail and vlogic are both good |
| reversed | out | logic | latch decision, high when the sampled switch current had reversed |
| code_a3..code_a0, code_b3..code_b0 | in | logic | trim codes of paths a and b; code 0 is the earliest turn-off and the power-on code |
| side | in | logic | path that the latch samples (0 for a, 1 for b) |
| sample_en | in | logic | enables the latch strobe |
| done | in | logic | search finished; stops the clock slicer |

The search logic (`rtl/kaolect_cal.sv`) sits outside the analog top level and connects to the logic-domain ports. In the testbenches it runs through d_cosim, with kit sg13g2 buffers on vlogic at every pin.

## Blocks

| Block | File | Contents |
|---|---|---|
| kaolect | `ip/kaolect.spice` | top level |
| rect_nmos | `ip/rect_nmos.spice` | cross-coupled NMOS pair |
| path | `ip/path.spice`, drawn by `layout/path.py` | PMOS switch, window-biased common-gate comparator with a switched source resistor for the turn-on offset, 4-bit current DAC, minimum on-time, lockout latch, break-before-make driver |
| bias_ref | `ip/bias_ref.spice` | beta multiplier on rppd with its start-up leg, bias outputs, vref and ready |
| por | `ip/por.spice` | rail detector on an rhigh divider with hysteresis, released only after vlogic is up |
| latch | `ip/latch.spice` | side select, strobe from the selected turn-off edge, StrongARM latch and hold |
| logic_supply | `ip/logic_supply.spice` | PMOS-pass regulator with a one-stage error amplifier |
| shift_up | `ip/shift_up.spice` | logic-to-rail level shifter, held at its power-on value while por_n is low |
| shift_down | `ip/shift_down.spice` | rail-to-logic inverter pair, also the clock slicer, with a stop input |
| kaolect_cal | `rtl/kaolect_cal.sv` | start-up search; `rtl/kaolect_cal_cosim.sv` wraps it for d_cosim |

## Testbenches

| Testbench | Deck | What it shows |
|---|---|---|
| rect | `benches/rect.sp` | the whole circuit with the search logic from field onset to steady state, the field set per corner and held through the search, then servoed; `benches/rect_post.py` measures the last 2 us |
| cmp | `benches/cmp.sp` | the reference and both paths on the coil, rect_nmos and the 200 pF rail of the whole circuit, with the per-corner field; all 16 codes at 18 kOhm, and at 180 kOhm the codes from 8 above the 18 kOhm zero-current code down to the zero |
| path | `benches/path.sp` | both paths at fixed codes on the steady coil field with rect_nmos, the reference and the loaded rail (outside CI, `make pathbench`) |
| ref | `benches/ref.sp` | the reference with its loads on a slow rail ramp |
| supply | `benches/supply.sp` | the regulator with the reference over rail ramps and load steps, and its loop gain |
| supply_dc | `benches/supply_dc.sp` | the regulator with its reference at two dc points, one mismatch draw a run |
| por | `benches/por.sp` | the power-on reset on slow rail ramps both ways |
| shift | `benches/shift.sp` | the level shifters at the lowest vlogic and the clock slicer, running and stopped |
| latch | `benches/latch.sp` | latch decisions of both signs on both sides, its offset, decision time and current |
| turnoff | `benches/turnoff.sp` | the drawn path alone on the coil hump at each corner, its rail at 1.8 V through 100 ohm, codes 0 to 15: the zero-current code and the threshold at every code (`signoff/path.toml`) |

Design notes on failures met during the design, with their causes and fixes, are in `doc/`, and the findings of the design review with the runs that cover them are in `doc/design_review.rst`. `tools/osdi_nan_probe.c` (`make nanprobe`, outside CI) is a diagnostic library that, preloaded into ngspice, reports the first compiled-model evaluation that turns finite node voltages into NaN; the note on the whole-circuit time-step stops says how it was used.
