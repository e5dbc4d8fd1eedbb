# cmp draws shared with rect

## Symptom

The worst cmp draw could not be run in the whole circuit. A cmp draw and a rect draw of the same seed had different mismatch in the paths: seed 3 at tt gave path a's m1 a threshold shift of -1.41 mV in cmp and +5.30 mV in rect (the kit's `delvto` of the instance, printed by ngspice from each run's deck). Only rect_nmos, which both testbenches instantiate first, had the same draw.

## Cause

ngspice draws each device's mismatch in the order of the flattened netlist. The rect testbench instantiates the IP's top level (rect_nmos, path a, path b, the reference, and the rest), while the cmp testbench instantiated rect_nmos, then the reference with its bench loads, and the paths last.

## Fix

In `benches/cmp.sp` the paths now stand right after rect_nmos and before the reference. Printed from the decks of the same seed at tt (seed 3) and at ss_cold (seed 10), the threshold shifts of the devices printed (m1 and m2 of path a, m1, m2 and a DAC unit of path b, the reference's NMOS diode, rect_nmos) are then the same in cmp and rect to every digit, so a cmp draw's seed gives its paths and reference the same mismatch in rect.

The change gives the cmp configuration a new set of 48 draws. `signoff sim signoff/kaolect.toml cmp --corner tt,ss_cold,ss_hot,ff_hot` with it (schematic) gave the same nominal figures as before within 0.05 mV of step, and zero-current codes from 4.11 to 12.17 over 47 draws, against 2.82 to 12.32 over the former 48. Draw 9 at ss_cold gives no figure: one half-cycle of its 18 kOhm sweep peaks at 2.270 V, 4 mV above the 3 % band to which the testbench holds its input, and the run stops as it must. The rows trim_range_low and trim_range_high, which must hold in every draw, therefore stand on the pending list with that draw; the testbench's band is not widened.

Every figure in this note comes from the schematic, in the runs named above.
