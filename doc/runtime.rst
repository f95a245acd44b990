Run time
========

CI must finish within 30 minutes on 8 cores and within 120 core-minutes on a quiet machine, build and
faults included, so that a machine with two cores that runs 1.7 times slower under load still finishes
near 100 minutes, inside CI's limit of 120. The architecture's Benches table gives each bench a line of
that budget, and this note keeps each bench's measured cost against it.

Every bench run prints its own CPU time as ``cpu_s``. A deck reads the user and system ticks of its
ngspice process from ``/proc`` at the end of its ``.control`` block, and a command bench adds its own
process and every child it waited for. After the sign-off stages ``make test`` runs ``tests/costs.tcl``,
which adds the runs of each bench at each corner, the faults' reruns included, and prints them in
CPU-seconds and core-minutes. A run whose ``cpu_s`` line is missing or unreadable fails that stage, so an
unbooked run never counts as zero. Signoff's own work in a configuration (netlists, DRC, LVS, extraction)
is the stage's CPU time less its benches', about 0.3 core-minutes in each configuration.

Fit store
---------

The ``model``, ``step``, ``loop`` and ``logic`` benches fit the same blocks at the same corner, and the
filter fault and ``fault-logic`` rerun two of them. ``model/fitstore.py`` keeps each set of fits in
``build/fits`` under a key of everything its decks read: the model's scripts, decks and behavioural
models, the corner's header and the files of the tree it includes, the cells that the set's own decks
instantiate with every cell inside them, and the values passed in. The first bench that needs a set at a
corner runs its decks under a lock and books their CPU time, and fails if it fills a deck that the set does
not declare; a bench that needs the same set waits for the lock, spending no CPU time, and reads the
figures. Three sets are stored: the oscillator's staircase (one for each choice of bands and temperature),
the block fits (pump, detector, bias and divider) and the load set, the pump's trim check and load fit
with the cancelling DAC (keyed also by the tune input's capacitance, to three figures, that its deck
takes). The filter fault's patch changes ``lpf3``, which only the load set's decks reach, so its runs refit
the load set alone; ``fault-logic`` changes only the logic and reads every stored set.

You should therefore read the ``model``, ``step``, ``loop`` and ``logic`` lines below together: which of
them pays for a corner's fits depends on which starts first. In the runs below the ``loop`` bench fitted at
every corner, and the ``logic`` bench and ``step`` at tt and ss_hot read every set.

Run with the pump's replica branch
----------------------------------

The clean-clone run of commit fd219bc, with an empty ``HOME`` and ``CI=true`` on 8 cores with nothing else
running, took 1103.5 s (18.4 minutes) of wall time and 100.7 core-minutes, passed 894 tests and exited 0
with SIGNOFF OPEN for ``signoff/sscg.toml``, within both aims. This machine is faster than that of the run
of 3be7210 below: the benches that the commit does not touch ran about 15 % faster (``vco`` 55.8 against
65.4 s at tt). The pump's trim check now sits in the load set with the load fit, so the filter fault, whose
patch reaches both through ``lpf3``, refits both (7.65 core-minutes for its three ``step`` runs against 5.80).

