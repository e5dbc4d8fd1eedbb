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

The path is drawn (`layout/path.py`) and signed off on its own configuration, `signoff/path.toml`, whose figures come from its extracted layout. The whole-circuit configuration, `signoff/kaolect.toml`, simulates both paths on that extraction with their fingers joined. With the field stepped on, the whole circuit starts from zero, calibrates and meets the rail, startup and reverse-charge rows at every corner, but its PCE is 57.6 to 61.3 % against 65 %, because the extracted paths draw 39 to 49 uA of overhead. With the field rising over 10 us it starts at tt and ff_hot, but not at ss_hot, and the ss_cold run stops with a time step too small before its search is done. The behavioural model does not exist yet. Rows that are not met stand in `signoff/pending` with their best figure.

### Whole circuit

The whole circuit (`rect`, 2.2 V peak, 18 kOhm, start-up search in co-simulation, last 2 us of 14.5 us) with both paths extracted, from `signoff run signoff/kaolect.toml` on the layout and netlist of this commit, measured by `benches/rect_post.py`, with the testbench's largest step at 0.3 ns:

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| PCE (`pce_pct`) | 59.32 % | 61.26 % | 57.58 % | 57.81 % | at least 65 % (not met) |
| Rail (`vrail_v`) | 2.005 V | 2.004 V | 1.941 V | 2.012 V | at least 1.8 V |
| Input peak (`vin_pk_v`) | 2.199 V | 2.199 V | 2.203 V | 2.198 V | within 1 % of 2.2 V |
| Reverse charge (`qrev_pct`) | 0.000 % | 0.000 % | 0.000 % | 0.000 % | at most 5 % |
| Start-up and search done (`t_ready_us`) | 8.58 us | 9.77 us | 9.10 us | 8.05 us | at most 12 us |
| Rail within 3 % of its final value (`t_rail_band_us`) and search start (`t_search_us`) | 8.77, 6.22 us | 5.69, 7.41 us | 4.95, 6.74 us | 3.42, 5.69 us | search after the rail (not met at tt) |
| Reference within 10 % (`t_ref_us`) | 2.27 us | 2.35 us | 2.02 us | 1.59 us | at most 12 us |
| Reset held with vlogic in range (`reset_hold_ns`) | 225 ns | 865 ns | 1075 ns | 654 ns | at least 147 ns |
| Overhead current (`i_overhead_ua`) | 43.5 uA | 39.1 uA | 40.5 uA | 49.1 uA | at most 24 uA at tt (not met) |
| Codes kept, a and b | 6, 6 | 3, 3 | 3, 3 | 10, 10 | printed |
| Closures in a half-cycle, most and least | 1, 1 | 1, 1 | 1, 1 | 1, 1 | exactly 1 |
| Threshold after trim (`toff_error_ns`) | -1.28 ns | -1.01 ns | -1.00 ns | -2.08 ns | printed |
| Current at the opening (`i_open_pct`, and a, b in uA) | 36.7 % (476, 475) | 27.5 % (340, 339) | 23.6 % (311, 311) | 28.6 % (368, 367) | printed |
| Peak switch current, a and b | 1.297, 1.300 mA | 1.236, 1.239 mA | 1.318, 1.320 mA | 1.283, 1.287 mA | printed |
| Turn-off slew, a and b | 31.2, 31.4 mV/ns | 36.3, 36.5 mV/ns | 40.5, 40.5 mV/ns | 34.4, 34.5 mV/ns | printed |
| Start field over final field (`field_ratio`) | 0.948 | 0.983 | 0.996 | 0.979 | within 3 % (not met at tt) |
| CPU time (`cpu_s`) | 3222 s | 3414 s | 3179 s | 3322 s | 15 minutes planned (not met) |

