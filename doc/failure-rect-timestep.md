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

So neither the co-simulated logic, nor the testbench's behavioural sources, nor the r3_cmc resistor model carries the fault. The evaluation that first returns NaN, and why no smaller step recovers, were found later (last section).

## Fix

None yet. The configuration keeps `method=gear reltol=1e-4` and the testbench a maximum step of 0.45 ns, with which every run of the redesigned path made so far has run through. One rect run then takes 31 to 36 minutes of CPU with seven other runs alongside, above the 15 minutes planned. The run prints its own CPU time (`cpu_s`), and the excess stands on the pending list.

Every circuit figure in this note comes from the schematic (no block is drawn and no model exists yet), in the runs named above.

## With the path whose trim range covers the corners

The path of the trim-range fix (trim units of a quarter of m1, a four-unit bias diode and 0.3125 of the m1 copy switched off while the switch is on) runs through at 2.2 V at all four corners, but every 2.8 V run of `signoff sim signoff/kaolect.toml rect --corner tt,ss_cold,ss_hot,ff_hot` stopped with the same NaN step: at 4.79 us (tt), 6.00 us (ss_cold), 8.46 us (ss_hot) and 7.55 us (ff_hot). Mismatch draw 1 at tt stopped at 2.87 us at 2.2 V. The tt 2.8 V deck of that run, with only the path subcircuit replaced and run directly by ngspice, ran through with the path of the third trim-range attempt (the same without the split copy: 1822 s of CPU, PCE 70.98 %, codes 11 and 11) and with the path of commit c67ae55 (1947 s, PCE 65.84 %, codes 5 and 5), both measured by `benches/rect_post.py`. So the stop comes and goes with small changes of the path; whether the split copy's switched node has a part in it is not known, and the stop stands on the pending list.

## With the state logic resized for the overhead

On a copy of the path with the gates of the state logic, window and predrivers made smaller (attempt 1 of the note on the overhead current), the same stop came at 2.2 V. `signoff sim signoff/kaolect.toml rect --corner tt,ss_cold,ss_hot,ff_hot` with the 55 um switch stopped at 3.020 us (tt), 3.252 us (ss_cold) and 2.975 us (ff_hot); ss_hot ran through (69.97 %). At 2.8 V tt stopped at 3.98 us, ss_cold at 9.90 us and ff_hot at 6.74 us, while ss_hot ran through (70.80 %, 1649 s of CPU). `signoff sim ... rect --corner tt --at vpk=2.2` with other switch widths: 35 and 45 um ran through, 40 um stopped at 3.13 us and 65 um at 7.19 us; with 45 um, ff_hot stopped at 3.23 us.

The tt deck of the 55 um switch was then run directly by ngspice, each change on its own copy:

| Change | Stop |
|---|---|
| none, every node saved (`.save all`) from 2.95 us | 3.01978 us, as without it |
| Gear order at most 2 (`maxord=2`) | 3.01978 us |
| gate resistance of the kit's HV devices set to zero (`rshg` and `rgo` in a scratch copy of the model parameters) | 3.01978 us |
| `xtrtol` 3 in place of 7 | none by 3.02 us; stopped by hand after 1804 s of CPU, not finished |
| no `xtrtol`, so trtol 1 for the whole circuit | none by 3.1 us; stopped by hand after 2516 s of CPU, not finished |
| 1 fF on each of 21 nets of the state logic, window and predrivers of each path | none, 1512 s of CPU, PCE 71.40 % |

At the last point before the stop, path b is opening its switch: c falls from 0.30 to 0.13 V and x3 rises from 0.35 to 0.66 V within the last accepted step of 0.17 ns, while on is still at 1.7 V, so the loop of x3 and on is regenerating. No saved node is outside -0.8 to 2.9 V. So neither the gate resistance nor the integration order carries the stop, and a tighter step control passes it at a CPU cost over the time-out of the bench. The last accepted step shows a regenerating loop of nets that had no capacitance of their own. Those nets have wire in any drawn path, so a copy of the path was given 1 fF on each of them, which costs about 0.6 uA a path. That alone was not enough: with the 45 um switch and the wire, the ff_hot runs at 2.2 and 2.8 V both stopped at 3.087 us. A deck of that ff_hot run with every node saved shows the last accepted step at the largest step of the testbench, 0.45 ns, across which c of path b fell from 1.38 to 0.90 V and out2 rose from 0.82 to 0.89 V: the step control let a whole maximum step run into the start of a switch opening, and every step after it, down to 5.6e-22 s, returned NaN.

The ff_hot deck of that run, run directly by ngspice to 3.6 us, each change on its own copy:

| Change | Stop |
|---|---|
| none | 3.08688 us |
| decision inverter back at its former widths | 2.97633 us |
| decision path (decision inverter, x1, x3, on, onb) back at its former widths | none by 3.6 us |
| largest step 0.3 ns | none by 3.6 us |
| `xtrtol` 5 | none by 3.6 us |

With `xtrtol` 5 in the testbench, that copy of the path (resized logic, 45 um switch, wire on the logic nets) ran through at 2.2 V at all four corners (1802 to 1933 s of CPU) and at 2.8 V at tt and ss_hot (2110 and 2013 s), while the 2.8 V runs at ss_cold and ff_hot stopped at 11.77 and 9.54 us; that copy was not kept for its trim range (note on the overhead current). On the path in use, `signoff sim signoff/kaolect.toml rect --corner tt,ss_cold,ss_hot,ff_hot` with `xtrtol` 5 gave the same PCE and codes at 2.2 V as with 7 (70.91 % at tt, 69.25 % at ss_hot, 68.98 % at ff_hot, codes 8, 6 and 10) at 2014 to 2029 s of CPU, 18 % more, and its ss_hot run at 2.8 V stopped at 2.15 us instead of 8.46 us. So `xtrtol` 5 moves the stops without removing them and makes every run longer; the testbench keeps 7.

