# Input peak out of its band in the cmp sweep

## Symptom

With the trim units doubled (the second attempt in the note on the trim range at the ss corners), the cmp runs at ss_cold and ss_hot gave no figures: during the 18 kOhm sweep the input peak climbed to 2.27 V at the early codes, 3.5 % over the 2.2 V set point, and the testbench's peak check stopped the run.

## Cause

During the sweep the rail is free and the field was held by an integral servo from the sampled peak alone, with a time constant of about 8 cycles. An early code opens its switch while forward current still flows, and that charge stays in the tank and raises the next humps. The integral servo answered within several cycles, so the peak overshot before the field came down; at the ss corners, where the field scale is about twice that of tt, the overshoot was largest.

## Fix

The servo in the sweep is now proportional and integral, with its zero on the loaded tank's time constant, as in the settling loop (`bfield` adds 1.8 times the peak error from the start of the sweep, and the integral gain is 6e6 in place of 2e6). In the same tree and corners the input peaks then stay between 2.19 and 2.228 V over the sweep, mean 2.211 V, at ss_cold and ss_hot, and the runs give figures (`signoff sim signoff/kaolect.toml cmp --corner ss_cold,ss_hot --samples 0`, schematic, trim units doubled).
