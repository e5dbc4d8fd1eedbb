# Bench measures that could fail without stopping the run

## Symptom

In the first whole sign-off run, the rect runs at tt and ff_hot printed `emf_v =` with no value, and their logs held `measure trim_end find(AT) : out of interval` and the same for `rail_end`. signoff voided both runs. The ref testbench with a reference that never started failed on `ready_time` instead of printing `started = 0`.

## Cause

`find ... at=` the stop time falls outside the saved interval, and a failed measure leaves its variable undefined, so the checks that used it did nothing. The rect check of the reference's upper band and the ref check of the ready time measured crossings that need not exist.

## Fix

Every measure that a check uses now starts from a sentinel, the rect finds are taken 1 ns before the stop, and a crossing is measured only after a maximum shows that it exists. A missing value now stops the run with its own message, and a reference that never starts reads `started = 0`.

Every circuit figure in this note comes from the schematic, in the runs named above.
