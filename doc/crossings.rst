Crossings
=========

The locked corners hold process, passives and temperature together (ss with
wcs passives, ff with bcs). The crossings below are the cases that the
specification's ranges allow and the locked corners leave out. Each block's
shortest testbench runs once at each of them, on the schematic, outside CI.
The configuration is ``signoff/crossings/kaolect_crossings.toml`` and the
target is ``make crossings``, which runs:

.. code-block:: sh

   signoff sim signoff/crossings/kaolect_crossings.toml ref supply por latch \
       --corner slow_cold,fast_hot_low,ss_bcs,ff_wcs --samples 0 --out build/crossings
   signoff sim signoff/crossings/kaolect_crossings.toml cmp \
       --corner slow_cold,fast_hot_2v0,ss_bcs,ff_wcs --samples 0 --out build/crossings_cmp
   signoff sim signoff/crossings/kaolect_crossings.toml shift \
       --corner slow_cold,ss_bcs,ff_wcs --out build/crossings_shift

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Passives
     - Temperature
     - Rail
   * - slow_cold
     - ss
     - wcs
     - -20 C
     - 1.8 V
   * - fast_hot_low
     - ff
     - bcs
     - 85 C
     - 1.75 V, input 2.0 V peak
   * - ss_bcs
     - ss
     - bcs
     - 27 C
     - 1.8 V
   * - ff_wcs
     - ff
     - wcs
     - 27 C
     - 1.8 V

The rail of fast_hot_low is set below the rail that a 2.0 V peak was estimated
to give at ss_hot with 18 kOhm. The estimate takes the rail 0.2 V under the
input peak, as the whole circuit gives at 2.2 V; no whole-circuit run at 2.0 V
has been made. The shift testbench sets its own rails (1.45 and 2.8 V), so it
does not run at fast_hot_low. The cmp testbench makes its rail from the coil,
as the whole circuit does, so it takes the 2.0 V peak of fast_hot_low but no
rail of its own: it runs at fast_hot_2v0, the same crossing with the rail
setting left at 1.8 V, which the testbench does not use.

Results
-------

Figures from the runs above on the present tree (schematic). Limits are those of the locked or
project rows that judge the same figure at the locked corners.

.. list-table::
   :header-rows: 1

   * - Testbench, figure (limit)
     - slow_cold
     - fast_hot_low
     - ss_bcs
     - ff_wcs
   * - ref, started (1)
     - 1
     - 1
     - 1
     - 1
   * - supply, vlogic_min_v (at least 1.08 V)
     - 1.118
     - 1.093
     - 1.184
     - 1.083
   * - supply, vlogic_max_v (at most 1.32 V)
     - 1.312
     - 1.202
     - 1.309
     - 1.195
   * - supply, phase_margin_deg (at least 45)
     - 80.2
     - 61.6
     - 75.1
     - 76.0
   * - por, rise_v (at most 1.6 V)
     - 1.546
     - 1.444
     - 1.581
     - 1.402
   * - por, fall_v (at least 1.35 V)
     - 1.448
     - 1.366
     - 1.499
     - **1.310**
   * - shift, flip_ok and slicer_stops (1)
     - 1, 1
     - not run
     - 1, 1
     - 1, 1
   * - latch, decisions_ok (1)
     - 1
     - 1
     - 1
     - 1

The power-on detector's falling threshold misses its row at ff_wcs, where
ff devices with wcs resistors put the falling trip 40 mV under the 1.35 V
floor. The case is listed in ``signoff/pending`` (key
crossing_por_ff_wcs) and the detector is not mended yet. The supply's lowest
vlogic at ff_wcs meets its row by 3 mV.

The cmp testbench (nominal draw, both paths, 18 and 180 kOhm) gives:

.. list-table::
   :header-rows: 1

   * - cmp figure (limit)
     - slow_cold
     - fast_hot_2v0
     - ss_bcs
     - ff_wcs
   * - zero-current code, 18 / 180 kOhm (1 to 14 over the draws)
     - 5.63 / 9.13
     - 9.42 / 11.09
     - 7.10 / 9.83
     - no figure
   * - step_min_mv (above 0)
     - 24.07
     - 35.36
     - 27.54
     - no figure
   * - ton_error_min_ns (at least 0)
     - 1.73
     - 1.51
     - 1.75
     - no figure
   * - ton_error_max_ns (printed; 1.0 ns at tt)
     - 2.35
     - 2.35
     - 2.47
     - no figure

slow_cold repeats the locked ss_cold corner and gives its figures. At ff_wcs
the run stops without figures: the mean input peak over the 18 kOhm sweep is
2.224 V, outside the 1 % band about 2.2 V, so the testbench's peak servo does
not hold the tank that ff devices and wcs capacitors give. The case is listed
in ``signoff/pending`` (key crossing_cmp). The mismatch draws are not run at
the crossings.
