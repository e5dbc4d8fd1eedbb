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

Three parts add up, read from the runs above and from scratch copies run the same way:

- The window is nearly used by the nominal spread alone: the regulator's loop gain is kept low for its stability (its amplifier output rests one PMOS diode below the rail), so load and rail move vlogic by 113 mV at tt, and the corners put the nominal figures between 1.112 and 1.315 V.
- vref itself varies by 19 to 29 mV (sigma) over the draws, about 4 % of 0.6 V, which the regulator's gain of about 2 turns into 40 to 60 mV at vlogic. vref adds 0.72 of a vgs to a PTAT drop made by a copy of the multiplier's current in 898 kOhm, and the tap that joins them carries the difference of two mirrored currents (xmp_vref and xmn_sink).
- The share of each part was read from copies in which the kit's mismatch was switched off (`mm_ok=0`) on one group of devices, each run by `signoff sim signoff/kaolect.toml supply_dc --corner tt --samples 40`:

| Mismatch switched off in | vref sigma | vlogic sigma, 1.45 V and 15 uA | vlogic sigma, 2.8 V and 0.1 uA |
|---|---|---|---|
| nothing | 25.9 mV | 65.1 mV | 66.0 mV |
| the multiplier's four devices | 24.4 mV | 81.3 mV | 58.9 mV |
| the vgs branch (xmp_vgs, xmn_vgs) | 29.0 mV | 109 mV | 74.6 mV |
| the PTAT source and the sink (xmp_vref, xmn_sink) | 20.6 mV | 100 mV | 58.7 mV |
| the four resistors of the multiplier and vref | 29.4 mV | 76.7 mV | 77.0 mV |
| all twelve of these | none | 60.0 mV | 37.8 mV |
| the regulator with its divider | 25.9 mV | 46.1 mV | 54.4 mV |

  Whether switching off one group leaves the other devices' draws as they were was not checked (the regulator's row, which comes after the reference, leaves vref's 40 values unchanged), and with 40 draws a sigma is known to about 11 %; two of the removals read higher than none. No single group carries vref's spread: each removal leaves 21 to 29 mV, and only all twelve together remove it, so it is spread over the multiplier, the vgs branch, the PTAT source and sink and the resistors. A copy with the PTAT source and the sink each made of eight parallel stacks of four unit devices (sixteen times the area, the same unit length) gave 21.4 mV at tt over 12 draws, against 24.0 mV. With vref's mismatch gone, the regulator's own offset still spreads vlogic by 38 mV at the high point; the low point has draws in which the pass device runs out of gate drive at the 1.45 V rail (0.744 V in ss_cold draw 3, whose gate sits at 0.43 V).
- A copy with the regulator's pair, mirrors and loads at four times the width and length cut the sigma at the low operating point at tt from 56 to 35 mV and left the high one at 46 mV (against 50 mV), over 12 draws, because vref's share stays.

## Attempts

Each is a scratch copy judged at dc by `signoff sim signoff/kaolect.toml supply_dc` (12 draws at each of the four corners, and `--samples 0` for the nominal draw); only the third was also run in the ref, supply and por testbenches, and none was kept.

| Copy | Nominal, low and high point | vref sigma at tt | vlogic sigma at tt, low / high | Draws outside 1.08 to 1.32 V |
|---|---|---|---|---|
| the circuit in use | 1.112 to 1.193 V / 1.200 to 1.315 V | 24.0 mV | 56 / 50 mV | 9 low, 16 high |
| 1. regulator pair, mirrors and loads at four times the width and length | not run | 24.0 mV | 35 / 46 mV | not counted |
| 2. PTAT source and sink as eight parallel stacks of four units | 1.123 to 1.207 V / 1.206 to 1.338 V | 21.4 mV | 73 / 59 mV | not counted |
| 3. every MOS of the reference but the start-up keeper, and the regulator's pair, mirrors and loads, at twice the width and twice the length | 1.093 to 1.180 V / 1.150 to 1.268 V | 12.6 mV | 28 / 26 mV | 5 low, 3 high |

The third halves the mismatch, as four times the area should, and still leaves 8 of 48 draws outside: the nominal points already span 1.093 to 1.268 V over the corners, the rail and the load, and at ss_cold and the 1.45 V rail the low point spreads most (sigma 56 mV), where in the circuit in use ss_cold draw 3 fell to 0.744 V with the pass gate already at 0.43 V. In the transient testbenches (`signoff sim signoff/kaolect.toml ref supply por --samples 0`, four corners) the third copy starts its reference and keeps the power-on thresholds (1.363 to 1.576 V), but the regulator's phase margin falls to 26 deg at ff_hot (26 to 63 deg over the corners, against 45), vlogic reaches 1.72 V at every corner (supply_high) and 1.02 V at ff_hot (supply_low); the larger devices' capacitance at the amplifier's nodes is the likely cause, which was not traced. So larger devices alone do not close the rows; the regulator needs more loop gain at dc, and headroom at the lowest rail, without losing its phase margin.

## Fix

None yet. It needs a reference whose vref does not rest on weak-inversion mirror ratios into a high-impedance tap, and a regulator with more loop gain or larger devices, each checked again for the supply's phase margin and start-up. The project rows supply_draws_low and supply_draws_high judge the draws from now on, and both stand on the pending list with the figures above; the whole-circuit draw with the reset released before vlogic was in range stands there too.

Every figure in this note comes from the schematic, in the runs named above.
