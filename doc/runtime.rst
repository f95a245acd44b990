Run time
========

CI must finish within 30 minutes on 8 cores and within 180 core-minutes with the faults, so that a
machine with two cores still finishes well inside the 120-minute limit. The architecture gives each
bench a budget for all its runs, and this note keeps each bench's measured cost against it. You see the
wall and CPU time of every stage at the end of ``make test``.

Measured cost
-------------

The clean-clone CI run of commit ce5ac40 took 40.6 minutes of wall time and 233.5 core-minutes, over both
budgets. Its stages were:

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time (s)
     - CPU time (min)
     - Result
   * - build
     - 74.9
     - 1.2
     - ok
   * - python
     - 26.2
     - 0.7
     - ok
   * - rtl
     - 108.9
     - 1.8
     - ok
   * - signoff signoff/clkbuf.toml
     - 177.1
     - 9.5
     - ok, SIGNOFF PASS
   * - signoff signoff/div2_cml.toml
     - 139.6
     - 3.2
     - ok, SIGNOFF PASS
   * - signoff signoff/sscg.toml
     - 2,222.5
     - 217.0
     - ok, SIGNOFF OPEN (spec 1,711 s and faults 510 s of wall time)
   * - total
     - 2,434.0
     - 233.5
     - 734 tests passed, 0 failed

The machine ran slower than in the run of d2bd32e below: the build, Python and RTL stages, whose work did not
change, took 35 to 60 % longer, and the loop bench's runs at ss_hot and ff_cold, whose circuits did not
change either, took 1,001 and 1,348 s of CPU against 641 and 738 s. Two costs are new. The ``monitor`` bench
runs 60 samples at 13.5, 17.4 and 13.6 s of CPU on average at tt, ss_hot and ff_cold, 14.8 core-minutes in
all, within its budget of 25. The ten-cycle run at tt holds the IP's top whole, and the loop bench's run at tt
took 1,199 s of CPU, so the loop bench cost 59.1 core-minutes against its 30. The logic bench took 505 s of
CPU. The corner tables of the monitor (``make monitor-parts``, outside CI) cost 38.6 to 40.4 s for the trip
deck and 361.6 to 403.8 s for the kick deck at each corner, and the whole-chain run (``make monitor-chain``,
outside CI) about 30 CPU-minutes.

The run of d2bd32e
~~~~~~~~~~~~~~~~~~

The clean-clone CI run of commit d2bd32e on this machine (8 cores), as CI runs it, took 23.9 minutes
of wall time and 139.8 core-minutes in all. The three sign-off configurations start at once after the
RTL tests, so the drawn cells' stages run beside the main configuration's, and CI lasts as long as the main
stage. The main configuration ended open, with only pending rows unmet, and the drawn cells'
configurations passed.

