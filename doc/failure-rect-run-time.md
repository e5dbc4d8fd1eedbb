# Rect run longer than its time-out

## Symptom

`signoff sim signoff/kaolect.toml rect --corner tt` and the same at ss_hot, with the per-corner start field, the two-way servo and the interleaved search, stopped at the bench's 50-minute limit without a figure. Run directly by ngspice, decks made from the generated ones (the testbench's own lines brought up to date, corner header and cells unchanged) took 4163 s of CPU at tt and 4306 s at ff_hot for 14.5 us, with up to eight other simulations on the machine, against 1927 s for 16 us of the first whole circuit and 15 minutes planned.

## Cause

Not found. The testbench gained only a sense source, a few behavioural sources of the field servo and a longer settling count. A run at 14.5 us cannot be made much shorter, because start-up takes up to 12 us and the window follows it.

## Fix

None yet. The figures of those runs come from ngspice run on such a deck in its own run folder, followed by `benches/rect_post.py` with `SIGNOFF_DIR` set to that folder, which is what signoff runs. The CPU time stands on the pending list.

Every circuit figure in this note comes from the schematic, in the runs named above.
