# Whole-circuit run stopped by a time step too small

## Symptom

To bring one rect run under 15 minutes of CPU, it was tried with `reltol` of 1e-3 and 2e-4 and maximum steps of 1 and 2 ns. Every such run stopped with `timestep too small` between 1.8 and 3.8 us, around the time the paths are enabled and the switches close for the first time.

The same holds for the redesigned path. Decks made by `signoff sim signoff/kaolect.toml rect --corner tt` and run directly by ngspice (KLU solver, 14.5 us) stopped as follows. The trtol setting was made through `xtrtol`, since ngspice otherwise overrides it when XSPICE devices are present.

| Tolerance | Maximum step | vpk | Stop |
|---|---|---|---|
| 1e-3 | 0.45 ns | 2.2 V | 3.368 us |
| 1e-3 | 1 ns | 2.2 V | 2.174 us |
| 1e-3 | 1 ns | 2.8 V | 1.549 us |
| 1e-4 | 1 ns | 2.2 V | 5.146 us |
| 1e-4 | 2 ns | 2.2 V | 6.646 us |
| 1e-4, trtol 20 | 0.45 ns | 2.2 V | 6.489 us |
| 1e-4, trtol 20 | 0.45 ns | 2.8 V | 2.285 us |
| 1e-4 | 0.45 ns | 2.2 V | none, 1870 s of CPU |
| 1e-4 | 0.45 ns | 2.8 V | none, 2179 s of CPU |

## Cause

At a switch closure the PSP models of the 55 um switch and of its driver change their charge by large amounts within a few picoseconds, and the step control must follow them. The stop itself is not a slow convergence. The step is cut to one eighth of the smallest step ngspice allows (1e-11 of the maximum step) and still fails, and in the cmp testbench the solution was found to be NaN at such a stop. The following were ruled out on the deck that stops at 2.174 us, each run to 8 us:

| Change | Stop |
|---|---|
| search logic replaced by fixed codes (no XSPICE instance) | 2.174 us, `trouble with node "emf_p"` |
| peak detector and field servo of the testbench switched off | 2.313 us |
| every rppd and rhigh replaced by an ideal resistor of its nominal value | 2.387 us |

So neither the co-simulated logic, nor the testbench's behavioural sources, nor the r3_cmc resistor model carries the fault. What is left are the PSP devices and the capacitor models, and the evaluation that first returns NaN has not been found.

## Fix

None yet. The configuration keeps `method=gear reltol=1e-4` and the testbench a maximum step of 0.45 ns, with which every run of the redesigned path made so far has run through. One rect run then takes 31 to 36 minutes of CPU with seven other runs alongside, above the 15 minutes planned. The run prints its own CPU time (`cpu_s`), and the excess stands on the pending list.

Every circuit figure in this note comes from the schematic (no block is drawn and no model exists yet), in the runs named above.

## With the path whose trim range covers the corners

The path of the trim-range fix (trim units of a quarter of m1, a four-unit bias diode and 0.3125 of the m1 copy switched off while the switch is on) runs through at 2.2 V at all four corners, but every 2.8 V run of `signoff sim signoff/kaolect.toml rect --corner tt,ss_cold,ss_hot,ff_hot` stopped with the same NaN step: at 4.79 us (tt), 6.00 us (ss_cold), 8.46 us (ss_hot) and 7.55 us (ff_hot). Mismatch draw 1 at tt stopped at 2.87 us at 2.2 V. The tt 2.8 V deck of that run, with only the path subcircuit replaced and run directly by ngspice, ran through with the path of the third trim-range attempt (the same without the split copy: 1822 s of CPU, PCE 70.98 %, codes 11 and 11) and with the path of commit c67ae55 (1947 s, PCE 65.84 %, codes 5 and 5), both measured by `benches/rect_post.py`. So the stop comes and goes with small changes of the path; whether the split copy's switched node has a part in it is not known, and the stop stands on the pending list.
