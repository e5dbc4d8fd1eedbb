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

Not run yet. The drawn path's extraction opens its switch too late for the
whole circuit (note on the drawn path's late opening), so these runs wait for a
drawn path that meets its own trim range. At 2.2 V peak, one whole-circuit run
with an earlier drawn version extracted gave 54.22 % PCE at tt.

Runs of the path's schematic at 2.8 V peak, made by the sign-off configuration,
are in the sign-off report; the earlier stops with a time step too small are in
the note on the whole-circuit time-step stops.
