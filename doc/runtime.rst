Run time
========

CI must finish within 30 minutes on 8 cores and within 180 core-minutes with the faults, so that a
machine with two cores still finishes well inside the 120-minute limit. The architecture gives each
bench a budget for all its runs, and this note keeps each bench's measured cost against it. You see the
wall and CPU time of every stage at the end of ``make test``.

Measured cost
-------------

The figures below come from the sign-off run of commit 2d2d67a in a clean clone on this machine (8 cores),
as CI runs it. A bench's cost is the sum over its runs of each run's span, from the first file that the
run wrote to the last, with one ngspice thread a run. Note that the CPU time of one run moves by 15 to
40 % with the machine's load, so a figure near its budget can land on either side of it. The run of commit
eb1bedc before the layout, on schematics, took 137.1 core-minutes and 25.7 minutes in all. The run of
1fc995b after it, with the same circuits and the same row figures, took 136.1 core-minutes and 24.7 minutes,
with the loop bench at 38.7, the model bench at 23.0, vco at 7.1, drift at 7.2 and the window at 13.5
core-minutes.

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
     - 7.8
     - over: every band at seven tune points in one transient a corner, now with the divider's merged extraction on the tank (5.7 with the 30 µm gate load it replaced)
   * - ``vco_startup``
     - 1
     - 1
     - 0.2
     -
   * - ``drift``
     - 3
     - 6
     - 8.2
     - over: both temperature ends in one deck a corner, with the divider on the tank
   * - ``fmon``
     - 3
     - 3
     - 1.9
     -
   * - ``bias``, ``pfd_cp`` (and ``coil``, ``div2``, ``mmd``, ``lpf3``)
     - 6
     - 10
     - 11.9
     - over: ``pfd_cp`` 9.4, ``bias`` 2.5; the other four hold no row, and sign-off does not run them
   * - ``window``
     - 3
     - 15
     - 16.1
     - over: the divider bench and the second swing run of the pair were added for R14
   * - ``duty``
     - 60
     - 10
     - 3.8
     - four cycles from 4.5 ns at a 5 ps step
   * - ``model``
     - 3
     - 15
     - 26.5
     - over: the fits, the lock and spreading run, two drift runs, three jitter runs and the noise budget
   * - ``loop``
     - 3
     - 30
     - 45.1
     - over: 895, 854 and 905 s of CPU at tt, ss_hot and ff_cold, as the bench prints them
   * - ``logic``, ``reset``
     - 2
     - 20 with the flow
     - 7.5
     - the flow is not built yet
   * - ``div2``, ``clkbuf`` (drawn, their own configurations)
     - 63
     - 15
     - 7.1
     - the two configurations' stages with DRC, LVS and extraction; the benches alone took 1.1 and 5.3
   * - faults
     - 4 with one corner each, the model row's three
     - 25
     - about 15
     - ``fault-circuit-model`` and ``fault-logic`` in the loop configuration's stage (its CPU time less its
       benches'), ``fault-layout`` 4 s of wall time in the divider's
   * - **all of CI**
     -
     - **180**
     - **153.8**
     - 28.3 minutes of wall time; the loop configuration's stage took 144.0 core-minutes of it

The monitor bench is not built yet, and it holds 15 core-minutes of the budget.

Benches over their budget
-------------------------

Six benches run over their budget, and CI as a whole stays within its own. The divider's extraction on
the tank moved the oscillator benches (``vco``, ``drift``, ``window``) over theirs, each by at most
2.2 core-minutes.

- The ``loop`` bench runs ten reference cycles on transistors (338 to 385 s in the sign-off run above, with
  the divider and buffer extracted) and the settling run in the model's deck with the transistor bias,
  detector, pump and filter (370 to 376 s for 2.5 µs). Both are set by what they must show, which is ten
  comparisons and lock from the lock detector's first 256-period run with 64 settled periods after it. A
  larger time step in the ten-cycle run was measured and rejected, because at 40 steps a tank cycle the tank
  runs about 500 ppm slow. The loop's failure note keeps every variant that was measured.
- The ``model`` bench spends about 165 s on the oscillator fits at three temperatures, 50 s on the lock
  and spreading run (47 µs), 50 s on the two drift runs and about 100 s on the noise budget.
- The ``pfd_cp`` bench prints the current at every code and Icp·R1 at both temperature ends at the
  corner's process, about 3.3 minutes a corner.

Transistor loop
---------------

The whole loop in transistors holds about 400 PSP transistors (the datasheet's block table counts them),
and it runs at 5 ps steps to resolve the 4 GHz tank with 50 steps a cycle. The ten-cycle run costs 4.4 to
4.8 s of CPU a simulated nanosecond in the sign-off run above, so the 2 to 3 µs that the loop needs to settle would take about three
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
