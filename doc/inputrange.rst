Input range
===========

``make inputrange`` runs the whole circuit (``rect``) at 2.0 and 2.8 V peak,
18 kOhm, at the four corners, with the drawn paths extracted, through
``signoff/inputrange/kaolect_inputrange.toml``:

.. code-block:: sh

   signoff sim signoff/inputrange/kaolect_inputrange.toml rect --corner tt,ss_cold,ss_hot,ff_hot --at vpk=2.0 --out build/inputrange_2v0
   signoff sim signoff/inputrange/kaolect_inputrange.toml rect --corner tt,ss_cold,ss_hot,ff_hot --at vpk=2.8 --out build/inputrange_2v8

Results
-------

``make inputrange`` has not been run on the present layout. The sign-off
configuration runs the 2.8 V corners itself on the extracted paths: the runs
at tt, ss_cold and ff_hot stop with a time step too small after their search
has finished (at 10.10, 13.06 and 12.12 us), and ss_hot gives 57.62 % PCE with
a 2.547 V rail and no reverse charge. The 2.0 V corners have not been run on
the extracted paths. The stops are described in the note on the whole-circuit
time-step stops.
