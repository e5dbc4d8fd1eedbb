Mismatch in the whole circuit
=============================

The rect testbench was run with four fixed-seed mismatch draws at tt and at
ss_hot (2.2 V peak, 18 kOhm), on the schematic, outside CI. The configuration
is ``signoff/mismatch/kaolect_mismatch.toml`` and the target is
``make mismatch``, which runs:

.. code-block:: sh

   signoff sim signoff/mismatch/kaolect_mismatch.toml rect --corner tt,ss_hot --out build/mismatch

The figures below come from the decks that this command writes, each run by
ngspice in its own folder with seven other simulations on the machine and
measured by ``benches/rect_post.py``, since a run takes longer than the
testbench's time-out when eight run at once.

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
     - stopped at 13.31 us
     - no figure
     - no figure
     - no figure
     - search done at 10.27 us
     - no figure
     - 2104 s
   * - tt, 2
     - 6, 6
     - 69.63 %
     - 0.000 %
     - 2.042 V
     - 9.98 us
     - 31.9 uA
     - 2271 s
   * - tt, 3
     - 5, 3
     - 70.86 %
     - 0.000 %
     - 2.041 V
     - 10.71 us
     - 29.7 uA
     - 2331 s
   * - tt, 4
     - 5, 6
     - 71.09 %
     - 0.000 %
     - 2.045 V
     - 10.12 us
     - 29.6 uA
     - 2268 s
   * - ss_hot, 1
     - 0, 1
     - 67.96 %
     - 0.000 %
     - 2.000 V
     - 10.21 us
     - 30.2 uA
     - 2229 s
   * - ss_hot, 2
     - 2, 2
     - 68.22 %
     - 0.000 %
     - 2.001 V
     - 10.06 us
     - 29.8 uA
     - 2218 s
   * - ss_hot, 3
     - 0, 0
     - 69.16 %
     - 0.000 %
     - 2.001 V
     - 10.95 us
     - 28.3 uA
     - 2239 s
   * - ss_hot, 4
     - 0, 2
     - 69.23 %
     - 0.000 %
     - 2.005 V
     - 10.14 us
     - 28.4 uA
     - 2245 s

Seven of the eight draws calibrate and give every figure. The first tt draw
finished its search at 10.27 us and then stopped with a time step too small
at 13.31 us, inside the measurement window, so it gives no steady-state
figure. This is the stop described in the note on the whole-circuit time
step, and it stands on the pending list.

At ss_hot the codes kept lie at 0 to 2 in every draw, at the early end of the
trim range, as at the nominal ss corners. The cmp testbench shows the same
(zero-current code 0.28 at ss_hot, nominal draw). Each path in every draw
closes exactly once a half-cycle and none conducts in reverse.
