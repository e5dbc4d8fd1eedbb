# Logic supply outside its window in mismatch draws

## Symptom

In the whole-circuit mismatch runs (`make mismatch`, schematic), tt draw 3 ran the search with vlogic at 1.056 V at its lowest, under the 1.08 V that the logic supply must hold, and its `reset_hold_ns` reads 0: the power-on reset released at 5.03 us, while vlogic reached 1.08 V only at 5.77 us. The other six draws that ran held vlogic at 1.118 to 1.220 V during the search and the reset 608 to 1687 ns. The mismatch configuration does not judge `reset_hold_ns` or vlogic, so the run passed unnoticed; the figures were read from the runs' logs.

The locked rows supply_low and supply_high (1.08 to 1.32 V) are judged by the supply testbench at the nominal draw only. A testbench for the draws, `benches/supply_dc.sp`, holds the reference and the regulator at two dc operating points of one draw: a 1.45 V rail with 15 uA of logic load (80 kOhm), and a 2.8 V rail with 0.1 uA (12 MOhm). Run by `signoff sim signoff/kaolect.toml supply_dc` with 12 draws at each of the four corners (schematic):

| Corner | vlogic, 1.45 V rail, 15 uA | Draws under 1.08 V | vlogic, 2.8 V rail, 0.1 uA | Draws over 1.32 V | vref, sigma | Draws outside |
|---|---|---|---|---|---|---|
| tt | 1.066 to 1.231 V | 2 | 1.213 to 1.361 V | 3 | 0.557 to 0.648 V, 24.0 mV | 5 of 12 |
| ss_cold | 0.744 to 1.256 V | 5 | 1.258 to 1.438 V | 5 | 0.577 to 0.685 V, 29.3 mV | 9 of 12 |
| ss_hot | 1.134 to 1.268 V | 0 | 1.273 to 1.412 V | 8 | 0.587 to 0.673 V, 23.0 mV | 8 of 12 |
| ff_hot | 1.060 to 1.178 V | 2 | 1.157 to 1.277 V | 0 | 0.534 to 0.606 V, 18.7 mV | 2 of 12 |

The same deck at the nominal draw (the run folders' decks with the kit's mismatch sections replaced by the plain ones, run by ngspice) gives 1.145 and 1.258 V at tt, 1.132 and 1.311 V at ss_cold, 1.193 and 1.315 V at ss_hot and 1.112 and 1.200 V at ff_hot, with vref 0.597, 0.624, 0.625 and 0.568 V.

## Cause

Three parts add up, read from the runs above and two scratch copies run the same way at tt:

- The window is nearly used by the nominal spread alone: the regulator's loop gain is kept low for its stability (its amplifier output rests one PMOS diode below the rail), so load and rail move vlogic by 113 mV at tt, and the corners put the nominal figures between 1.112 and 1.315 V.
- vref itself varies by 19 to 29 mV (sigma) over the draws, about 4 % of 0.6 V, which the regulator's gain of about 2 turns into 40 to 60 mV at vlogic. vref adds 0.72 of a vgs to a PTAT drop made by a copy of the multiplier's current in 898 kOhm, and its tap carries the difference of two mirrored currents (xmp_vref and xmn_sink) in weak inversion, which the divider's 1.4 MOhm turns into millivolts. Which of these dominates was not separated: a copy with the sink and its source at four times the width and length changed the mirror ratio itself (vref fell to 0.31 V), so it says nothing about the spread.
- In a scratch deck of the same two blocks at one dc point (2.04 V rail, 1 uA, 40 draws at tt), vlogic spreads by 66 mV (sigma) with the reference's own draw and by 39 mV with an ideal 0.6 V in place of vref; the rest is the regulator's own offset. A copy with the regulator's pair, mirrors and loads at four times the width and length cut the sigma at the low operating point at tt from 56 to 35 mV and left the high one at 46 mV (against 50 mV), because vref's share stays.

## Fix

None yet. It needs a reference whose vref does not rest on weak-inversion mirror ratios into a high-impedance tap, and a regulator with more loop gain or larger devices, each checked again for the supply's phase margin and start-up. The project rows supply_draws_low and supply_draws_high judge the draws from now on, and both stand on the pending list with the figures above; the whole-circuit draw with the reset released before vlogic was in range stands there too.

Every figure in this note comes from the schematic, in the runs named above.
