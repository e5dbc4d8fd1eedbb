# Comparison in a control-block expression

## Symptom

The scratch co-simulation deck of the start-up search logic (tt) stopped printing its codes with `Error: ambiguous output redirect.`, and a stray file named `0.6)` appeared in the run folder.

## Cause

In an ngspice control block, `>` on a `let` line is taken as an output redirection, so `let code = 8 * (v(code_a3)[last] > 0.6) + ...` wrote to a file instead of computing the code.

## Fix

Comparisons in control expressions use the word operators (`gt`, `lt`, `ge`, `le`). An `if` line happened to accept `>`, but the word form is used there too.

Every circuit figure in this note comes from the schematic (no block is drawn and no model exists yet), in the runs named above.
