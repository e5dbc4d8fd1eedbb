# Whole circuit on the extracted paths does not start

## Symptom

The whole-circuit configuration simulates both paths on the extraction of the drawn path. With the layout of commit fb44866 the rect testbench (2.2 V peak, 18 kOhm, field on from t = 0 and held, every node from zero) gives no figure at three corners and does not finish at the fourth:

| Corner | Outcome | Rail over the last 4 us |
|---|---|---|
| tt | power-on reset never released, search never ran | 0.883 to 0.942 V |
| ss_cold | power-on reset never released, search never ran | 0.996 to 1.050 V |
| ss_hot | power-on reset never released, search never ran | 0.951 to 1.027 V |
| ff_hot | ngspice had not finished after the testbench's 50 minutes | |

The rail rises through the switches' body diodes and the NMOS pair until the reference's ready enables both paths, then sags and stays near 1 V, under the power-on release of about 1.5 V. With the path's schematic the same testbench started at every corner and calibrated within 9.8 us.

## Cause

The extracted path opens its switch after the current has reversed even at code 0 (note on the drawn path's late opening). Both paths are enabled as soon as the reference is ready, at a rail of 0.6 to 0.8 V, so they take over from the body diodes at the power-on code 0, and each opening returns charge from the rail to the tank. At a rail near 1 V the comparator and driver are slower still, so the reverse charge holds the rail below the power-on release and the search never runs.

Until this configuration simulated the extraction, the rect testbench ran on the path's schematic, which carries no estimated wire loads, so it met the rail, startup and reverse_charge rows that the drawn path fails.

Every figure in this note comes from `signoff sim signoff/kaolect.toml rect --corner CORNER` on the extraction of the layout of commit fb44866, one corner a run.
