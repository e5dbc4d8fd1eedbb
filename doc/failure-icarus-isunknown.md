# Icarus $isunknown on a concatenation

## Symptom

A scratch Icarus reset test of `kaolect_cal` (Icarus Verilog 13.0, no corner) reported unknown outputs after every reset, while every output printed as a defined 0.

## Cause

In this Icarus version `$isunknown({code_a, code_b, side, sample_en, done})` returns 1 even when every bit is 0 or 1. The same call on a single vector (`$isunknown(code_a)`) returns the right answer.

## Fix

Test each output on its own, or test the reduction of the concatenation with `(^{code_a, code_b, side, sample_en, done}) === 1'bx`, which is X exactly when some bit is X or Z. A reset test that counts unknown outputs must not use `$isunknown` on a concatenation, because it would fail a correct design.

The figures in this note come from the tools and unit tests named above, not from a circuit simulation.