.. list-table::
   :header-rows: 1

   * - Line
     - Budget (core-min)
     - fd219bc, tt / ss_hot / ff_cold (s)
     - fd219bc (core-min)
     - 3be7210 (core-min)
   * - ``vco``, ``vco_startup``, ``drift``, ``fmon``
     - 13
     - ``vco`` 55.8 / 54.6 / 56.8, ``drift`` 59.7 / 59.6 / 56.7
     - 6.51
     - 7.88
   * - ``window``
     - 6
     - 96.3 / 92.8 / 101.3
     - 4.84
     - 5.96
   * - ``duty``, ``monitor`` and ``comp``
     - 18
     - ``monitor`` 79.4 / 101.7 / 80.6 (20 samples each), ``comp`` 22.4 at tt
     - 6.02
     - 7.38
   * - ``qnc``
     - 4
     - 148.1 / 174.4 / 202.4 (20 samples each)
     - 8.75, over
     - 8.00
   * - ``mmd``, ``bias`` and ``pfd_cp``
     - 8
     - ``mmd`` 39.5 / 38.2 / 42.8, ``pfd_cp`` 88.6 / 85.0 / 85.5
     - 7.16
     - 7.62
   * - ``model`` and ``step``
     - 14
     - 180.6 / 172.3 / 140.4 (``model``), 3.6 / 3.7 / 22.4 (``step``)
     - 8.71
     - 13.39
   * - ``loop``
     - 18
     - 652.1 / 524.3 / 593.9, each with the corner's fits
     - 29.50, over
     - 35.07
   * - ``logic``, ``reset``, ``flow``
     - 17
     - 200.2, 1.3 and 538.6 at tt
     - 12.34
     - 16.78
   * - faults (``step`` at three corners, ``logic``, ``comp``)
     - 10
     - ``step`` 157.1 / 143.7 / 158.0, ``logic`` 214.4, ``comp`` 21.7
     - 11.58, over
     - 11.85
   * - the drawn cells' configurations
     - 10
     - ``clkbuf`` 43.8 / 42.7 / 42.7 (20 samples each), ``div2`` 14.3 / 14.0 / 14.9
     - 2.87
     - 3.20

The ``model``, ``step`` and ``loop`` lines together cost 38.21 core-minutes against their 32.

Run with the DAC fitted in the pump's train
-------------------------------------------

The clean-clone run of commit 3be7210, with an empty ``HOME`` and ``CI=true`` on 8 cores with nothing else
running, took 1308.8 s (21.8 minutes) of wall time and 120.3 core-minutes, passed 894 tests and exited 0
with SIGNOFF OPEN for ``signoff/sscg.toml``. Every figure of its three reports is the same as in the run of
853f382, whose documents this run carries. It is 0.3 core-minutes over the aim of 120. A run of d14b425,
which changes only documents and a name in the store, took 1292.5 s and 118.2 core-minutes with every
figure the same. The store saves the
refits of the blocks at each corner, but the DAC's fit in the pump's train (853f382) adds a run of the DAC's
cell to each load fit, 72 to 83 s of CPU at each corner and again in the filter fault's copy. The same
figures took 122.5 core-minutes in the run of 853f382, whose filter fault refitted every set (10.33
core-minutes against 5.80 here). Before the DAC's fit in the train, the store's first form took 109.9
core-minutes in the run of 5d87c78, and 130.5 in that of b4f0afb, on a machine that ran the benches the
store does not touch 1.25 times slower; the last run before the store, of 08611a7, took 120.7.

.. list-table::
   :header-rows: 1

   * - Line
     - Budget (core-min)
     - 3be7210, tt / ss_hot / ff_cold (s)
     - 3be7210 (core-min)
     - 08611a7 (core-min)
   * - ``vco``, ``vco_startup``, ``drift``, ``fmon``
     - 13
     - ``vco`` 65.4 / 66.2 / 67.7, ``drift`` 68.1 / 75.8 / 65.8
     - 7.88
     - 7.11
   * - ``window``
     - 6
     - 113.7 / 109.1 / 134.8
     - 5.96
     - 5.50
   * - ``duty``, ``monitor`` and ``comp``
     - 18
     - ``monitor`` 104.2 / 117.2 / 91.3 (20 samples each), ``comp`` 34.0 at tt
     - 7.38
     - 6.26
   * - ``qnc``
     - 4
     - 149.8 / 168.8 / 161.6 (20 samples each)
     - 8.00, over
     - 7.64
   * - ``mmd``, ``bias`` and ``pfd_cp``
     - 8
     - ``mmd`` 43.9 / 44.6 / 55.0, ``pfd_cp`` 87.2 / 78.2 / 82.8
     - 7.62
     - 6.97
   * - ``model`` and ``step``
     - 14
     - 272.1 / 254.1 / 237.4 (``model``), 5.3 / 5.5 / 28.7 (``step``)
     - 13.39
     - 22.07
   * - ``loop``
     - 18
     - 787.0 / 614.5 / 702.8, each with the corner's fits
     - 35.07, over
     - 27.77
   * - ``logic``, ``reset``, ``flow``
     - 17
     - 352.6, 2.6 and 651.7 at tt
     - 16.78
     - 16.91
   * - faults (``step`` at three corners, ``logic``, ``comp``)
     - 10
     - ``step`` 115.6 / 103.6 / 128.7, ``logic`` 340.1, ``comp`` 22.7
     - 11.85, over
     - 14.16
   * - the drawn cells' configurations
     - 10
     - ``clkbuf`` 46.3 / 48.2 / 50.0 (20 samples each), ``div2`` 15.3 / 15.8 / 16.2
     - 3.20
     - 3.36

