Mismatch in the whole circuit
=============================

The rect testbench was run with four fixed-seed mismatch draws at tt and at
ss_hot (2.2 V peak, 18 kOhm), on the schematic, outside CI. The configuration
is ``signoff/mismatch/kaolect_mismatch.toml`` and the target is
``make mismatch``, which runs:

.. code-block:: sh

   signoff sim signoff/mismatch/kaolect_mismatch.toml rect --corner tt,ss_hot --out build/mismatch

The figures below come from that command on the present tree (the path with
trim units of a quarter of m1, a four-unit bias diode and the split copy of
m1), with up to four other simulations on the machine; each run is
measured by ``benches/rect_post.py``. The start-up time is the search's end
(``t_ready_us``).

.. list-table::
   :header-rows: 1

   * - Corner, draw
     - Codes kept (a, b)
     - PCE
     - Reverse charge
     - Rail
     - Start-up
     - Overhead
     - CPU
   * - tt, 1
     - stopped at 2.87 us
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure
   * - tt, 1, ``xtrtol`` 5 (see below)
     - 8, 8
     - 70.49 %
     - 0.000 %
     - 2.042 V
     - 11.30 us
     - 29.3 uA
     - 1698 s
   * - tt, 2
     - 9, 8
     - 70.96 %
     - 0.000 %
     - 2.039 V
     - 10.27 us
     - 28.6 uA
     - 1704 s
   * - tt, 3
     - 8, 7
     - 70.03 %
     - 0.000 %
     - 2.038 V
     - 12.04 us
     - 29.4 uA
     - 1674 s
   * - tt, 4
     - 8, 7
     - 69.66 %
     - 0.000 %
     - 2.035 V
     - 10.05 us
     - 29.6 uA
     - 1705 s
   * - ss_hot, 1
     - 6, 6
     - 68.88 %
     - 0.000 %
     - 2.005 V
     - 11.68 us
     - 28.5 uA
     - 1671 s
   * - ss_hot, 2
     - 6, 6
     - 69.04 %
     - 0.000 %
     - 1.997 V
     - 10.06 us
     - 27.9 uA
     - 1657 s
   * - ss_hot, 3
     - 6, 5
     - 68.36 %
     - 0.000 %
     - 1.998 V
     - 12.57 us
     - 29.1 uA
     - 1626 s
   * - ss_hot, 4
     - 6, 6
     - 68.40 %
     - 0.000 %
     - 2.001 V
     - 9.91 us
     - 28.8 uA
     - 1651 s

Seven of the eight draws calibrate and give every figure, each path closing
exactly once a half-cycle with no reverse charge, and the codes kept lie in
the middle of the trim range (5 to 9). The first tt draw stopped with a time
step too small at 2.87 us, during start-up, so it gives no figure; this is
the stop described in the note on the whole-circuit time step, and it stands
on the pending list. The deck of that run, run again directly by ngspice with
the testbench's ``xtrtol`` at 5 in place of 7 (the same draw, seed 1), ran
through and calibrated: codes 8 and 8, PCE 70.49 %, no reverse charge,
vlogic at least 1.147 V during the search and the reset held 1014 ns with
vlogic in range (measured by ``benches/rect_post.py``, 1698 s of CPU with
up to four other simulations on the machine). So every draw that runs calibrates, but the
configuration's own run of draw 1 still gives no figure. Two draws finish their search after the 12 us that the
start-up row allows at the nominal corners: tt draw 3 at 12.04 us and ss_hot
draw 3 at 12.57 us. No row of this configuration judges the start-up, so the
two stand on the pending list.

The spread comes from the power-on release. Read from the same runs' logs
(``t_ref_hi``, ``t_release``, ``t_search`` and ``t_done`` printed by the
testbench), the reference is up within 2.01 to 2.34 us in every draw, and the
search always starts 4.65 to 4.72 us after the release and takes 2.36 us, but
the release itself comes between 2.88 and 5.55 us: 5.03 us in tt draw 3 and
5.55 us in ss_hot draw 3, against 2.88 to 3.24 us in the draws that finish
near 10 us. The release waits for both the rail and vlogic. In ss_hot draw 3
vlogic was above 1.08 V from 4.03 us (``t_hold``), so there the rail
detector and its release timer held the reset 1.5 us longer. In tt draw 3 vlogic rose slowly to
about 1.06 V and reached 1.08 V only at 5.77 us (``t_vlogic``), after the
release: the reset was released with the logic supply under its range and
``reset_hold_ns`` reads 0, and vlogic fell to 1.056 V during the search.
That draw's logic supply is the subject of the note on the logic supply in
mismatch draws, and both cases stand on the pending list (startup_draws,
reset_hold_draws). The settling count of 64 clock cycles
before the search was not shortened to make up for it: in tt draw 4 the rail
enters its 3 % band only 1.79 us before the search starts, and its ratio at
the end of the search is already 0.974.

Draws shared with the cmp testbench
-----------------------------------

The cmp testbench instantiates the paths and the reference in the order of
the whole circuit's top level, so draw k of ``make mismatch`` and draw k of
the cmp configuration at the same corner give these devices the same
mismatch (note on the cmp draws shared with rect). The codes that the
search kept above can so be set beside the zero-current codes of the same
draws at 18 kOhm, from ``signoff sim signoff/kaolect.toml cmp --corner
tt,ss_cold,ss_hot,ff_hot`` on the same netlist (schematic):

.. list-table::
   :header-rows: 1

   * - Corner, draw
     - Codes kept in rect (a, b)
     - Zero-current codes in cmp, 18 kOhm (a, b)
   * - tt, 1 (``xtrtol`` 5)
     - 8, 8
     - 7.94, 8.48
   * - tt, 2
     - 9, 8
     - 8.86, 8.52
   * - tt, 3
     - 8, 7
     - 8.39, 7.75
   * - tt, 4
     - 8, 7
     - 8.54, 8.06
   * - ss_hot, 1
     - 6, 6
     - 5.53, 5.97
   * - ss_hot, 2
     - 6, 6
     - 6.27, 6.14
   * - ss_hot, 3
     - 6, 5
     - 5.82, 5.51
   * - ss_hot, 4
     - 6, 6
     - 6.10, 5.80

Every kept code lies within 1.1 codes of the zero-current code that the cmp
testbench measures for the same path and draw.

