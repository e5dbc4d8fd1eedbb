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
     - A step of a quarter of m1's current, which the spread over corners
       and draws needs: 24 to 37 mV at the nominal draws of the four
       corners (``cmp``, schematic), about 1 ns at the 25 to 32 mV/ns
       turn-off slew of the whole circuit, so the resolution this finding
       asked for is given up to cover the range; the zero-current codes lie
       between 2.8 and 12.3 over the 52 ``cmp`` runs, and the whole circuit
       keeps codes 6 to 10 with no reverse charge at every corner. The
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
       and delay figures; ``rect`` prints pulse_width_ns and closures. The
       cmp draws share their mismatch with rect's, and the draw with the
       most codes inside the blanking (ff_hot draw 2), the one with the
       lowest code and the one without a figure ran in the whole circuit:
       each closes once a half-cycle with no reverse charge (note on the
       cmp draws shared with rect). The model with turn-on error and the
       blanking is not built yet (pending).

Findings on the first cut
-------------------------

The first cut was measured on the schematic, over corners and mismatch, and
read netlist by netlist. Findings 10 to 16 come from those runs, and 17 to 21
from a reading of the revised plan. The state of each is given by the runs of
the current netlist named in the README's results; a row still open stands in
``signoff/pending`` with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Overhead 35.2 uA at tt against 24 uA; each path drew 16 uA, most of
       it crossover in the driver and in gates on the slowly moving input,
       and 2 uA in the DAC's fixed units.
     - blocking
     - Break-before-make last driver stage from two skewed predrivers;
       window detector and blanking delay with current-limited pull-downs;
       no fixed DAC current, the fixed part of the turn-off threshold comes
       from the out2 mirror ratio (half of m2's current while on); short
       DAC units.
     - locked row overhead_current (``rect`` at tt, not met: 28.9 uA); the
       README's current per gate comes from a path testbench with a sense
       source on every instance's supply, and the attempts to cut it
       further are in the note on the overhead current.
   * - 11
     - The switch closed 2.6 ns after the rail crossing, when the hump had
       already reached its peak, so the code-to-time map had a cliff at the
       end of the blanking.
     - blocking
     - Turn-on threshold about 120 mV below the rail from a 15 kOhm kit
       resistor in the sources of m1 and m3, shorted while the switch is
       on; the attempts that failed are kept in the note on the turn-on
       offset.
     - project rows turn_on_late (``cmp``, every corner and draw, 18 and
       180 kOhm humps) and turn_on_prompt (``cmp`` at tt, 18 kOhm, at most
       1.0 ns).
   * - 12
     - Side a was searched while side b sat at code 0 and while the rail
       was still rising.
     - blocking
     - The search interleaves a3 b3 a2 b2 a1 b1 a0 b0 and starts after a
       settling count sized from the rail's settling at the slowest corner.
     - ``rect`` prints the rail at the start and the end of the search over
       its final value, and each side's peak current and conduction time.
   * - 13
     - Threshold sigma near 25 mV from a 2u/0.4u pair and a weak-inversion
       mirror; no 4-bit range could hold the spread.
     - blocking
     - Pair and rail-side copy at 4u/0.5u, strong-inversion NMOS mirror at
       L = 1u, every mirror of the bias at L = 2u in 0.5u fingers, fed by a
       bias diode of four units, since one unit's mismatch set the tail
       current and with it most of the spread (note on the trim range at
       the ss corners).
     - locked rows trim_range_low and trim_range_high, stretch row
       threshold_before_trim (``cmp``, 12 draws, 4 corners).
   * - 14
     - The ``cmp`` field was scaled by 2.0 to 2.35 at the non-typical
       corners from the unloaded coil, so its humps were twice the whole
       circuit's.
     - serious
     - The field comes from the corner's tank capacitance and the loaded
       input resistance, in a testbench with rect_nmos, the coil and the
       rail as in the whole circuit.
     - ``cmp`` and ``rect`` both print the peak current and the turn-off
       slew of each side.
   * - 15
     - The peak detector drooped with 5 us, and the servo started at 8 us
       from 90% of the typical field, so two corners gave no figure and one
       read a late start-up.
     - serious
     - Start field per corner within 3% of the steady one, held through
       start-up and the search; afterwards a detector that follows a
       falling peak and a servo that moves both ways.
     - ``rect`` prints field_ratio and vin_pk_v, and fails when the peak is
       off vpk by more than 1%.
   * - 16
     - 2.8 V runs stopped with a time step too small, one tt run took 40
       minutes of CPU, and toff_error_ns was an extrapolation.
     - serious
     - The failing deck was cut down. The stop stays with the logic
       replaced by fixed codes, with the testbench's behavioural sources
       off and with ideal resistors. A probe of each compiled model's
       evaluation (``make nanprobe``) then showed the cause: a Newton
       iteration across a regenerating edge diverges within one long step
       to megavolts, where the PSP model returns NaN, and every retry at a
       smaller step starts from that NaN. Runs of the redesigned path at
       reltol 1e-4 and a 0.45 ns step run through at 2.2 V; with the path
       whose trim range covers the corners, every 2.8 V run stops again
       (pending list). toff_error_ns is measured from the switch opening
       to the input's next peak (early) or from the current zero to the
       opening (late).
     - ``rect`` prints cpu_s; tests of the turn-off measurement with known
       answers of both signs.
   * - 17
     - A turn-on offset sized for 18 kOhm fires ahead of the crossing at
       180 kOhm.
     - blocking
     - The offset is sized with both loads in the path testbench; the
       comparator's own delay grows at the lighter load's slower slope.
     - project row turn_on_late over 18 and 180 kOhm humps.
   * - 18
     - Halving the comparator current to meet the budget would double its
       share of the delay.
     - blocking
     - The comparator keeps a 4 uA tail while the window is open; the
       savings come from the driver, the window and the DAC.
     - locked row overhead_current; ``cmp`` prints the decision-to-gate
       delay.
   * - 19
     - The latch's own offset is not trimmed.
     - serious
     - Already handled by the 4u/2u latch pair.
     - ``latch`` prints offset_mv; the model's draws are not built yet
       (pending).
   * - 20
     - A servo acting during start-up hides the real start-up, and a short
       settling count starts the search with the rail low.
     - serious
     - Field fixed through start-up and the search, servo only afterwards;
       settling count sized from the slowest corner.
     - ``rect`` prints field_ratio and the rail at the search's start and
       end.
   * - 21
     - A weak-inversion trim step follows absolute temperature, and a
       resistor carrying the reference current moves a fixed part by -16
       to +21 mV over temperature.
     - serious
     - The step is a ratio of PMOS mirrors of m1's current and the fixed
       part of the turn-off threshold is a mirror ratio; only the turn-on
       offset rides on the reference current in a kit resistor. Currents
       from vref over a kit resistor are not built.
     - locked rows trim_range_low and trim_range_high at ss_cold and ss_hot.

Findings of the review of the corners-and-mismatch landing
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The turn-off error read 0.0 ns for every opening between the coil
       current's reversal and the switch current's zero; at tt the kept
       code opened the switch with 42 % of its peak current still flowing.
     - serious
     - ``toff_error_ns`` is measured on the switch current itself: an
       early opening reads minus the current at the opening over its slope
       in the last nanosecond, a late one the time since the current's
       zero. rect prints the current at the opening in uA and as a share
       of the peak. Moving the latch's sampling instant is not decided yet.
     - ``tests/test_rectmeasure.py`` (both signs, a factor of 2 in the
       slope, both orders, a missing trace); ``rect`` at four corners.
   * - 23
     - The ref bench compared the reference with a nodeset copy of itself,
       so a wrong operating point or a start-up leg left partly on read
       started.
     - serious
     - iref is checked against Vt ln 8 over the kit resistor at the corner
       within 1.05 to 1.20 of it, and the start-up leg's current must be
       under 1 % of iref at the end of the ramp.
     - ``ref`` at four corners (locked row reference_self_start); the
       startup_leg_open fault.
   * - 24
     - vref spreads by 19 to 29 mV over mismatch, so vlogic leaves its
       window in 25 of 48 draws.
     - serious
     - Not repaired here; the logic supply is redesigned after the
       specification is built.
     - supply_draws_low and supply_draws_high (pending).
   * - 25
     - The logic supply's phase margin holds only with its divider's bn on
       vlogic.
     - serious
     - To be repaired when the logic supply is drawn.
     - ``supply`` bench.
   * - 26
     - The dac fault gave no value at ff_hot, and once the path is drawn a
       patch of its schematic alone changes nothing that is extracted.
     - serious
     - The fault patches ``ip/path.spice`` and ``layout/path.py`` together,
       is rebuilt by ``make layout`` and is aimed at the turnoff testbench
       of the drawn path.
     - ``faults`` of ``signoff/path.toml``.
   * - 27
     - The cmp bench voided a whole draw when a code far from the
       zero-current code lifted the input out of its band (ss_cold draw 9).
     - serious
     - The band is judged on the codes that set each figure.
     - trim_range_low and trim_range_high over 48 draws.
   * - 28
     - The search started 2.2 to 4.4 us after the rail was within 3 %, and
       start-up ended at up to 11.46 us.
     - serious
     - Settling count of 40 cycles in place of 64; rect prints
       t_rail_band_us beside t_search_us.
     - locked row startup; ``rect`` at four corners.
   * - 29
     - Whole-circuit runs stopped with the NaN time step inside the input
       range.
     - serious
     - A target runs rect at 2.0 and 2.8 V peak at the four corners with
       the drawn paths extracted.
     - ``make inputrange``, recorded in ``doc/inputrange.rst``.
   * - 30
     - On both drawn paths extracted the circuit stayed at code 0 with
       reverse current and the rail near 1 V at tt, ss_cold and ss_hot.
     - blocking
     - Path redrawn; tail 6 uA, wider decision chain.
     - rows rail, startup, reverse_charge; ``make ramp``.
