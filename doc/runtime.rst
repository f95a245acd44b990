Run time
========

CI must finish within 30 minutes on 8 cores and within 180 core-minutes with the faults, so that a
machine with two cores still finishes well inside the 120-minute limit. The architecture gives each
bench a budget for all its runs, and this note keeps each bench's measured cost against it. You see the
wall and CPU time of every stage at the end of ``make test``.

Measured cost
-------------

The figures below come from the sign-off run of commit eb1bedc in a clean clone on this machine (8 cores),
as CI runs it. A bench's cost is the sum over its runs of each run's span, from the first file that the
run wrote to the last, with one ngspice thread a run. Note that the CPU time of one run moves by 15 to
40 % with the machine's load (the same settling deck took 275 s beside other runs and 311 s in a bench
run), so a figure near its budget can land on either side of it. The run of commit cc77d32 before it, on the
same circuits, took 119.3 core-minutes and 22.7 minutes in all, with the loop bench at 32.6 core-minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Budget, core-min
     - Measured, core-min
     - Note
   * - ``vco``
     - 3
     - 6
     - 6.6
     - every band at seven tune points in one transient a corner, then ``vco_post.py``
   * - ``vco_startup``
     - 1
     - 1
     - 0.1
     -
   * - ``drift``
     - 3
     - 6
     - 5.3
     - both temperature ends in one deck a corner, then ``drift_post.py``
   * - ``fmon``
     - 3
     - 3
     - 1.8
     -
   * - ``bias``, ``pfd_cp`` (and ``coil``, ``div2``, ``mmd``, ``lpf3``)
     - 6
     - 10
     - 12.4
     - over: ``pfd_cp`` 10.3, ``bias`` 2.2; the other four hold no row, and sign-off does not run them
   * - ``window``
     - 3
     - 15
     - 14.3
     - 4.3 to 5.0 a corner after the cuts in the window's failure note
   * - ``duty``
     - 60
     - 10
     - 9.2
     -
   * - ``model``
     - 3
     - 15
     - 21.3
     - over: the fits, the lock and spreading run, two drift runs, three jitter runs and the noise budget
   * - ``loop``
     - 3
     - 30
     - 38.8
     - over: 744, 758 and 816 s of CPU at tt, ss_hot and ff_cold, as the bench prints them
   * - ``logic``, ``reset``
     - 2
     - 20 with the flow
     - 6.7
     - the flow is not built yet
   * - faults
     - 4 with one corner each, the model row's three
     - 25
     - 18.1
     - ``fault-circuit-model`` 11.5 (the model bench stops after the lock run when the loop never locks), ``fault-logic`` 6.6
   * - **all of CI**
     -
     - **180**
     - **137.1**
     - 25.7 minutes of wall time; the ``signoff`` stage took 134.4 core-minutes of it

The monitor bench and the drawn blocks' configurations are not built yet, and they hold 30 core-minutes of
the budget between them.

Benches over their budget
-------------------------

Three benches run over their budget, and CI as a whole stays within its own.

- The ``loop`` bench runs ten reference cycles on transistors (296 to 326 s in the sign-off run above) and
  the settling run in the model's deck with the transistor bias, detector, pump and filter (312 to 351 s
  for 2.5 µs). Both are set by what they must show, which is ten comparisons and lock from the lock detector's
  first 256-period run with 64 settled periods after it. A larger time step in the ten-cycle run was
  measured and rejected, because at 40 steps a tank cycle the tank runs about 500 ppm slow. The loop's
  failure note keeps every variant that was measured.
- The ``model`` bench spends about 165 s on the oscillator fits at three temperatures, 50 s on the lock
  and spreading run (47 µs), 50 s on the two drift runs and about 100 s on the noise budget.
- The ``pfd_cp`` bench prints the current at every code and Icp·R1 at both temperature ends at the
  corner's process, about 3.3 minutes a corner.

Transistor loop
---------------

The whole loop in transistors holds about 400 PSP transistors (the datasheet's block table counts them),
and it runs at 5 ps steps to resolve the 4 GHz tank with 50 steps a cycle. The ten-cycle run costs 3.8 to
4.0 s of CPU a simulated nanosecond in the sign-off run above, so the 2 to 3 µs that the loop needs to settle would take about three
hours a corner. The
``loop`` bench therefore uses the specification's two-run form at every corner.

1. The oscillator and the blocks are fitted to their transistors at the corner, and the band and pump
   code are chosen as calibration would choose them.
2. Ten reference cycles run on transistors alone, every block of ``analog/pll.spice`` with the logic
   co-simulated, started in lock with the reference 0.5 ns ahead of a divider edge. The bench prints
   ``count_errors``, ``correction_ok`` and ``power_mw``.
3. The settling run keeps the bias, detector, pump and filter in transistors around the fitted oscillator
   and dividers, with the whole logic co-simulated, and the model runs the same phase step with its own
   detector, pump and bias. The bench prints ``freq_error_ppm``, ``vtune_v``, ``lock_held`` and
   ``step_error_pct``.

Longer runs
-----------

The make targets ``transistor-loop``, ``tuning`` and ``phase-noise`` run single benches at tt, outside CI.
They take about 11, 2 and 8 minutes of one core, and their results are the plots in ``doc/`` and the
figures of the sign-off run above.