A second clean-clone CI run, of commit 425d86a (the same decks and circuits, with one file-reading helper
shared by the measurement scripts and one test's input moved into the test), gave every row the same value
and took 31.5 minutes and 175.1 core-minutes: 29.1 minutes and 162.3 core-minutes in the main
configuration's stage, against 21.5 and 127.6. The same ten-cycle transistor run at tt took 320.8 s of CPU
against 256.5 s in the first run, so the machine ran about a quarter slower, and at that speed CI misses its
30 minutes and keeps only 5 of its 180 core-minutes. The table below is the first run's.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time (s)
     - CPU time (min)
     - Result
   * - build
     - 55.4
     - 1.0
     - ok
   * - python
     - 15.4
     - 0.5
     - ok
   * - rtl
     - 68.7
     - 1.1
     - ok
   * - signoff signoff/clkbuf.toml
     - 134.8
     - 7.3
     - ok, SIGNOFF PASS
   * - signoff signoff/div2_cml.toml
     - 98.3
     - 2.3
     - ok, SIGNOFF PASS
   * - signoff signoff/sscg.toml
     - 1,289.7
     - 127.6
     - ok, SIGNOFF OPEN
   * - signoff, all configurations at once
     - 1,291.1
     -
     -
   * - total
     - 1,430.6
     - 139.8
     - 671 tests passed, 0 failed

The main configuration's stage sets CI's length. Its spec check took 993 s and its faults 296 s
of wall time (the sign-off report).

The costs below come from that run. For the command benches they are the ngspice CPU that each bench prints
(loop, model, logic) or its own CPU count (window). The flow's is the CPU that ORFS's logs give for each step,
with its final sessions and simulation at their wall time on one thread. The drawn cells' configurations are
given at their stages' CPU time. The deck benches print no CPU time, so their figure is the sum of their runs'
spans from the run folders' file times. A span is the wall time of one ngspice thread on a machine whose cores
were all busy, and the loop bench's own runs took up to twice their CPU time in wall time there, so a span is
an upper bound on the run's CPU. Where a deck's span runs over its budget, the CPU of the same deck in the
off-corner runs of Corners outside sign-off is given beside it. Note that the CPU time of one run moves by
15 to 40 % with the machine's load.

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
     - at most 10.3
     - spans of 207 s at most, and the same deck took 112 to 153 s of CPU a run in the off-corner runs, so
       three runs cost about 6 to 7.7 core-minutes
   * - ``vco_startup``
     - 1
     - 1
     - at most 0.3
     -
   * - ``drift``
     - 3
     - 6
     - at most 5.3
     - both temperature ends in one deck a corner, with the divider on the tank
   * - ``fmon``
     - 3
     - 3
     - at most 1.2
     -
   * - ``bias``, ``pfd_cp`` (the decks of coil, div2, mmd and lpf3 are not run, as no row uses them)
     - 6
     - 10
     - at most 8.8
     - ``bias`` 1.5 and ``pfd_cp`` 7.3
   * - ``window``
     - 3
     - 12
     - 8.9
     - 180, 174 and 178 s of CPU at tt, ss_hot and ff_cold
   * - ``duty``
     - 60
     - 8
     - at most 3.8
     - four cycles from 4.5 ns at a 5 ps step, on the merged extractions
   * - ``comp``
     - 5
     - part of the monitor's 25
     - at most 0.6
     - 5 mismatch samples at tt
   * - ``monitor``
     - 65
     - 25
     - not run
     - one run with every level cost about 6 CPU-hours; in the run of ce5ac40 above the rebuilt bench took
       14.8 core-minutes for its 60 sample runs, with the whole-chain run outside CI
   * - ``model``
     - 3
     - 15
     - 15.7
     - over: 327, 311 and 307 s of ngspice CPU at tt, ss_hot and ff_cold
   * - ``loop``
     - 3
     - 30
     - 33.9
     - over: 656, 641 and 738 s of ngspice CPU at tt, ss_hot and ff_cold
   * - ``logic``, ``reset``, ``flow``
     - 3
     - 20
     - about 27.1
     - over: the logic bench 5.1 (305 s), the reset test under 0.1, the flow 22.0 (21.1 in ORFS's steps and
       0.9 in the final sessions and the simulation into LOCK)
   * - ``div2``, ``clkbuf`` (drawn, their own configurations)
     - 63
     - 15
     - 9.6
     - the two configurations' stages with DRC, LVS and extraction, 7.3 for the buffer's and 2.3 for the
       divider's
   * - faults
     - 4, each at every corner
     - 25
     - about 11.6
     - ``fault-circuit-model`` 382 s of ngspice CPU in the model bench at three corners,
       ``fault-logic`` 275 s, ``fault-circuit`` spans of 33 s and ``fault-layout`` 7 s of wall time in the
       divider's configuration
   * - **all of CI**
     -
     - **180**
     - **139.8**
     - 23.9 minutes of wall time

Benches over their budget
-------------------------

In the run of d2bd32e three budgets were overrun, and the ``vco`` deck's may have been, while CI as a whole
stayed within its 30 minutes of wall time and its 180 core-minutes.

- The ``flow`` bench places and routes the logic in 21 CPU-minutes of ORFS's steps, 15 of them in detailed
  routing, and takes about 13 minutes of wall time on four threads. With the logic bench and the reset test
  the group costs 27.1 core-minutes, 7.1 over the architecture's 20, which the flow alone exceeds. Lower
  utilisation, cell padding and layer adjustments brought the flow down from about 64 CPU-minutes on one
  thread, and the Logic flow note lists every variant.
- The ``loop`` bench costs 33.9 core-minutes, 3.9 over its 30. It runs ten reference cycles on transistors
  (239 to 261 s of CPU, with the duty detector on the monitor taps), the same ten cycles on the fitted blocks
  (16 to 22 s), an oscillator-alone run that sets the tank's start (24 to 26 s) and the settling run in the
  model's deck with the transistor bias, detector, pump and filter (260 to 272 s for 2.8 µs). At ff_cold it
  also fits every band (64 s), because calibration picks band 7, which the four-band fit did not measure. Each
  is set by what it must show, which is ten comparisons and lock from the lock detector's first 256-period run
  with 64 settled periods after it. A larger time step in the ten-cycle run was measured and rejected, because
  at 40 steps a tank cycle the tank runs about 500 ppm slow. The Loop failures note keeps every variant that
  was measured.
- The ``model`` bench costs 15.7 core-minutes, 0.7 over its 15. It holds the oscillator fits at three
  temperatures, the lock and spreading run, two drift runs, three jitter runs and the noise budget.
- The ``vco`` bench may run over by up to 1.7 core-minutes. Its spans on the loaded machine read 10.3, and the
  off-corner runs of the same deck suggest 6 to 7.7.
- The ``monitor`` bench of d2bd32e could not run in CI. Its transient ran at 10 ps steps to resolve the
  2 GHz taps and cost about 2.5 s of CPU a simulated nanosecond, three quarters of it in the string's 252
  selection transistors, and the eleven levels needed 8.8 µs, so one run took about 6 CPU-hours. The bench
  now replays the search on its parts (see the Duty-cycle monitor note).

Transistor loop
---------------

The whole loop in transistors holds about 400 PSP transistors (the block table of the motive-spread datasheet
counts them), and it runs at 5 ps steps to resolve the 4 GHz tank with 50 steps a cycle. The ten-cycle run
costs 4.4 to 4.8 s of CPU a simulated nanosecond (clean-clone run of 2d2d67a), so the 2 to 3 µs that the loop
needs to settle would take about three hours a corner. The ``loop`` bench therefore uses the specification's
two-run form at every corner.

1. The oscillator and the blocks are fitted to their transistors at the corner, and the band and pump
   code are chosen as calibration would choose them.
2. Ten reference cycles run on transistors alone, every block of ``analog/pll.spice`` and the duty detector
   with the logic co-simulated, started in lock with the reference 0.5 ns ahead of a divider edge. The tank
   starts at the common mode and swing of a 120 ns oscillator-alone run, with the varactor gates at that
   run's settled levels. The bench prints ``count_errors``, ``correction_ok`` and ``power_mw``.
3. The same ten cycles run on the fitted blocks from the same vtune, codes and reference edges, and the
   bench prints ``oscillator_error_pct``, the difference between the two runs' divider corrections as a
   share of the transistor run's largest.
4. The settling run keeps the bias, detector, pump and filter in transistors around the fitted oscillator
   and dividers, with the whole logic co-simulated, for 2.8 µs, and the model runs the same phase step with
   its own detector, pump and bias. The bench prints ``freq_error_ppm``, ``vtune_v``, ``lock_held`` and
   ``step_error_pct``, the detector-and-pump comparison.

Longer runs
-----------

The make targets ``transistor-loop``, ``tuning`` and ``phase-noise`` run single benches at tt, outside CI.
They take about 11, 2 and 8 minutes of one core, and their results are the plots in ``doc/`` and the
figures of the sign-off runs named there. ``make corners`` runs the ``vco``, ``bias``, ``duty`` and ``lock``
benches at ten corners outside sign-off, about 60 core-minutes (Corners outside sign-off). ``make monitor``
runs the monitor bench at tt without mismatch, about 6 hours of one core. It has not been run in full. Its
one-level runs at tt, ss_hot and ff_cold are in the Duty-cycle monitor note.
