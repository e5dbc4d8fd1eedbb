# Zero-current code of the path alone below the trim range

## Symptom

The turnoff testbench runs one path on the coil hump with the field of the corner for 2.2 V peak and 18 kOhm, its rail held at 1.8 V through 100 ohm, and steps the code from 0 to 15. The row path_trim_range needs the code at which the switch opens at zero current to lie between 1 and 14 at every corner. With the schematic of commit c6cd17a it does so only at ff_hot.

| Schematic | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 787fe14, before the path was drawn | 3.67 | 0.90 | 0 (-1.3 mV) | 4.60 |
| 83deaf6: no wire loads, nmos mirror in 0.5 um units, tail in eight 4 um fingers | 0 (-1.9 mV) | 0 (-52.7 mV) | 0 (-80.9 mV) | 1.57 |
| 9f2e764: as 83deaf6, with a bias diode of two units | 4.47 | 0.55 | 0 (-6.6 mV) | 5.94 |
| 5ceecc1: as 9f2e764, with dac units of 3u/1u, the decision chain and onb driver twice as wide and the switch in 20 fingers | 7.03 | 4.05 | 2.05 | 8.56 |
| c6cd17a: the sizes of 787fe14 again, with the wire loads removed, the mirror in 0.5 um units, the tail in sixteen 2 um fingers and the switch in 20 fingers | 0.12 | 0 (-48.2 mV) | 0 (-76.8 mV) | 1.80 |

Where the code reads 0, even code 0 opens with the current reversed, and the switch voltage at its opening is given in parentheses.

## Cause

Two causes add up.

The first is the operating point of the testbench. The rail sits about 0.2 V below the whole circuit's rail at 2.2 V peak, and no second path loads the other half-cycle, so the hump is larger and its switch voltage falls faster at the opening. Near the zero-current code at tt (9f2e764) the path alone peaks at 1.83 mA and its switch voltage falls at 48 mV/ns before the opening, while the cmp testbench reads 1.06 mA and 23 mV/ns at its kept code. The threshold needed for a turn-off at zero current grows with that slew. The zero-current code of the path alone therefore lies 4.2 codes below the whole circuit's at tt (4.47 against 8.69 and 8.67 in cmp at 18 kOhm) and 5.2 codes below at ss_cold (0.55 against 5.75 and 5.81).

The second is the drawn schematic. Commit 83deaf6 changed two finger widths besides removing the wire loads, and the kit's model does not scale the drain current with the width alone:

| Device | Before | After | Current (dc, tt) |
|---|---|---|---|
| tail xmt1, 32u/2u, from the bias diode xmb at 250 nA | 64 fingers of 0.5 um | 8 fingers of 4 um | 4.20 uA before, 3.11 uA after (1 V drain) |
| nmos mirror, copy xmn3 over diode xmnd | one 1 um finger for xmnd | 0.5 um units throughout | ratio 0.468 before, 0.509 after (1 uA, 0.8 V drain) |

Applied one at a time to the schematic of 787fe14, the turnoff testbench at tt reads 4.33 without the wire loads, 1.31 with the mirror in units and 1.36 with the tail in 4 um fingers, and 0 with all three. In sixteen 2 um fingers (c6cd17a) the tail gives 3.15 uA, and tt still reads 0.12. The cmp testbench shows the same shift in the whole circuit: at ss_cold its zero-current codes at 18 kOhm read 2.78 and 2.87 with c6cd17a, against 5.63 with 787fe14, and the lowest of its 12 draws reads 1.12.

## Fix

The drawn path of the note on the drawn path's late opening takes two of the steps below: its tail is drawn in 2 um fingers fed from a one-finger bias diode of the same width, and its DAC switches grow with their branches at 0.3 um a unit. Extracted, it reads 3.14 at tt and 5.23 at ff_hot, but still 0 at ss_cold and ss_hot (code 0 at -20.0 and -40.6 mV), so path_trim_range stays open. The schematic with the extraction's wire loads reads 0, 0, 0 and 2.11, because it grounds every coupling capacitor in full on both of its nets.

Earlier schematics kept nothing. The bias diode of two units (9f2e764) doubles every current mirrored from it and brings the tail to 6.00 uA, which lifts tt to 4.47 but leaves both ss corners short. The schematic of 5ceecc1, with its dac units of 3u/1u, lifts every corner into the range, but there the dac loses its order at ss_hot: the threshold at the opening rises by 9.1 mV from code 7 to code 8, so step_min_mv reads -9.09 mV and path_dac_monotone fails. The carries are the weakest steps at every corner of that schematic:

| Step of 5ceecc1 | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| code 3 to 4 | 17.1 mV | 13.7 mV | 10.4 mV | 19.9 mV |
| code 7 to 8 | 13.0 mV | 9.4 mV | -9.1 mV | 18.0 mV |
| code 8 to 9 | 26.1 mV | 23.4 mV | 31.2 mV | 27.5 mV |

The eight-unit branch passes through switches of 1 um, an eighth of a micrometre a unit, while the one-unit branch has 0.3 um. With every switch pair of 5ceecc1 widened to 0.3 um a unit (2.4, 1.2 and 0.6 um), ss_hot reads steps of 25.3 mV and more (28.5 mV from code 7 to 8) and a zero-current code of 4.71. The same widening on c6cd17a leaves tt and ss_hot at 0 (code 0 at -4.0 and -86.3 mV). A fix must lift the path alone at ss_hot by more than a code and keep every carry positive, while the highest draw of the whole circuit stays at or under 14. The tail should also be drawn again with the finger width of its bias diode, so that its current no longer depends on the finger width.

Every circuit figure in this note comes from the schematic, except those of the drawn path in the Fix, which come from `signoff sim signoff/path.toml turnoff` on its extraction, and from the same testbench with `ip/path_wired.spice` as the path's schematic in a scratch copy of that configuration. The schematic figures come from turnoff and cmp runs of the nominal draw (`signoff sim signoff/path.toml turnoff --corner CORNER`, `signoff sim signoff/kaolect.toml cmp --corner CORNER --samples 0`), the 12 cmp draws at ss_cold, turnoff runs of scratch copies with the changes named, and an operating point of the mirrors with the kit's models.