The ``model``, ``step`` and ``loop`` lines together cost 48.46 core-minutes against their 32, and 49.84 in
the run of 08611a7. The load fit's two runs cost 101 to 114 s of CPU a corner (28 to 31 s without the DAC's
cell and 72 to 83 s with it), the replica fit 43 to 47 s.

Run with the pump's load fit
----------------------------

The clean-clone run of commit edf67d3, with an empty ``HOME`` and ``CI=true`` on 8 cores with nothing else
running, took 1318.4 s (22.0 minutes) of wall time and 111.6 core-minutes, within both aims, and ran 878
tests with none failed. It exited 2, because ``signoff/sscg.toml`` ended in SIGNOFF FAIL: the deliberate
fault ``fault-circuit-model`` aims at ``step_overshoot``, which now fails without it, and its row was not
yet in ``signoff/pending``. A second clean-clone run, of 06d9d2b, which lists that fault and changes only
documents besides, took 1352.1 s (22.5 minutes) and 115.3 core-minutes, passed 878 tests, exited 0 with
SIGNOFF OPEN for ``signoff/sscg.toml``, and gave every figure as the run of edf67d3. A third, of 4f3baaa,
which changes only documents, took 1515.4 s (25.3 minutes) and 132.4 core-minutes, over the aim of 120, and
gave the same figures: its ``loop`` bench cost 31.1 core-minutes (719.3, 542.0 and 605.5 s) against 25.1,
while the ``vco`` bench cost 2.94 against 3.02, so the same run moves by a quarter with the machine's state.
This machine is faster than the ones of the runs below: the ``vco`` bench at tt
took 62.5 s of CPU against 70.8 s in the run of dfb98ef and 155.4 s in that of 2f6d601.

.. list-table::
   :header-rows: 1

   * - Line
     - Budget (core-min)
     - edf67d3, tt / ss_hot / ff_cold (s)
     - edf67d3 (core-min)
   * - ``vco``, ``vco_startup``, ``drift``, ``fmon``
     - 13
     - ``vco`` 62.5 / 57.2 / 61.4, ``drift`` 60.8 / 60.5 / 57.5
     - 6.82
   * - ``window``
     - 6
     - 98.3 / 97.3 / 103.2
     - 4.98
   * - ``duty``, ``monitor`` and ``comp``
     - 18
     - ``monitor`` 85.3 / 103.1 / 83.8 (20 samples each), ``comp`` 22.8 at tt
     - 6.30
   * - ``qnc``
     - 4
     - 127.9 / 128.9 / 140.8 (20 samples each)
     - 6.63, over
   * - ``mmd``, ``bias`` and ``pfd_cp``
     - 8
     - ``mmd`` 39.9 / 38.1 / 42.8, ``pfd_cp`` 75.4 / 72.7 / 71.7
     - 6.52
   * - ``model`` and ``step``
     - 14
     - 307.1 / 295.6 / 299.4 (``model``), 110.8 / 103.5 / 109.6 (``step``)
     - 20.44, over
   * - ``loop``
     - 18
     - 565.5 / 442.4 / 498.5
     - 25.11, over
   * - ``logic``, ``reset``, ``flow``
     - 17
     - 406.0, 1.3 and 559.7 at tt
     - 16.12
   * - faults (``step`` at three corners, ``logic``, ``comp``)
     - 10
     - ``step`` 112.3 / 105.4 / 132.4, ``logic`` 414.1, ``comp`` 21.9
     - 13.09, over