The threshold after trim is the turn-off error measured on the switch current: minus the current at the opening over its slope in the last nanosecond before the gate edge, so a negative figure is an early opening. The search keeps a code that opens the switch with a quarter to a third of its peak current still flowing, 1.0 to 2.1 ns before its zero, because the latch judges the switch node after the opening, when it falls faster. The start field of `benches/field.inc` still carries the schematic's overhead and efficiency, so at tt it is 5 % under the final field, and the servo lifts the rail after the search has started. The 2.8 V runs of the same sign-off run stop with a time step too small after their search has finished (tt at 10.10 us, ss_cold at 13.06 us, ff_hot at 12.12 us), so they give no PCE. At ss_hot the 2.8 V run gives 57.62 % PCE with a 2.547 V rail and no reverse charge.

With the field rising linearly over 10 us (`make ramp`, `benches/rect_ramp.sp`, 20.5 us, extracted paths):

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Power-on release (`t_release`) | 11.36 us | 11.76 us | never | 9.78 us |
| Search done (`t_ready_us`) | 16.61 us | stopped with a time step too small at 15.14 us | never | 15.06 us |
| Rail (`vrail_v`) | 2.004 V | none | 0.947 to 0.971 V over the last 4 us | 2.011 V |
| Reverse charge (`qrev_pct`) | 0.000 % | none | none | 0.000 % |
| PCE (`pce_pct`) | 59.34 % | none | none | 57.82 % |
| Codes kept, a and b | 6, 6 | none | none | 10, 10 |

At ss_hot both paths take over at code 0 from a rail near 1 V, where the extracted path opens its switch long after the current's zero (`make lowrail`), and the rail stays there under the power-on release. The cause and the figures are in the note on the whole circuit on the extracted paths.

### Drawn path

`make layout` runs `layout/path.py` in KLayout's batch mode, which places the path of `ip/path.spice` from the kit's PCells (nmosHV, pmosHV, rppd, ptap1, ntap1) and writes `build/gds/path.gds` and `doc/path_layout.png`, and then `layout/rules.py`, the project's own measurement of LU.b and of the space beside wide lines. The path stands in two strips, each a pmos row over an nmos row that face each other across one channel. The lower strip holds the analog core: the DAC's fifteen units in one PCell, the sensing pair and its copies in halves (ABBA) with dummies at both ends, the DAC's switches and the decision inverter where out2 ends, and under them the twelve-finger mirror, the tail in two halves of twelve fingers and the bias devices. The upper strip holds the window, blanking, lockout and switch-state gates, whose pairs share poly columns and source rails on Metal1, then the driver and the switch in ten fingers of 5.5 um in its own NWell tied to vout. Nets that stay in one row run in the channel on its outer side, so the channel between the rows carries out2, cmp, ng and c and the logic's outputs. Tracks run on Metal3 with Metal2 risers, the pmos rows' risers cross on Metal4, and a net that runs in more than one channel is joined by one Metal5 column.

`make extract` extracts the layout through `signoff extract` (C parasitics) and writes two views of it. `layout/merge_fingers.py` joins the parallel fingers of each device into one instance (`build/extracted/path_merged.spice`), which the whole-circuit configurations simulate. `layout/wire_loads.py` adds the extraction's wiring capacitance of each net, rounded to 0.5 fF, to the schematic as a grounded load, and types out `ip/path_wired.spice`, which `signoff/path.toml` compares with the one built. The schematic with these loads runs the whole circuit through `signoff/wired/kaolect_wired.toml` (outside CI). It is the more pessimistic view, because it grounds every coupling capacitor in full on both of its nets: on the turnoff testbench it opens at code 0 at -19.0 mV at tt, against +56.3 mV for the extraction, and reads code_zero 0, 0, 0 and 2.11 at tt, ss_cold, ss_hot and ff_hot.

