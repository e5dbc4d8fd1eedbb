# cmp draws shared with rect

## Symptom

The worst cmp draw could not be run in the whole circuit. A cmp draw and a rect draw of the same seed had different mismatch in the paths: seed 3 at tt gave path a's m1 a threshold shift of -1.41 mV in cmp and +5.30 mV in rect (the kit's `delvto` of the instance, printed by ngspice from each run's deck). Only rect_nmos, which both testbenches instantiate first, had the same draw.

## Cause

ngspice draws each device's mismatch in the order of the flattened netlist. The rect testbench instantiates the IP's top level (rect_nmos, path a, path b, the reference, and the rest), while the cmp testbench instantiated rect_nmos, then the reference with its bench loads, and the paths last.

## Fix

In `benches/cmp.sp` the paths now stand right after rect_nmos and before the reference. Printed from the decks of the same seed at tt (seed 3) and at ss_cold (seed 10), the threshold shifts of the devices printed (m1 and m2 of path a, m1, m2 and a DAC unit of path b, the reference's NMOS diode, rect_nmos) are then the same in cmp and rect to every digit, so a cmp draw's seed gives its paths and reference the same mismatch in rect.

The change gives the cmp configuration a new set of 48 draws. `signoff sim signoff/kaolect.toml cmp --corner tt,ss_cold,ss_hot,ff_hot` with it (schematic) gave the same nominal figures as before within 0.05 mV of step, and zero-current codes from 4.11 to 12.17 over 47 draws, against 2.82 to 12.32 over the former 48. Draw 9 at ss_cold gives no figure: one half-cycle of its 18 kOhm sweep peaks at 2.270 V, 4 mV above the 3 % band to which the testbench holds its input, and the run stops as it must. Its deck, run again by ngspice with every half-cycle's peak printed, shows why: the field is held while the codes are swept from 15 down to 0, and the peaks rise steadily from 2.18 to 2.21 V at the top codes to 2.27 V at code 0, which opens the switch so early that the rectifier loads the tank less; the rise ends 3.2 % above vpk, where the other draws end within 3 %. The zero-current code of this draw lies near 5 and 6, the codes that the whole circuit keeps with it (below). The rows trim_range_low and trim_range_high, which must hold in every draw, therefore stand on the pending list with that draw; the testbench's band is not widened.

## The worst draws in the whole circuit

With the draws shared, three cmp draws were run in the whole circuit: the one with the lowest zero-current code (ss_cold draw 10, path a at 4.11), the one that gives no figure (ss_cold draw 9), and the one with the most codes deciding inside the blanking time (ff_hot draw 2, three codes, the second review's case 2). Each is the rect deck of `signoff sim signoff/kaolect.toml rect --corner CORNER --at vpk=2.2` with the kit's mismatch sections and `.option seed=K`, which is how the configuration's own draws differ from its nominal run, run directly by ngspice and measured by `benches/rect_post.py`, with up to ten other simulations on the machine:

| Draw | cmp zero-current codes, 18 kOhm (a, b) | Codes kept (a, b) | PCE | Reverse charge | Closures a half-cycle | Start-up | Reset held with vlogic in range | Lowest vlogic in the search | CPU |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold, 10 | 4.11, 5.43 | 4, 6 | 72.36 % | 0 % | 1 | 11.46 us | 907 ns | 1.172 V | 1810 s |
| ss_cold, 9 | no figure | 5, 6 | 72.35 % | 0 % | 1 | 11.46 us | 0 ns | 1.047 V | 1782 s |
| ff_hot, 2 (`xtrtol` 5) | 10.34, 10.19 | 10, 10 | 68.82 % | 0 % | 1 | 9.08 us | 473 ns | 1.158 V | 1896 s |

All three calibrate, close each switch once a half-cycle and carry no reverse charge. The ff_hot deck with the testbench's `xtrtol` of 7 stopped with a time step too small at 3.012 us (note on the whole-circuit time-step stops), so the row above comes from the same deck with `xtrtol` 5. In ss_cold draw 9 the logic supply fell to 1.047 V during the search and the reset was released before vlogic reached 1.08 V, the failure of the note on the logic supply in mismatch draws.

Every figure in this note comes from the schematic, in the runs named above.

## Since the band is judged per code

The cmp testbench now judges its 3 % input band only on the codes that set each figure. In the sign-off configuration's run on commit 636b1aa (path schematic with the drawn path's unit sizes), ss_cold draw 9 gives codes 2.35 and 6.29, and every draw at ss_cold gives a figure.