The pump's replica and load fits (``fit_replica.sp``, 42 to 46 s of CPU, and ``fit_pump_load.sp``, 22 to
25 s) run in every set of fits, 14 a run, and add 15.1 core-minutes: about 3.4 to each of ``model``,
``step``, ``loop`` and the filter fault's ``step`` runs, and 1.1 to ``logic`` and to ``fault-logic``.

Run with the cancelling DAC
---------------------------

The clean-clone run of commit 2f6d601, with an empty ``HOME`` and ``CI=true`` on 8 cores with nothing else
running, took 2925.6 s (48.8 minutes) of wall time and 270.8 core-minutes, and passed (871 tests, 0 failed).
This machine is slower than the one of the runs below: the benches that the DAC did not touch (``vco``,
``vco_startup``, ``drift``, ``fmon``, ``bias``, ``pfd_cp``, ``window``, ``duty``, ``monitor``, ``comp`` and
the drawn cells' configurations) cost 75.1 core-minutes here against 32.2 in the run of dfb98ef, 2.33 times
as much, and the ``vco`` bench at tt alone took 155.4 s of CPU against 70.8 s. Scaled by 2.33, the run is
about 116 core-minutes on that machine, within 120, and about 21 minutes of wall time, within 30. A second
clean-clone run, of bd4ec4f, whose code differs only in how the tests reach the long record and in one
shared noise function, took 2653.1 s (44.2 minutes) and 250.8 core-minutes, passed with 872 tests, and gave
every row's figure at every corner exactly as the run of 2f6d601.

.. list-table::
   :header-rows: 1

   * - Line
     - Budget (core-min)
     - 2f6d601, tt / ss_hot / ff_cold (s)
     - 2f6d601 (core-min)
     - scaled by 2.33
   * - ``qnc`` (new)
     - 4
     - 345.7 / 353.1 / 388.6 (20 samples each)
     - 18.12
     - 7.8, over
   * - ``mmd`` (new rows ``qnc_pulse``, ``qnc_pulses``), with ``bias`` and ``pfd_cp``
     - 8
     - 107.0 / 99.7 / 117.5 (``mmd``)
     - 18.75 (``mmd`` 5.40)
     - 8.0, at its line
   * - ``model`` and ``step``
     - 14
     - 592.9 / 555.6 / 561.3 (``model``), 114.6 / 116.0 / 127.8 (``step``)
     - 34.47
     - 14.8, over
   * - ``loop``
     - 18
     - 1442.4 / 1587.0 / 1305.6
     - 72.25
     - 31.0, over
   * - ``logic``, ``reset``, ``flow``
     - 17
     - 613.4, 4.7 and 1819.8 at tt
     - 40.63
     - 17.4, over
   * - faults (``step`` at three corners, ``logic``, ``comp``)
     - 10
     - ``step`` 128.4 / 125.8 / 112.8, ``logic`` 618.1, ``comp`` 62.2
     - 17.46
     - 7.5

The ten-cycle transistor run holds the DAC's cell, which took it from 350 to 866 s of CPU at tt in this run,
and the settling run, which holds the fitted DAC, took 374 to 459 s. The model's runs take about a third
more time points with the DAC's pulses. The ``qnc`` bench's 60 runs are set by the DAC's 178 devices in
its switching windows, and the cancelling DAC failure note gives every lever that was measured on it.

Earlier runs
------------

The runs below come before the cancelling DAC.

Measured cost
~~~~~~~~~~~~~

You see the figures below at the end of ``make test``. Two clean-clone runs on the machine of that time
(8 cores, otherwise idle) give them, each in a fresh clone with an empty ``HOME`` and ``CI=true``.

- The run of commit dfb98ef, with Debian's ``/usr/bin`` first on the path, so that ``python3`` was
  Debian's own (R47).
- The run of commit 770abaf, with the machine's usual path.

.. list-table::
   :header-rows: 1

   * - Stage
     - dfb98ef wall (s)
     - dfb98ef CPU (min)
     - 770abaf wall (s)
     - 770abaf CPU (min)
   * - build
     - 28.5
     - 0.5
     - 30.8
     - 0.5
   * - python
     - 10.0
     - 0.2
     - 11.0
     - 0.4
   * - rtl
     - 48.0
     - 0.8
     - 49.1
     - 0.8
   * - signoff signoff/clkbuf.toml
     - 58.2
     - 3.1
     - 58.5
     - 3.1
   * - signoff signoff/div2_cml.toml
     - 56.7
     - 1.3
     - 55.2
     - 1.3
   * - signoff signoff/sscg.toml
     - 865.9
     - 87.1
     - 894.7
     - 87.7
   * - all of CI
     - 953.2
     - 93.0
     - 987.6
     - 93.9

Both runs exited 0 with 749 tests passed and none failed, with SIGNOFF PASS for ``clkbuf`` and ``div2_cml`` and SIGNOFF OPEN for ``sscg``, whose
only failed rows stand in ``signoff/pending``. The main configuration's stage sets CI's length. Its spec
check took 663 s of wall time in the run of dfb98ef, about as long as the loop bench's run at tt
(581 s of CPU), and its faults 202 s, about as long as the logic bench that ``fault-logic`` reruns. The
flow places and routes the logic in about 7 minutes of wall time beside them, detailed routing on four
threads and every other stage on one.

An earlier clean-clone run, of commit 4447160 with ``/usr/bin`` first, took 893.6 s and 84.6
core-minutes but failed, because KLU found the window's first start-up matrix singular at ff_cold. Its
grid and start-up decks are back on Sparse, which costs the window about a tenth more. A first attempt at
that run with ``/usr/bin`` first also reached Debian's Icarus 12 ahead of the machine's Icarus 13, which
fails to elaborate four RTL benches, so ``.ci/run`` now puts ``/usr/local/bin`` first.

Each bench against its line
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives each line of the Benches table with the CPU time of its runs at tt, ss_hot and ff_cold
in the run of dfb98ef, and the line's total in both runs. The same run of a bench moves by about 10 %
between the two runs, with the machine's state.

.. list-table::
   :header-rows: 1

   * - Line
     - Runs
     - Budget (core-min)
     - dfb98ef, tt / ss_hot / ff_cold (s)
     - dfb98ef (core-min)
     - 770abaf (core-min)
   * - ``vco``
     - 3
     - 6
     - 70.8 / 68.3 / 73.3
     - 3.54
     - 3.27
   * - ``vco_startup``
     - 1
     - 1
     - — / 3.8 / —
     - 0.06
     - 0.07
   * - ``drift``
     - 3
     - 4
     - 71.9 / 71.7 / 73.6
     - 3.62
     - 4.13, over
   * - ``fmon``
     - 3
     - 2
     - 18.5 / 17.2 / 18.6
     - 0.90
     - 0.93
   * - ``bias`` and ``pfd_cp`` (coil, div2, mmd and lpf3 have no row, so they are not run)
     - 6
     - 8
     - 117.1 / 110.9 / 110.6
     - 5.64
     - 6.29
   * - ``window``
     - 3
     - 6
     - 137.6 / 121.9 / 129.5
     - 6.48, over
     - 6.83, over
   * - ``duty``
     - 60
     - 6
     - 34.3 / 32.8 / 33.6 (20 samples each)
     - 1.68
     - 1.52
   * - ``monitor`` and ``comp``
     - 65
     - 12
     - 126.5 / 129.5 / 98.9 (``comp`` 27.9 at tt)
     - 5.91
     - 5.81
   * - ``qnc``
     - 60
     - 4
     - not built
     -
     -
   * - ``model`` and ``step``
     - 6
     - 14
     - 261.7 / 247.6 / 259.2
     - 12.81 (``model`` 10.29, ``step`` 2.52)
     - 12.46 (``model`` 9.87, ``step`` 2.59)
   * - ``loop``
     - 3
     - 18
     - 580.9 / 417.1 / 490.0
     - 24.80, over
     - 24.52, over
   * - ``logic``, ``reset``, ``flow``
     - 3
     - 17
     - 196.8, 1.9 and 717.1 at tt
     - 15.26
     - 14.71
   * - ``div2``, ``clkbuf`` (their own configurations, with DRC, LVS and extraction)
     - 63
     - 10
     - stages of 1.3 and 3.1 core-minutes
     - 4.4
     - 4.4
   * - faults (``fault-circuit-model`` on ``step`` at three corners, ``fault-logic`` on ``logic``,
       ``fault-circuit`` on ``comp``'s five samples at tt, ``fault-layout`` in the divider's configuration)
     - 12
     - 10
     - ``step`` 49.3 / 47.2 / 45.2, ``logic`` 199.9, ``comp`` 25.3
     - 6.1
     - 6.9
   * - build, Python and RTL tests
     - 1
     - 2
     - 0.5, 0.2 and 0.8 core-minutes
     - 1.5
     - 1.7
   * - **all of CI**
     -
     - **120**
     -
     - **93.0**
     - **93.9**

The sums of the lines stay under the total, because the stages' own CPU time adds the sign-off command's
work and the Python and RTL tests, and the table's lines are the benches' own ``cpu_s``.

Benches over their line
-----------------------

In the run of fd219bc CI as a whole keeps within its aims, and three lines are over: ``qnc``, ``loop``, and
the faults. The ``runtime`` item in ``signoff/pending`` keeps the figures.

- The ``loop`` bench fits every corner for the others, and its ten-cycle transistor run holds the DAC's
  cell, 178 devices that switch every cycle. Its settling run holds the fitted DAC, because the cell took it
  past 1000 s of CPU at tt (``settling-dac`` in the pending list).
- The ``qnc`` bench costs 8.75 core-minutes for its 60 runs against 4. A cheaper step control moves its
  figures by more than its own error (cancelling DAC failure note).
- The filter fault refits the pump's load set, the trim check and the load fit with the DAC's cell, in its
  three ``step`` runs, 7.65 core-minutes.
- ``fault-logic`` reruns the whole logic bench, 214 s of CPU, against the aim of two minutes a fault bench.

What brought CI down
--------------------

The clean-clone run of ce5ac40 took 40.6 minutes and 233.5 core-minutes on a loaded machine, and that of
7f56d61 36.7 minutes and 215.3 core-minutes on a quiet one. The largest changes since then, each shown at
tt to move no figure beyond the machine's noise (the owning bench's failure note gives the figures), are
these.

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
     - Cost before (run), after in the run of dfb98ef (core-min)
   * - ``loop``
     - KLU in the ten-cycle run, the settling stop after the model's lock, the fitted run placed from a
       probe, every band fitted once at ff_cold
     - 59.1 (ce5ac40), 24.8
   * - ``model``
     - the tail bias solved once a temperature, KLU in the oscillator's transient fits, the noise vectors'
       owners found by name, the build's logic library taken when it is newer than every source
     - 15.7 (d2bd32e), 10.3
   * - faults
     - the filter fault aimed at the ``step`` bench's phase step (row ``step_overshoot``) instead of the
       whole model bench
     - 6.4 for the filter fault alone (d2bd32e), 2.4
   * - ``flow``
     - detailed routing alone on several threads, lighter Metal2 and Metal3 adjustments, two free sites in
       detailed placement, no extraction in the stock final report
     - 22.0 (d2bd32e), 12.0
   * - ``monitor``
     - each detector configuration set by ``alter``, so a sample's netlist is parsed once
     - 14.8 (ce5ac40), 5.5
   * - ``clkbuf``
     - a 3 ps step limit in place of 2 ps
     - 9.5 for its stage (ce5ac40), 3.1
   * - ``pfd_cp``
     - one loaded netlist for the clocked runs, R1 read after them, every run stopped after its last read
       cycle
     - 7.3 (d2bd32e, from the run folders' time spans), 4.6

Transistor loop
---------------

The whole loop in transistors holds about 400 PSP transistors (the block table of the motive-spread
datasheet counts them), and it runs at 5 ps steps to resolve the 4 GHz tank with 50 steps a cycle. The
ten-cycle run costs 2.4 to 4.4 s of CPU a simulated nanosecond (clean-clone run of dfb98ef, 183 to 350 s
for about 80 ns), so the 2 to 3 µs that the loop needs to settle would take two to three hours a corner. The
``loop`` bench therefore uses the specification's two-run form at every corner.

1. The oscillator and the blocks are fitted to their transistors at the corner, and the band and pump
   code are chosen as calibration would choose them.
2. Ten reference cycles run on transistors alone, every block of ``analog/pll.spice`` and the duty detector
   with the logic co-simulated (the IP's top whole at tt), started in lock with the reference 0.5 ns ahead
   of a divider edge. The tank starts at the common mode and swing of a 120 ns oscillator-alone run, with
   the varactor gates at that run's settled levels. The bench prints ``count_errors``, ``correction_ok``
   and ``power_mw``.
3. The same ten cycles run on the fitted blocks from the same vtune, codes and reference edges, and the
   bench prints ``oscillator_error_pct``, the difference between the two runs' divider corrections as a
   share of the transistor run's largest.
4. The model runs the phase step with its own detector, pump and bias for 2.8 µs. The settling run then
   keeps the bias, detector, pump and filter in transistors around the fitted oscillator and dividers,
   with the whole logic co-simulated, and stops 80 periods after the model's run first asserted lock, so
   that its last 64-period window starts at least 15 periods after its own lock rose. A settling run that
   locks too late for that stop is made again to 2.8 µs. The bench prints ``freq_error_ppm``,
   ``vtune_v``, ``lock_held`` and ``step_error_pct``, the detector-and-pump comparison.

Longer runs
-----------

The make targets ``transistor-loop``, ``tuning`` and ``phase-noise`` run single benches at tt, outside CI.
They take about 10, 2 and 4 minutes of one core, and their results are the plots in ``doc/`` and the
figures of the sign-off runs named there. ``make corners`` runs the ``vco``, ``bias``, ``duty`` and ``lock``
benches at ten corners outside sign-off, about 60 core-minutes (Corners outside sign-off). ``make
monitor-parts`` writes the monitor's corner tables in about 20 CPU-minutes, and ``make monitor-chain`` runs
the whole monitor chain at ss_hot in about 30 (Duty-cycle monitor note).

``make step-cells`` runs the ``step`` bench's phase step on the transistor bias, detector, pump and cancelling
DAC at tt, ss_hot and ff_cold at once (``benches/step/step_cells.toml``, row ``step_overshoot_cells``). On
fd219bc the stepped run took 481 to 524 s of CPU a corner, and a corner whose fits were not yet stored 722 s
in all, about 30 core-minutes for the three with the fits, so it stays out of CI. It read 25.90, 24.54 and
26.83 % at tt, ss_hot and ff_cold.