From `signoff run signoff/path.toml --only drawn,rebuilt` and `signoff sim signoff/path.toml turnoff` on the layout of this commit (extracted layout):

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| DRC errors, LVS | 0, 104 devices match | | | | zero, match |
| Area (`path.area_um2`) and wiring (`path.wiring_fF`) | 6722 um2, 355 fF | | | | printed |
| Zero-current code of the path alone (`code_zero`) | 3.14 | 0 | 0 | 5.23 | 1 to 14 (not met at ss_cold and ss_hot) |
| Switch voltage at the opening at code 0 | +56.3 mV | -20.0 mV | -40.6 mV | +106.5 mV | printed |
| Smallest step (`step_min_mv`) | 16.6 mV | 14.6 mV | 21.4 mV | 18.4 mV | above 0 (path_dac_monotone) |
| CPU time of turnoff (`cpu_s`) | 104 s | 114 s | 105 s | 110 s | printed |

`python3 layout/rules.py build/gds/path.gds --metals Metal1,Metal2,Metal3,Metal4,Metal5` on the same layout prints an LU.b worst distance of 17.44 um (margin 2.56 um) and a space of 0.280 um beside Metal2 lines wider than 0.39 um (margin 0.040 um against 0.24 um); no wide line on the other metals has a neighbour within reach of its rule. The kit's own deck does not flag two wide lines too close to each other or a notch in one, which the project's measurement does (its tests).

The wiring adds 11 to 24 fF to out2, cmp, ng, c, on and onb. The schematic therefore runs its tail at 6 uA, with a wider decision chain and a second onb inverter beside the DAC's switches, so that the extracted path opens before the current's zero at code 0 at tt. The path alone still reads code 0 at ss_cold and ss_hot, because its locked corners hold its rail at 1.8 V, where its hump is larger and falls faster than in the whole circuit (note on the path alone below the trim range). The layouts tried and the sensitivity of each net are in the note on the drawn path's late opening.

### Current budget

From the tt rect deck of commit 8f8086a, the path's schematic before it was drawn, with its estimated wire loads, repeated by ngspice with a 0 V sense source on each block's supply and averaged over the last 2 us (70.88 % PCE, codes 8 and 8, 1628 s of CPU). It was not repeated on the extracted paths, whose whole-circuit overhead at tt is 43.5 uA.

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

The switch is 55 um wide. On the schematic at tt with 2.2 V peak, rect runs of copies with 45 and 65 um gave 70.38 and 71.37 % PCE and 28.10 and 29.67 uA of overhead (codes 7 and 9), against 70.88 % and 28.9 uA at 55 um: each 10 um buys half a point of PCE for 0.8 uA of gate charge, and the wider switch would miss the overhead row by more (note on the overhead current).

In the path testbench on the schematic of commit 8f8086a (`make pathbench`, tt, code 7, both paths at fixed codes on the steady field), path a draws 11.85 uA at 18 kOhm (rail 1.82 V) and 11.34 uA at 180 kOhm (rail 1.99 V), and closes 2.15 and 1.63 ns after the rail crossing. Split by gate in a copy of the path with a sense source on each instance's supply, at code 8 and 18 kOhm, path a's 12.05 uA are: the switch's gate charge 3.26 uA, the predrivers and strobe inverter 0.82 uA, the comparator with its DAC 3.78 uA, the state logic, blanking and lockout 3.61 uA and the window 0.58 uA. The paths draw more in the whole circuit because its rail sits 0.2 V higher. The attempts to cut this are in the note on the overhead current.

### Mismatch in the whole circuit

`make mismatch` runs rect with four fixed-seed mismatch draws at tt and at ss_hot, now on the extracted paths. On the netlist of commit 787fe14 (the path before it was drawn; not rerun since), seven of the eight draws calibrate, keeping codes 5 to 9, with PCE from 68.36 to 70.96 % and no reverse charge. The first tt draw stopped with a time step too small at 2.87 us, during start-up; its deck run again with the testbench's xtrtol at 5 calibrated with codes 8 and 8 and 70.49 %. Two draws finish their search after 12 us (12.04 and 12.57 us), and in tt draw 3 the reset was released while vlogic was still under 1.08 V. The runs and their figures are in `doc/mismatch.rst`.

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

