# vlogic driven above its range by the reference at start-up

## Symptom

The supply testbench reported `vlogic_max_v` of 1.41 to 1.55 V at the four corners, against 1.32 V. The peak came 0.5 us after the rail reached 1.8 V on the 2 us start-up ramp. With a stand-in reference whose vref rises without overshoot, the same regulator peaked at 1.23 to 1.24 V at tt, ss_cold and ff_hot.

## Cause

While the start-up leg of bias_ref pulls vbp, every pmos mirror carries the start-up current as well as the reference current, and xmp_vref drove vref to 1.38 V at tt (1.63 us into the supply testbench). vref then returned to 0.6 V over about 1.5 us. The regulator follows vref, as it should, to twice that value. Its pass device can only source current, so vlogic then falls through the 240 nA divider alone, about 12 mV/us, and was still near 1.42 V 6 us later. A slower rail gives less overshoot: 1.35 V peak on a 5 us ramp and 1.25 V on a 20 us ramp.

Note that ready rises about 0.15 us after the start-up leg releases on the 2 us ramp, because the overshooting current charges the ready delay capacitor faster. The current is then still well above its final value (122% at 2.0 us at tt), so a release at ready with no filter would pass most of the overshoot on to vlogic.

## Fix

The mirror output that sets vref now drives an internal node, vref_raw, and reaches the port through a series switch (xmn_pass, gated by ready). While ready is low, xmn_hold (gated by idle) holds vref at vss. The switch is there because shorting vref_raw to vss would load the tap, pull vgs down and turn the start-up leg on again. After release, xc_filter (150 fF) charges from vref_raw, whose source resistance is about 2.5 Mohm, so vref rises once with a time constant of about 0.4 us, slower than the remaining settling of the reference current. Neither device carries DC current, so vref keeps its final value and temperature behaviour. The leakage of xmn_hold moves vref by 1.5 uV at ff_hot (operating point, scratch deck).

With the start-up overshoot gone, the supply testbench exposed a second peak on the rail step to 2.8 V at the ss corners, which was hidden below the first. It is described in "vref lifted by rail ramps", and bias_ref also carries the compensation described there.

In a scratch copy of the supply testbench with the final bias_ref, vref rises without overshoot at all four corners, and vlogic passes 1.08 V at 2.6 us (tt), 3.1 us (ss_cold), 2.6 us (ss_hot) and 2.9 us (ff_hot) from the start of the rail ramp. Before the change it passed 1.08 V at about 1.9 us at tt, on its way to the overshoot. The highest vlogic in the first 8 us is 1.17 to 1.29 V, which is the settled value at the rail levels of that window.

## Results

Schematic, `signoff sim` of the supply and ref testbenches at each corner.

| Corner | vlogic_min_v | vlogic_max_v | phase_margin_deg | started | iref_ready_pct | ready_us |
|---|---|---|---|---|---|---|
| tt | 1.141 | 1.259 | 76.1 | 1 | 109.2 | 10.40 |
| ss_cold | 1.117 | 1.312 | 80.2 | 1 | 108.1 | 11.37 |
| ss_hot | 1.193 | 1.316 | 75.7 | 1 | 105.7 | 9.96 |
| ff_hot | 1.093 | 1.201 | 61.4 | 1 | 100.9 | 9.12 |

Before the change, the same runs at tt gave `vlogic_max_v` 1.550 V, `vlogic_min_v` 1.131 V and `iref_ready_pct` 108.0. The lowest vlogic at ff_hot rose from 1.081 to 1.093 V, because the first 15 uA load step at 1.45 V no longer starts from an overshoot with the pass gate at the rail. vref at the end of the ref testbench is 0.601, 0.628, 0.629 and 0.572 V, within the spread given in "vref from a vgs and a ptat drop". `iref_ready_pct` at tt reads 109.2 against 108.0 before, for the reason given in "vref lifted by rail ramps".