Every circuit figure in this section comes from the schematic, in the runs named above.

## What returns NaN, and why no smaller step recovers

`tools/osdi_nan_probe.c` (`make nanprobe`) is a library that, preloaded into ngspice, wraps the eval function of each compiled model that ngspice loads (psp103, psp103_nqs, r3_cmc, mosvar) and writes down every evaluation whose node voltages are finite but whose residuals are not, and, for chosen instances and times, the node voltages at each Newton iteration. It was run on two decks of `signoff sim signoff/kaolect.toml rect` on the path in use, run directly by ngspice:

- the tt deck at 2.2 V with `reltol` 1e-3 and a 1 ns largest step, which stops at 2.394 us after 47 s of CPU;
- the tt deck at 2.8 V with the configuration's settings (`reltol` 1e-4, 0.45 ns, `xtrtol` 7), which stops at 4.79 us.

In the first, the time point 2.39489 us, 1 ns after the last accepted one, takes all 101 Newton iterations that ngspice allows there (setting `itl4` to 3 or 10 left it at 101; 300 gave 301). For about 45 iterations the state logic and predrivers of path a move without settling (the predriver outputs by up to 15 V, `on` by 4 V); then within five iterations the node voltages jump to -188 V, 9.4 kV and 0.57 MV, and at those voltages the PSP model of a PMOS in the gate x2 (`xpa.xx2.xpc`) returns NaN residuals. The solution is NaN from then on. ngspice rejects the point and retries with an eighth of the step, thirteen times down to 1.25e-21 s, but every one of the 101 evaluations of every retry already has NaN on all its node voltages, so no step is small enough. This fits the ngspice source as read in a public copy (not checked to be version 45's): after a rejected point the transient loop does not put back the last accepted solution, and the compiled-model load passes that solution vector, now holding the failed iterate, to the model as its terminal voltages, where ngspice's own device models predict theirs from stored states. In the 2.8 V deck the first NaN comes the same way, at 4.7907 us, from NMOS devices of the level shifters (`xus.xleg_en`, `xua1.xout_n`) evaluated at node voltages of 1.4 MV and -53 MV.

So the stop has two parts. The first is a Newton iteration that does not converge within one long step across a regenerating edge (the switch-state gates and predrivers of a path closing its switch, or a level shifter flipping), and diverges. That alone would only cut the step. The second makes it final: the PSP model has no limiting of its terminal voltages, returns NaN at megavolts, and the NaN is carried into every retry. Tighter step control (`trtol` 1, `xtrtol` 3 or 5, a 0.3 ns step) or wire on the logic nets passes particular stops because the step across the edge is shorter and the first Newton iteration converges, which is why the stops come and go with small changes of the path.

The 2.8 V decks of the configuration's run (path in use, `reltol` 1e-4, `xtrtol` 7) were also run directly by ngspice with a 0.3 ns largest step in place of 0.45 ns: tt stopped at 9.515 us instead of 4.79 us, and ss_hot ran through, with 69.80 % PCE, codes 7 and 7, a 2.587 V rail and no reverse charge in 1598 s of CPU (measured by `benches/rect_post.py`). A shorter step moves the stops later without removing them, as the cause above predicts.

On the 2.2 V deck with `reltol` 1e-3 and a 1 ns step, each of these still stopped with the same NaN: 1 fF of wire on each of 21 nets of each path's state logic, window and predrivers at 2.3955 us (path b's x1 gate); the same with 0.3 fF on the inner nodes of each series stack at 2.3956 us (the latch's clock gate); a shunt on every node (`rshunt`) of 1e10 ohm at 1.996 us (a level shifter) and of 1e9 ohm at 2.726 us (another level shifter), in place of 1e12. With the sparse solver in place of KLU it stopped at 2.467 us. So none of them makes the looser settings usable, and the faster run that the CPU budget needs is not in reach by tolerances alone. The workarounds stay as they are (`rshunt`, the latch wire loads, `xtrtol` 7 and the 0.45 ns step): removing any of them would need a run showing that the stop does not return, and with the cause above every removal that lengthens a step across an edge makes it likelier.

Every circuit figure in this section comes from the schematic, in the runs named above; ngspice is version 45 as installed.

## The path without its estimated wire loads

Once the path was drawn, its schematic lost its three estimated wire loads (10 fF on the gate, 2 fF on out2, 5 fF on toff), because it is also the reference that LVS compares the layout with, and the kit's LVS refuses a capacitor that cannot be drawn. On that netlist (commit c6cd17a) the rect runs at 2.2 V peak ran through at tt, ss_hot and ff_hot, but the ss_cold run stopped with a time step too small at 8.827 us, during the search, in `signoff sim signoff/kaolect.toml rect --corner ss_cold --at vpk=2.2` and again, at the same time point, in the sign-off configuration's own run. The stop fits the cause above: nets with less capacitance of their own make the diverging iteration likelier. The same deck with a 0.3 ns largest step ran through (73.63 % PCE, codes 3 and 3, 1746 s of CPU), and so did the tt, ss_hot and ff_hot decks at 0.3 ns, within 0.05 points of their 0.45 ns figures, so the testbench now uses 0.3 ns. At 0.45 ns the 2.8 V deck at ff_hot stopped at 8.03 us in the sign-off configuration's run, and tt draw 5 of the cmp testbench stops at 1.107 us of its light-load sweep.

Every circuit figure in this section comes from the schematic, in the runs named above.
