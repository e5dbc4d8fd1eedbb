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

Every figure below comes from the schematic (no block is drawn yet), at the typical corner (tt, 27 C, 2.2 V peak, 18 kOhm), from the run named beside it. The model and an extracted layout do not exist yet. Rows that are not met stand in `signoff/pending` with their best figure.

| Figure | Value | Limit | Run |
|---|---|---|---|
| PCE, 2.2 V peak, 18 kOhm (`rect.pce_pct`) | 67.97 % | at least 65 % (function_tt) | rect, tt |
| Rail (`rect.vrail_v`) | 2.014 V | at least 1.8 V | rect, tt |
| Reverse charge after calibration (`rect.qrev_pct`) | 0.004 % | at most 5 % | rect, tt |
| Start-up and search finished (`rect.t_ready_us`) | 6.88 us | at most 12 us | rect, tt |
| Reference within 10 % (`rect.t_ref_us`) | 2.34 us | at most 12 us | rect, tt |
| Overhead current (`rect.i_overhead_ua`) | 35.2 uA (not met) | at most 24 uA | rect, tt |
| Turn-off error after calibration (`rect.toff_error_ns`) | -35.1 ns (a), -8.1 ns (b) | printed | rect, tt |
| Codes kept by the search (a, b) | 9, 11 | printed | rect, tt |
| Reset held with vlogic in range (`rect.reset_hold_ns`) | 249 ns | at least 147 ns | rect, tt |
| CPU time of one rect run (`rect.cpu_s`) | 1927 s, with seven other runs alongside | 15 minutes planned | rect, tt |
| Zero-current code, paths a and b (`cmp.code_zero_min`, `max`) | 7.17, 7.20 | 1 to 14 | cmp, tt, nominal draw |
| Threshold step per code (`cmp.step_min_mv`, `max`) | 5.8 to 12.1 mV | above 0 | cmp, tt |
| Earliest turn-on after the rail crossing (`cmp.ton_error_min_ns`) | 2.76 ns | at least 0 | cmp, tt |
| Decision to gate delay (`cmp.driver_delay_ns`) | 1.46 ns | printed | cmp, tt |
| vlogic over rail ramps and load steps (`supply.vlogic_min_v`, `max`) | 1.141 to 1.259 V | 1.08 to 1.32 V | supply, tt |
| Regulator phase margin (`supply.phase_margin_deg`) | 76.1 deg | at least 45 deg | supply, tt |
| Reference current and vref (`ref.iref_ua`, `ref.vref_v`) | 0.124 uA, 0.602 V | started = 1 | ref, tt |
| Power-on release, rising and falling (`por.rise_v`, `por.fall_v`) | 1.492 V, 1.405 V | at most 1.6 V, at least 1.35 V | por, tt |
| Latch offset and decision time (`latch.offset_mv`, `latch.decision_ns`) | 0.44 mV, 2.67 ns | printed | latch, tt, nominal draw |
| Clock slicer current, running and stopped (`shift.slicer_current_na`, `shift.slicer_stopped_na`) | 157 nA, 0.02 nA | printed | shift, tt |

The rect figures come from `signoff sim signoff/kaolect.toml rect --corner tt,ss_cold,ss_hot,ff_hot --at vpk=2.2` on a copy of this tree with the same files, the others from `signoff sim signoff/kaolect.toml BENCH --corner tt` with the same netlists as the sign-off run. Over the corners and mismatch draws the design is not closed yet: the comparator pair's mismatch spreads the zero-current code over the whole trim range, the whole-circuit runs at some corners stop with a time step too small, and the other open rows are in `signoff/pending` with their best figures.

## Set-up and use

The two commands below do the whole set-up on a fresh Debian machine that has the tools of this workplace (ngspice 45 with Verilator's `vlnggen`, the IHP SG13G2 kit under `PDK_ROOT`, and the `signoff` command). The first runs the main job, the whole circuit at typical with the start-up search in co-simulation. The second runs the tests, which is the command that `.ci/run` calls.

```
python3 -m pip install -r requirements.txt && make rect
python3 -m pip install -r requirements.txt && make check
```

`make check` builds the search logic into `build/kaolect_cal_cosim.so`, runs the unit tests of the measurement code, and then runs `signoff run` on every configuration in `signoff/`. The project needs the `signoff` tool. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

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
| path | `ip/path.spice` | PMOS switch, window-biased common-gate comparator with a switched source resistor for the turn-on offset, 4-bit current DAC, minimum on-time, lockout latch, break-before-make driver |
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
| cmp | `benches/cmp.sp` | the reference and both paths on a stiff rail, every code once, each input driven through a whole conduction hump |
| path | `benches/path.sp` | both paths at fixed codes on the steady coil field with rect_nmos, the reference and the loaded rail (outside CI, `make pathbench`) |
| ref | `benches/ref.sp` | the reference with its loads on a slow rail ramp |
| supply | `benches/supply.sp` | the regulator with the reference over rail ramps and load steps, and its loop gain |
| por | `benches/por.sp` | the power-on reset on slow rail ramps both ways |
| shift | `benches/shift.sp` | the level shifters at the lowest vlogic and the clock slicer, running and stopped |
| latch | `benches/latch.sp` | latch decisions of both signs on both sides, its offset, decision time and current |

Design notes on failures met during the design, with their causes and fixes, are in `doc/`, and the findings of the design review with the runs that cover them are in `doc/design_review.rst`.
