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

RESULTS_TABLE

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
| path | `ip/path.spice` | PMOS switch, window-biased common-gate comparator, 4-bit current DAC, minimum on-time, lockout latch, inverter driver |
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
| rect | `benches/rect.sp` | the whole circuit with the search logic from field onset to steady state; `benches/rect_post.py` measures the last 3 us |
| cmp | `benches/cmp.sp` | the reference and both paths on a stiff rail, every code once, each input driven through a whole conduction hump |
| ref | `benches/ref.sp` | the reference with its loads on a slow rail ramp |
| supply | `benches/supply.sp` | the regulator with the reference over rail ramps and load steps, and its loop gain |
| por | `benches/por.sp` | the power-on reset on slow rail ramps both ways |
| shift | `benches/shift.sp` | the level shifters at the lowest vlogic and the clock slicer, running and stopped |
| latch | `benches/latch.sp` | latch decisions of both signs on both sides, its offset, decision time and current |

Design notes on failures met during the design, with their causes and fixes, are in `doc/`, and the findings of the design review with the runs that cover them are in `doc/design_review.rst`.
