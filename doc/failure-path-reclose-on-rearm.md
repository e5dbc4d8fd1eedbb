# Switch closed again while its input fell

## Symptom

In the cmp testbench at tt (schematic, `signoff sim signoff/kaolect.toml cmp --corner tt`), path a closed its switch for 3 ns while its input was near 0.2 V, 50 ns after its own conduction hump. The rail was shorted to the falling input through the switch until the blanking time ran out, so charge ran back from the rail every cycle.

## Cause

After turn-off the window closes and the comparator runs on its 100 nA idle tail. Its decision node c was still high from the last hump, because out2 recharges slowly from the idle current. The lockout re-arms when the input falls below half the rail, and at that moment c had not yet fallen. With the lockout clear and c high, the switch state logic saw a valid closure. Whether c or the re-arm came first depended on the bias, so an earlier run at the same corner had not shown it.

## Fix

A closure now needs vhigh as well as a clear lockout (`held = lock or not vhigh`), so the switch can close only while its input is within about 0.6 V of the rail. vhigh rises long before the rail crossing, so the turn-on time is unchanged. The same cmp run no longer shows a closure outside the rail crossing, and the earliest turn-on stays 2.66 ns after the crossing.