The cmp testbench puts the reference and both paths on the coil, rect_nmos and the rail of the whole circuit, and steps the trim codes at 18 and 180 kOhm. Its paths and reference stand in the order of the whole circuit's top level, so each draw has the same mismatch in these devices as the draw of the same seed in rect. Its 3 % input band is judged on the codes that set each figure, so a draw whose far codes lift the input still gives its zero-current code. The figures come from `signoff run signoff/kaolect.toml` on the layout and netlist of this commit, with both paths extracted, which runs the nominal draw and 12 mismatch draws at each corner.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| Threshold step, smallest (`step_min_mv`, nominal) | 10.98 mV | 14.49 mV | 14.74 mV | 8.30 mV | above 0 (dac_monotone) |
| Threshold step, smallest over the draws | 4.29 mV | 8.27 mV | 7.72 mV | 3.05 mV | printed |
| Earliest closure after the rail crossing (`ton_error_min_ns`, nominal) | 2.18 ns | 2.24 ns | 3.47 ns | 2.12 ns | at least 0 (turn_on_late) |
| Latest closure after the rail crossing (`ton_error_max_ns`, nominal) | 3.44 ns | 3.83 ns | 5.34 ns | 3.20 ns | at most 1.0 ns at tt (not met) |
| Zero-current code of path a, nominal, 18 / 180 kOhm | 7.16 / 9.38 | 3.68 / 7.48 | 3.20 / 6.31 | 9.72 / 11.03 | printed |
| Zero-current code, lowest of the draws (`code_zero_min`) | 5.78 | 2.02 | 1.67 | 8.55 | at least 1 |
| Zero-current code, highest of the draws (`code_zero_max`) | 10.28 | 8.41 | 7.07 | 11.74 | at most 14 |
| Draws with a figure | 11 of 12 | 12 of 12 | 12 of 12 | 12 of 12 | every draw (not met at tt) |
| Threshold at the power-on code over the draws (`threshold_mid_mv`) | 174 to 191 mV | 143 to 164 mV | 175 to 198 mV | 192 to 200 mV | printed |
| CPU time (`cpu_s`, nominal) | 295 s | 270 s | 257 s | 281 s | printed |

Draw 3 at tt stops with a time step too small at 1.107 us of its 180 kOhm sweep, so trim_range_low and trim_range_high, which must hold in every draw, stay on the pending list; the other 51 runs give zero-current codes from 1.67 to 11.74. The crossings are recorded in `doc/crossings.rst` and were run on the schematic only.

### Open rows

`signoff/pending` holds every open row with its best figure. In short:

