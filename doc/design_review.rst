Design review
=============

The plan was reviewed before any circuit existed. Each finding below is kept
with the case that breaks the plan, its severity, the change made, and the run
or test that watches it. Where a figure has no locked row, the table says
whether it is a project row of ``signoff/kaolect.toml`` (limit from the
architecture) or only printed.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An NMOS follower with its body at vss gives at most 0.84 V of logic
       supply at a 1.7 V rail (0.73 V at ss_cold), so no code reaches the
       DACs and the search never ends.
     - blocking
     - PMOS-pass regulator with a one-stage error amplifier at 1.2 V; the
       logic drives kit buffers on vlogic in every bench.
     - ``supply`` bench (locked rows supply_stability, supply_low,
       supply_high); ``rect`` prints vlogic_search_min_v; ``shift`` bench
       flips the level shifter with vlogic at 1.08 V (project row
       shift_flip).
   * - 2
     - After a calibrated turn-off the switch node still lies above the
       turn-on threshold, so the switch closes again into reverse current and
       the latch sees two turn-offs a cycle.
     - blocking
     - Lockout latch in each path, set once the switch has been on for the
       blanking time and re-armed when the input falls below half the rail.
     - ``rect`` prints closures_max and closures_min (project rows
       closures_one and closures_every, one closure in every half-cycle).
   * - 3
     - 3 uA per comparator gives about 8 ns of delay, longer than the
       conduction hump, while 18 uA of steady bias exceeds the current budget.
     - blocking
     - The comparator tail is switched on only in a window that opens when
       the input comes within about 0.6 V of the rail and closes once the
       lockout has caught the turn-off.
     - ``cmp`` prints driver_delay_ns; locked row overhead_current on
       ``rect``.
   * - 4
     - A trim step of 1 ns spans 28 to 43 mV, so only two or three of the
       sixteen codes act.
     - blocking
     - A step of about 7 mV (5.8 to 12.1 mV at tt in the ``cmp`` run on the
       schematic); the
       power-on code is code 0, the earliest turn-off.
     - ``cmp`` prints the threshold at all 16 codes, step_min_mv (project row
       dac_monotone) and step_max_mv; locked rows trim_range_low and
       trim_range_high.
   * - 5
     - The plan's conduction pulse ignored the tuning capacitor in series
       with the rail, so its losses and rail were off by several points.
     - serious
     - Budgets redone on the loaded tank; the behavioural model is to
       integrate the tank cycle by cycle.
     - ``rect`` prints pulse_width_ns and pulse_peak_ma; the model and its
       test against a closed-form conduction angle are not built yet
       (pending).
   * - 6
     - A turn-on aimed at zero error closes early at ff_hot and with
       mismatch, and an early closure counts as reverse charge.
     - serious
     - The DAC acts only while the switch is on, so the turn-on threshold is
       the bare pair, aimed late.
     - ``cmp`` prints ton_error_min_ns (project row turn_on_late, never
       early); ``rect`` splits reverse charge into qrev_on_pct and
       qrev_off_pct.
   * - 7
     - Bias drawn from vout and the off switch's junction current would make
       the overhead current read low and the reverse charge read high.
     - serious
     - Every rail current but the switch sources and wells returns through
       vdd; reverse charge is counted only while that switch's gate is on.
     - Tests of the charge measurement (a pulse with a known reverse tail, a
       DC offset of each sign, a capacitive sine on an off switch);
       ``rect`` prints i_between_ua.
   * - 8
     - A power-on release at 1.7 V lies above the rail at 2.0 V peak and
       ss_hot, so the logic could stay in reset.
     - serious
     - Release at about 1.5 V rising and 1.4 V falling from a PTAT and CTAT
       threshold.
     - ``por`` bench with slow ramps both ways (project rows por_rise,
       below 1.6 V, and por_fall, above 1.35 V).
   * - 9
     - The CI estimate left out the model and supply benches.
     - minor
     - Budget recounted.
     - ``rect`` prints its own CPU time (cpu_s, printed); the excess over
       15 minutes is on the pending list.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With a late reference or a fast rail, the power-on release comes
       while the logic supply is still rising, so the flops never see a
       reset.
     - serious
     - The power-on detector also waits until vlogic has been above about
       1.0 V for several hundred nanoseconds.
     - ``rect`` prints reset_hold_ns, the time reset is held with vlogic
       already above 1.08 V (project row reset_hold, at least two clock
       periods); ``por`` prints release_delay_ns.
   * - 2
     - A turn-off threshold larger than the rise of the switch voltage just
       after closure reopens the switch at once, and the lockout keeps it
       open for the rest of the half-cycle.
     - serious
     - The turn-off decision is blanked after closure (minimum on-time).
       With 2 ns of blanking, the ``cmp`` run at tt (schematic) showed the four earliest
       codes of path a deciding inside it, and a whole-circuit run at tt kept
       a code on side a that opened its switch at the end of the blanking
       time, so the case is real. The blanking now lasts about 3.5 ns, past
       the middle of the hump where the switch voltage peaks, and a closure
       also needs the input within about 0.6 V of the rail.
     - ``cmp`` prints blanked_codes and leaves those codes out of its step
       and delay figures; ``rect`` prints pulse_width_ns and closures; the
       model with turn-on error and the blanking, and the worst ``cmp``
       draw in the whole circuit, are not built yet (pending).
