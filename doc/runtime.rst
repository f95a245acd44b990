Run time of the transistor loop
===============================

The whole loop in transistors holds about 280 PSP transistors and 30 rppd resistors. On this machine one PSP evaluation takes about
10 µs (a 61-stage ring of 122 devices took 13.5 s of load time for 10,700 Newton iterations), and the loop
runs at 5 ps steps to resolve the 4 GHz tank with 50 steps a cycle.

Measured cost
-------------

The figures are the wall-clock times of single ngspice runs with one thread, from the ``loop`` bench.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Simulated time
     - Run time
     - Cost
   * - whole loop, held (``free_run``)
     - tt
     - 25 ns
     - 90 s
     - 3.6 s/ns
   * - whole loop, released (``closed``)
     - tt
     - 79 ns
     - 297 s
     - 3.8 s/ns
   * - whole loop, held (``free_run``)
     - ss_hot
     - 25 ns
     - 106 s
     - 4.2 s/ns
   * - whole loop, released (``closed``)
     - ss_hot
     - 82 ns
     - 281 s
     - 3.4 s/ns

At ss_hot, 100 ns of the whole loop therefore takes about 6 minutes, and the 3 µs that the loop needs to
settle from a 0.5 ns phase error would take about 3 hours a corner. That is far beyond the 30 minutes that
the specification allows for one corner.

What runs instead
-----------------

The ``loop`` bench uses the specification's two-run form at every corner, and each figure it prints names
its run.

1. The oscillator is fitted to its transistors at the corner (the ``fit_*`` runs, about 5 s each), with the
   bias block, the CML divider and the clock buffer as its loads. The band nearest 4.000 GHz at 0.57 V is
   chosen, its tuning curve is fitted over 0.30–0.85 V, and the pump code is set so that Icp·Kvco matches
   the filter's design value, as calibration will.
2. Ten reference cycles run on transistors alone, every block of ``analog/pll.spice`` with the modulator
   co-simulated. The run is started in lock: hold presets vtune to vset, and the reference is placed
   0.5 ns ahead of a divider edge found in a held run. The bench prints ``count_errors`` (divider periods
   whose core-clock count differs from the modulator's word), ``correction_ok`` (the pump moved the
   oscillator's frequency in the direction that removes the starting error) and ``power_mw``.
3. The settling run keeps the detector, pump, filter and bias in transistors and replaces the oscillator and
   both dividers by the fitted Verilog-A oscillator and the phase-domain divider, with the divider delay
   measured in step 2. It runs 3 µs and prints ``freq_error_ppm`` over the last 64 reference cycles,
   ``vtune_v`` and ``settle_us``. At tt it takes about 12 minutes.

The whole bench takes 22 to 27 minutes a corner, and signoff runs the three corners in parallel. In the
sign-off run of this commit the whole ``signoff run`` took 27 minutes, and CI's ``make test`` about 29.