- With both drawn paths extracted the whole circuit meets the rail, startup and reverse-charge rows at every corner with the field stepped on, but its PCE is 57.6 to 61.3 % against 65 %, and its overhead 43.5 uA at tt against 24 uA, because the extracted paths charge 355 fF of wiring each and run their tail at 6 uA (notes on the drawn path's late opening and on the whole circuit on the extracted paths).
- With the field rising over 10 us the whole circuit does not start at ss_hot, and the ss_cold run stops before its search is done: both paths run at code 0 from a rail near 1 V, where the extracted path opens its switch long after the current's zero, and the rail stays under the power-on release (note on the whole circuit on the extracted paths, `make lowrail`).
- The path alone on its own testbench reads code 0 at ss_cold and ss_hot, because its locked corners hold its rail at 1.8 V (note on the path alone below the trim range).
- The switch closes about 3.4 ns after the rail crossing at tt against 1.0 ns (turn_on_prompt).
- Whole-circuit runs can stop with a time step too small: a Newton iteration across a regenerating edge diverges to megavolts, where the PSP model returns NaN (note on the whole-circuit time-step stops). On the extracted paths the 2.2 V runs run through at the 0.3 ns step, and three of the 2.8 V runs stop after their search.
- The testbench's start field still carries the schematic's overhead and efficiency, so at tt it is 5 % under the final field.
- The logic supply with its reference leaves its 1.08 to 1.32 V window in 24 of 48 mismatch draws at dc (note on the logic supply in mismatch draws, `doc/mismatch.rst`).
- One rect run on the extracted paths takes about 55 minutes of CPU against 15, and one cmp draw 3.6 to 5 minutes, so the sign-off run's simulations take about 670 CPU-minutes against 200.
- The input range, the mismatch draws of the whole circuit and the crossings were not rerun on the extracted paths.
- The behavioural model, the logic testbench and flow, the datasheet and their faults are not built yet.

## Set-up and use

The two commands below do the whole set-up on a fresh Debian machine that has the tools of this workplace (ngspice 45 with Verilator's `vlnggen`, KLayout, Magic and Netgen, the IHP SG13G2 kit under `PDK_ROOT`, and the `signoff` command). The first runs the main job, the whole circuit at typical with the start-up search in co-simulation. The second runs the tests, which is the command that `.ci/run` calls.

```
python3 -m pip install -r requirements.txt && make rect
python3 -m pip install -r requirements.txt && make check
```

`make check` builds the search logic into `build/kaolect_cal_cosim.so`, draws the path into `build/gds/path.gds` with KLayout (`make layout`, which also runs the project's own LU.b and wide-metal measurement), extracts it with its fingers joined and types out its schematic with wire loads (`make extract`), runs the unit tests of the measurement code and the netlist scripts, and then runs `signoff run` on every configuration in `signoff/`: `kaolect.toml` for the whole circuit and `path.toml` for the drawn path (DRC, LVS, extraction and its turnoff testbench). The project needs the `signoff` tool. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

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
| path | `ip/path.spice`, drawn by `layout/path.py`, and `ip/path_wired.spice`, the same with the extraction's wire loads | PMOS switch, window-biased common-gate comparator with a switched source resistor for the turn-on offset, 4-bit current DAC, minimum on-time, lockout latch, break-before-make driver |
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
| rect_ramp | `benches/rect_ramp.sp` | rect with the field rising over 10 us instead of stepping on, on the extracted paths (outside CI, `make ramp`) |
| cmp | `benches/cmp.sp` | the reference and both paths on the coil, rect_nmos and the 200 pF rail of the whole circuit, with the per-corner field; all 16 codes at 18 kOhm, and at 180 kOhm the codes from 8 above the 18 kOhm zero-current code down to the zero |
| path | `benches/path.sp` | both paths at fixed codes on the steady coil field with rect_nmos, the reference and the loaded rail (outside CI, `make pathbench`) |
| ref | `benches/ref.sp` | the reference with its loads on a slow rail ramp |
| supply | `benches/supply.sp` | the regulator with the reference over rail ramps and load steps, and its loop gain |
| supply_dc | `benches/supply_dc.sp` | the regulator with its reference at two dc points, one mismatch draw a run |
| por | `benches/por.sp` | the power-on reset on slow rail ramps both ways |
| shift | `benches/shift.sp` | the level shifters at the lowest vlogic and the clock slicer, running and stopped |
| latch | `benches/latch.sp` | latch decisions of both signs on both sides, its offset, decision time and current |
| turnoff | `benches/turnoff.sp` | the drawn path alone on the coil hump at each corner, its rail at 1.8 V through 100 ohm, codes 0 to 15: the zero-current code and the threshold at every code (`signoff/path.toml`; with the rail at 1.0, 1.2 and 1.4 V, `make lowrail`, outside CI) |

Design notes on failures met during the design, with their causes and fixes, are in `doc/`, and the findings of the design review with the runs that cover them are in `doc/design_review.rst`. `tools/osdi_nan_probe.c` (`make nanprobe`, outside CI) is a diagnostic library that, preloaded into ngspice, reports the first compiled-model evaluation that turns finite node voltages into NaN; the note on the whole-circuit time-step stops says how it was used.
