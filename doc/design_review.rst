Design review
=============

The plan was reviewed before any design work by readers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it by hand and reported faults that they could
show. The table keeps each finding with its failing case, its severity, the fix that the plan now carries and
the test or run that covers it. The last column says whether that test exists in this repository yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Test exists
   * - R1
     - MASH 1-1 noise at 150 MHz is −100.6 dBc/Hz at 1.5 MHz and stays flat to the second pole. Integrated
       from 10 kHz to 30 MHz it is 2.5 ps at nominal gain, 3.9 ps at Kvco +50 % and 5.2 ps with Icp +25 % and
       wcs passives.
     - serious
     - A 4-bit pump-current code set at calibration from the measured Kvco holds the bandwidth at
       1.5 MHz ± 15 %. The filter is derived so that the MASH term stays at most 2.5 ps at the highest
       remaining gain.
     - ``noise.py`` prints the MASH term, crossover and margin for every band and corner; row ``jitter``
     - no
   * - R2
     - C3 (2 pF) loads C2 (3 pF), so the margin tops out at 53°. With the R3C3 pole, the sampling delay and
       0.5 ns of divider delay it is 46.6° at 1.40 MHz, and 34° with 4.8 dB of peaking at the gain extremes.
     - moderate
     - The filter values are computed for PM ≥ 45° and peaking ≤ 3 dB after gain calibration.
     - ``lpf3`` bench prints crossover, margin and peaking from the kit devices; the model bench repeats it
       per band and corner
     - partly (``lpf3`` bench: 55.8°, 49.9° and 52.7° at tt, ss_hot and ff_cold)
   * - R3
     - With a 2 % band step and a 4 % fine range, the residual, the count and the down-spread leave
       0.1–0.16 % for drift, while the varactor moves the band 0.9 % from −40 to 125 °C.
     - serious
     - Every band's fine range is at least 6 % (row ``osc_fine``), steps are at most 2.2 %, and the search aims
       at the spread's centre. A 4-bit bank is rejected because the specification fixes a 3-bit bank.
     - row ``osc_fine`` at every corner; row ``spread_lock``
     - ``osc_fine`` yes, ``spread_lock`` no
   * - R4
     - 4.30 GHz at tt less 5 % of cap_cmim at wcs is 4.085 GHz, and 3.70 GHz plus 5 % at bcs is 3.885 GHz,
       short of ratio 12.94 (3.863 GHz with spreading).
     - serious
     - The tt range is derived from the window's fitted corner lines with margin (about 3.62–4.40 GHz), and the
       ``vco`` bench prints the margin to both ratio ends.
     - rows ``osc_low`` and ``osc_high`` at every corner; ``margin_low_mhz`` and ``margin_high_mhz``
     - yes
   * - R5
     - A bias timer of 10 µs uses the whole lock-time row, and three 256-cycle windows with settling add up to
       17–18 µs.
     - serious
     - A bias ready flag, short windows for the upper search bits, and a budget per state that sums to 8.5 µs.
     - row ``lock_time`` with the time spent in each state; ``bias`` bench prints ``ready_us``
     - partly (``ready_us``)
   * - R6
     - A target 1.2 % above band 7 at half gain passes a search made at 0.57 V alone, vtune stalls at 0.85 V
       2000 ppm low, and a short count window still asserts lock.
     - serious
     - The chosen band is counted at 0.30 and 0.85 V, CLOSE has a timeout to ``cal_err``, and the lock
       detector tests accumulated phase to 100 ppm.
     - logic-bench case that must end in ``cal_err``; row ``loop_held``
     - no
   * - R7
     - Counting div_clk reads 0 ppm in lock whatever the core clock does.
     - moderate
     - A TSPC ÷8 prescaler on a monitor tap, outside the loop, is counted against the sum of the MASH ratios.
     - model run with spreading on, comparing the monitor's reading with the core clock's edges
     - no
   * - R8
     - The pump's hold switch ties vtune to an input that no block drives, and an unbuffered rppd tap would
       take 2.3 µs to charge the filter.
     - moderate
     - The bias block supplies a buffered vset (0.30, 0.57, 0.85 V) that settles the filter within 0.2 µs.
       The buffer meets this into 70 pF (``vset_settle_us`` 0.12–0.15 µs), but C1 behind R1 needs
       0.55–0.83 µs to come within 5 mV (``hold_settle_ns`` of the ``pfd_cp`` bench), which the sequencer
       must allow for.
     - the loop decks have no outside source on vset and print ``vtune_release_v``; ``bias`` bench prints
       ``vset_settle_us``
     - yes
   * - R9
     - The plan's runs add up to 228 CPU-minutes, and the transistor loop is near 35 minutes a corner.
     - serious
     - 100 ns of the transistor loop is timed at ss_hot before it is relied on. Over 30 minutes a corner, the
       specification's two-run form replaces it, and ``.ci/run`` prints its time per stage.
     - the timing in the run-time note; ``.ci/run`` stage times
     - yes
   * - R10
     - In the transistor loop the logic draws nothing, so the modulator's power is missing from the power row.
     - moderate
     - Row ``logic_power`` takes the flow's report, and the goal ``whole_power_mw`` bounds the sum at 24 mW.
     - goal ``whole_power_mw``
     - no
