Corners outside sign-off
========================

Sign-off runs every bench at three corners: tt (1.20 V, 27 °C), ss_hot (1.14 V, 125 °C, wcs passives) and
ff_cold (1.26 V, −40 °C, bcs passives). The configuration ``benches/corners/corners.toml`` includes the
sign-off configuration and adds ten corners that pair the kit's skewed process corners and the other
temperature ends with a supply. The ``vco``, ``bias``, ``duty`` and ``lock`` benches are run once at each
of them. These runs are not part of CI and gate nothing, because the specification's rows hold at the
three sign-off corners only. A miss here is a finding for the design review, not a sign-off failure.

Every figure in the tables comes from one run a bench and corner of ``make corners``, each run on one core,
with the benches, cells and netlists exactly as the sign-off configuration holds them. The ``vco`` and
``bias`` runs were made on commit 9b88d93, and the oscillator and bias netlists have not changed since.
The ``duty`` runs were made on commit 5bd85ff, after the last change to the buffer, and the ``lock`` runs on
commit a605a8c, which changed the start of the model's oscillator fit. The ``vco`` bench simulates the
oscillator's schematic with the divider's merged extraction on the tank. The ``bias`` bench is schematic.
The ``duty`` bench holds the merged extractions of the divider and the buffer at ``pre_layout=1``, 20
mismatch samples a corner. The ``lock`` bench fits the model to the schematic oscillator, bias, detector and
pump and to the extracted divider and buffer, and runs the fitted model's lock from reset at ratio 13.33.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (°C)
     - res, cap, hbt
     - Chosen for
   * - sf_typ
     - sf
     - 1.20
     - 27
     - typical
     - the N/P skew alone
   * - fs_typ
     - fs
     - 1.20
     - 27
     - typical
     - the N/P skew alone
   * - sf_hot
     - sf
     - 1.14
     - 125
     - typical
     - the skew with the least overdrive, hot
   * - sf_cold
     - sf
     - 1.14
     - −40
     - typical
     - the skew with the least overdrive, cold
   * - fs_hot
     - fs
     - 1.14
     - 125
     - typical
     - the skew with the least overdrive, hot
   * - fs_cold
     - fs
     - 1.14
     - −40
     - typical
     - the skew with the least overdrive, cold
   * - ss_cold
     - ss
     - 1.14
     - −40
     - wcs
     - the highest thresholds with the least headroom
   * - ff_hot
     - ff
     - 1.26
     - 125
     - bcs
     - the most current and leakage, and the fastest tank with a hot varactor
   * - tt_cold
     - tt
     - 1.26
     - −40
     - typical
     - the temperature's share of ff_cold
   * - tt_hot
     - tt
     - 1.14
     - 125
     - typical
     - the temperature's share of ss_hot

A skew does its harm by moving the switching points of the detector, the divider's latches and the
buffer's slicers and stages, and it moves them furthest where the overdrive is least. The skewed corners
therefore take the low supply at both temperature ends. ss_cold takes the low supply too, because cold
slow devices leave the bias start-up, the oscillator's tail and the pump the least headroom. ff_hot takes
the high supply, which gives the most tail current, leakage and power. The typical corners pair their
supply with temperature as ss_hot and ff_cold do, so that you can tell how much of a figure at those
corners comes from temperature and how much from process.

The passives follow the transistors at ss_cold (wcs) and ff_hot (bcs), as at the sign-off corners. They
stay typical at the skewed corners, because the spread of the rppd resistors, MIM capacitors and HBTs comes
from other process steps than the N/P skew, and the sign-off corners already take them to both ends.

Running the corners
-------------------

``make corners`` builds the logic and the layouts, empties ``build/corners`` and runs
``benches/corners/run.sh``, which runs each bench once at each corner on one core and prints each run's
start, exit code, CPU time and wall time. Set ``JOBS`` to run several at once (the runs below took four to
seven at a time on the eight-core machine). Each run writes its log, its CPU record and its run folder under
``build/corners``, so runs made at once never share a folder. The script skips a run whose CPU record exists,
so you can restart it after a crash. Set ``CORNERS`` or ``BENCHES`` to run fewer. ``python3
benches/corners/gather.py`` prints every figure, each missed row, where the oscillator's least local gain
lies and the CPU times.

You can run one bench at one corner by hand:

.. code-block:: text

   signoff sim benches/corners/corners.toml duty --corner fs_hot --samples 20 -j 1

Note that ``signoff sim`` without ``--out`` names the runs after the included configuration, so they land in
``build/signoff/sscg.sim.BENCH``. The configuration must never move under ``signoff/``, because CI runs
every configuration there.

Oscillator
----------

The ``vco`` bench sweeps every band over seven tune points from 0.30 to 0.85 V. The limits are those of the
specification's rows. Every row except the two gain rows holds at every corner. ``kvco_spread`` misses at
all ten corners and ``kvco_min`` at the four 125 °C corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - osc_low (GHz)
     - osc_high (GHz)
     - band_overlap (MHz)
     - osc_fine (%)
     - tail_current (mA)
     - tail_margin (mV)
     - kvco_spread (%)
     - kvco_min (MHz/V)
   * - limit
     - ≤ 3.90
     - ≥ 4.10
     - ≥ 1
     - ≥ 6
     - ≤ 4.0
     - ≥ 30
     - ≤ 25
     - ≥ 440
   * - sf_typ
     - 3.625
     - 4.257
     - 309.5
     - 8.93
     - 2.492
     - 194.2
     - 26.4
     - 456.5
   * - fs_typ
     - 3.670
     - 4.308
     - 301.5
     - 8.66
     - 2.533
     - 172.0
     - 29.3
     - 472.6
   * - sf_hot
     - 3.614
     - 4.223
     - 286.0
     - 8.37
     - 2.515
     - 147.1
     - 47.8
     - 299.6
   * - sf_cold
     - 3.626
     - 4.281
     - 329.7
     - 9.45
     - 2.301
     - 153.0
     - 26.0
     - 483.6
   * - fs_hot
     - 3.654
     - 4.285
     - 294.2
     - 8.52
     - 2.541
     - 125.3
     - 30.8
     - 409.1
   * - fs_cold
     - 3.675
     - 4.333
     - 319.2
     - 9.10
     - 2.333
     - 134.8
     - 33.9
     - 461.9
   * - ss_cold
     - 3.695
     - 4.403
     - 316.1
     - 9.08
     - 2.191
     - 96.9
     - 37.3
     - 447.3
   * - ff_hot
     - 3.592
     - 4.144
     - 273.2
     - 7.99
     - 2.834
     - 298.3
     - 44.4
     - 302.8
   * - tt_cold
     - 3.653
     - 4.285
     - 304.4
     - 8.76
     - 2.551
     - 236.8
     - 30.9
     - 448.5
   * - tt_hot
     - 3.634
     - 4.256
     - 291.5
     - 8.48
     - 2.538
     - 136.2
     - 39.2
     - 355.6

At every 125 °C corner the least local gain lies in the top span of band 0 (0.76 to 0.85 V), at 3.59 to
3.69 GHz, below the ratio range (3.863 to 4.101 GHz with spreading). Over the spans that lie wholly inside
the ratio range the least gain is 592.2 MHz/V at sf_hot, 518.2 at fs_hot, 589.8 at ff_hot and 455.3 at
tt_hot, so ``kvco_min`` misses only where the loop never tunes. sf_typ and sf_cold have their least gain in
the same span and meet the row (456.5 and 483.6 MHz/V). At fs_typ, fs_cold, ss_cold and tt_cold it lies at
the other end, in the bottom span (0.30 to 0.39 V) of band 2 or 3 at 4.06 to 4.13 GHz, inside the ratio
range, at 447.3 to 472.6 MHz/V.

In sign-off the same bench reads ``kvco_spread`` at 22.9, 24.5 and 24.5 % and ``kvco_min`` at 486.5, 452.6
and 459.3 MHz/V at tt, ss_hot and ff_cold (clean-clone CI run of d2bd32e, schematic), so ss_hot is the only
125 °C corner that meets ``kvco_min``, and ss_hot and ff_cold meet the spread by 0.5 points.

The spread misses at every off corner, because the gain peaks in the middle of the window at 769 to 899 MHz/V
(``kvco_max_mhz_v``) while its ends fall away. The repaired tail draws less current, and the smaller swing
averages each varactor section's C-V over a narrower window, so the peak rises and the ends fall (LC
oscillator design failures, section "Gain rows on the repaired tail"). sf_hot, ff_hot and tt_hot miss by most
(39.2 to 47.8 %), because the top of band 0 falls furthest there. The tank's common mode falls by about 37 mV
from tt_cold to tt_hot (0.444 to 0.468 V against 0.406 to 0.432 V), which moves the varactors' bias with
temperature against a fixed tune window. No run split the varactor's own curve from this shift.

Note that the bench reads every point from 3.4 ns runs, which do not resolve the varactor gates' relaxation
after the tank starts. Against 150 ns settled transients it read 1.1 % high at tt and 1.8 % high at ff_cold
(LC oscillator design failures, section "Bench reads above the settled oscillator", open item
``vco-bench-settling``), so none of the gain figures above is confirmed. The band top at ff_hot is only
43 MHz (1.0 %) above ``osc_high``, less than that error, and with the bias block's own current the oscillator's
frequency rests on a tail-gate level that no bench settles, at the lower of which the top misses at ff_cold
(section "Tail gate held at its starting level" of the same note, open item ``vco-two-states``). The band top at ff_hot is therefore not shown to hold.

``tail_margin`` holds at every corner, with the least at ss_cold (96.9 mV). Before the tank swings the tail
sits inside triode at the three cold corners with the low supply, where ``tail_rest_margin_mv`` reads
−26.4 mV (sf_cold), −34.0 mV (fs_cold) and −73.8 mV (ss_cold), as it does at ss_hot in sign-off (LC
oscillator design failures, section "Tail in triode at ss_hot"). No row judges that figure, and the
``vco_startup`` bench was not run at these corners.

Bias
----

The ``bias`` bench holds six rows, and every one holds at every corner. ``vset_first_settle_us`` (the time
from enable until vset stays within 5 mV of its 0.30 V level), ib_vco and the power have no row and are
given for the review. The ready margin is the time from the last output's return to within 1 % of its
settled value to ready.

.. list-table::
   :header-rows: 1

   * - Corner
     - vset_ripple (mV)
     - bias_startup
     - bias_start_vset (mV)
     - bias_start_current (%)
     - bias_ready_time (µs)
     - bias_ready_margin (µs)
     - vset_first_settle_us (µs)
     - ib_vco (µA)
     - power (mW)
   * - limit
     - ≤ 5
     - ≥ 1
     - ≤ 5
     - ≤ 1
     - ≤ 0.98
     - ≥ 0
     - no row
     - no row
     - no row
   * - sf_typ
     - 0.108
     - 1
     - 0.21
     - 0.0013
     - 0.392
     - 0.102
     - 0.323
     - 58.9
     - 0.741
   * - fs_typ
     - 0.046
     - 1
     - 0.28
     - 0.0005
     - 0.385
     - 0.099
     - 0.575
     - 52.5
     - 0.702
   * - sf_hot
     - 0.195
     - 1
     - 0.65
     - 0.0005
     - 0.348
     - 0.045
     - 0.295
     - 59.3
     - 0.756
   * - sf_cold
     - 0.021
     - 1
     - 0.48
     - 0.0014
     - 0.458
     - 0.096
     - 0.379
     - 58.2
     - 0.645
   * - fs_hot
     - 0.223
     - 1
     - 0.35
     - 0.0005
     - 0.358
     - 0.038
     - 0.583
     - 52.1
     - 0.716
   * - fs_cold
     - 0.031
     - 1
     - 0.43
     - 0.0006
     - 0.445
     - 0.099
     - 0.558
     - 52.5
     - 0.612
   * - ss_cold
     - 0.079
     - 1
     - 4.27
     - 0.0029
     - 0.602
     - 0.121
     - 0.688
     - 54.0
     - 0.584
   * - ff_hot
     - 0.335
     - 1
     - 0.79
     - 0.0018
     - 0.296
     - 0.039
     - 0.649
     - 58.3
     - 0.960
   * - tt_cold
     - 0.027
     - 1
     - 0.21
     - 0.0022
     - 0.441
     - 0.110
     - 0.614
     - 55.7
     - 0.730
   * - tt_hot
     - 0.099
     - 1
     - 0.45
     - 0.0008
     - 0.352
     - 0.041
     - 0.546
     - 55.7
     - 0.738

The ready margin is 38 to 45 ns at the four 125 °C corners and 96 to 121 ns elsewhere. Ready waits for every
settling condition to hold for about 110 ns, which covers ib_vco's overshoot when hot (Design failures: bias
generator and loop filter, section "Ready rose during the output reference's overshoot when hot"). The
slowest ready is 0.602 µs at ss_cold, against the row's 0.98 µs.

The closest row is ``bias_start_vset`` at ss_cold, 4.27 mV against 5 mV. That start begins with vset at the
supply and code 00, so the preset buffer's output node ox is still at the supply when ready rises and the
coupling capacitor charges to 0.65 V instead of its rest voltage. The pull-down's gate then falls about 70 mV
below its bias as ox returns, and vset undershoots (same note, section "Ready and first preset after both
fixes"). The sequencer keeps hold low until ready, so it never makes this start.

Core-clock duty cycle
---------------------

Each corner ran 20 mismatch samples with the bench's fixed seeds. The buffer switched on every sample at
every corner, ss_cold included. The duty cycle follows the N/P skew. The fs corners sit at 47.4 to 48.4 %
and the sf corners at 51.4 to 53.0 %, so ``duty_low`` misses at the three fs corners and ``duty_high`` at
the three sf corners. The other four corners meet both rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - duty_low (%)
     - duty_high (%)
     - samples outside 48 to 52 %
     - phase_skew, stretch (ps)
     - samples over 5 ps
     - σ of duty_min_pct (points)
   * - limit
     - ≥ 48
     - ≤ 52
     -
     - ≤ 5
     -
     -
   * - sf_typ
     - 51.37
     - 52.12
     - 5
     - 5.62
     - 1
     - 0.160
   * - fs_typ
     - 47.42
     - 48.26
     - 20
     - 4.53
     - 0
     - 0.142
   * - sf_hot
     - 52.04
     - 52.96
     - 20
     - 6.34
     - 1
     - 0.196
   * - sf_cold
     - 51.55
     - 52.29
     - 12
     - 6.24
     - 1
     - 0.163
   * - fs_hot
     - 47.55
     - 48.37
     - 17
     - 4.78
     - 0
     - 0.161
   * - fs_cold
     - 47.48
     - 48.26
     - 20
     - 5.73
     - 1
     - 0.144
   * - ss_cold
     - 48.34
     - 49.22
     - 0
     - 9.03
     - 5
     - 0.167
   * - ff_hot
     - 50.20
     - 51.27
     - 0
     - 4.71
     - 0
     - 0.193
   * - tt_cold
     - 49.43
     - 50.17
     - 0
     - 4.69
     - 0
     - 0.132
   * - tt_hot
     - 49.85
     - 50.68
     - 0
     - 5.62
     - 1
     - 0.175

The misses come from the nominal design, not from mismatch, whose σ is 0.13 to 0.20 points at every corner.
The buffer's DC loop holds each output's mean at its own slicer's trip point, and that trip point follows the
n/p ratio. Without mismatch the duty cycle reads 47.85 % at fs_typ and 52.56 % at sf_hot (Core-clock duty
cycle, section "Moving NMOS against PMOS"). A loop on the mean of both phases and a replica trip point mixed
into the slicer bias were tried and not kept (Core-clock buffer failures). The dependence stands as the open
item ``buffer-np-skew``, and design review finding R15 is partly fixed.

The stretch row ``phase_skew`` misses at six corners. Sample 6 has the largest skew at nine of the ten
corners, and at all three sign-off corners too (5.12, 6.03 and 4.12 ps at tt, ss_hot and ff_cold in the
clean-clone CI run of d2bd32e), so the skew is that sample's mismatch of the two phases' paths. At ss_cold
five samples pass 5 ps and sample 6 reaches 9.03 ps. The spread of the skew over the samples is also the
largest there (σ 2.32 ps, against 1.00 to 1.34 ps elsewhere), because the cold slow devices at 1.14 V run with
the least overdrive, where the thresholds' mismatch weighs most. An output pair of 6 µm and 12 µm brought
sample 6 at ss_hot and tt below 5 ps in scratch runs, but made samples at ss_cold switch irregularly again, so
it was not kept (Core-clock buffer failures, section "Half-periods skipped at ss_cold").

Lock from reset
---------------

The ``lock`` bench locked at every corner. It holds no row of its own. The limit below is that of the
``lock_time`` row, which the model bench holds at the sign-off corners, and the 30 MHz is the oscillator fit's
own limit on the settling correction of its staircase. The state times are the model's.

.. list-table::
   :header-rows: 1

   * - Corner
     - lock_time (µs)
     - BIAS (µs)
     - CAL (µs)
     - CLOSE (µs)
     - oscillator fit's largest correction (MHz)
     - detector up to down ratio
   * - limit
     - ≤ 10 (model bench's row)
     -
     -
     -
     - 30
     -
   * - sf_typ
     - 7.29
     - 0.39
     - 3.75
     - 2.09
     - −15.2
     - 0.979
   * - fs_typ
     - 6.92
     - 0.37
     - 3.75
     - 1.72
     - +9.7
     - 0.921
   * - sf_hot
     - 6.85
     - 0.35
     - 3.75
     - 1.87
     - +17.3
     - 1.015
   * - sf_cold
     - 7.03
     - 0.45
     - 3.75
     - 1.87
     - −11.4
     - 0.998
   * - fs_hot
     - 6.87
     - 0.35
     - 3.75
     - 1.88
     - +12.7
     - 1.009
   * - fs_cold
     - 6.85
     - 0.44
     - 3.75
     - 1.71
     - −8.4
     - 0.853
   * - ss_cold
     - 7.40
     - 0.60
     - 3.75
     - 2.03
     - +13.0
     - 0.784
   * - ff_hot
     - 6.44
     - 0.29
     - 3.04
     - 1.99
     - −18.0
     - 0.993
   * - tt_cold
     - 6.94
     - 0.44
     - 3.75
     - 1.84
     - −16.3
     - 0.892
   * - tt_hot
     - 7.11
     - 0.35
     - 3.75
     - 1.99
     - +10.0
     - 1.013

The slowest lock is 7.40 µs at ss_cold, which also spends the longest in BIAS (0.60 µs). The fits read ss_cold
furthest from the other corners. The detector's down pulse is 372 ps against 140 to 273 ps, its up to down
ratio 0.784, and the fitted detector misses the transistor's cycle charges by up to 8.54 fC (0.17 to 5.47 fC
elsewhere). The pump fit's hold resistance is 1304 Ω against 71 to 455 Ω, which belongs to the pump (Model
failures, section "Pump's up current at ss_cold read from the undefined start"). The detector figures were
not traced, and the pump's own ``pfd_cp`` bench was not run at these corners.

The divider fit reads the buffer's delay at ss_cold as 56 ps, against 124 to 235 ps elsewhere. The fit takes
each fb edge from the last rising tank crossing before it, so it reads the delay modulo one tank period
(250 ps at its 4 GHz drive), and the ss_cold figure may stand for about 306 ps. This was not checked. If it
does, the fitted loop at ss_cold runs with one tank period too little delay.

Failures
--------

.. list-table::
   :header-rows: 1

   * - Corners
     - Figure
     - Cause as found
     - State
   * - every corner
     - ``kvco_spread`` 26.0 to 47.8 % against 25
     - the repaired tail's smaller swing raises the gain's peak in the middle of the window and lowers its
       ends, most at the top of band 0 when hot
     - open, and not confirmed, because the bench reads from 3.4 ns runs (``vco-bench-settling``)
   * - sf_hot, fs_hot, ff_hot, tt_hot
     - ``kvco_min`` 299.6 to 409.1 MHz/V against 440
     - the local gain falls in the top span of band 0, below the ratio range
     - open, as above
   * - ff_hot
     - ``osc_high`` 4.144 GHz against 4.10, met
     - the 1.0 % margin is less than the bench's reading error, and the bias block's current lowers the top
     - open (``vco-bench-settling``, ``vco-two-states``)
   * - sf_cold, fs_cold, ss_cold
     - ``tail_rest_margin_mv`` −26.4 to −73.8 mV (no row)
     - the tail sits inside triode before the tank swings, as at ss_hot
     - open, no row
   * - fs_typ, fs_hot, fs_cold
     - ``duty_low`` 47.42 to 47.55 % against 48
     - each slicer's trip point follows the n/p ratio
     - open (``buffer-np-skew``, R15 partly fixed)
   * - sf_typ, sf_hot, sf_cold
     - ``duty_high`` 52.12 to 52.96 % against 52
     - the same
     - open, as above
   * - sf_typ, sf_hot, sf_cold, fs_cold, ss_cold, tt_hot
     - ``phase_skew`` (stretch) 5.62 to 9.03 ps against 5
     - mismatch of the two phases' paths, mostly in sample 6 and worst at the least overdrive
     - open, stretch
   * - ss_cold
     - detector fit's up to down ratio 0.784 and charge error 8.54 fC (no row)
     - not traced
     - open
   * - ss_cold
     - divider fit's buffer delay 56 ps (no row)
     - probably read modulo one tank period, not checked
     - open

Earlier runs
------------

The same benches ran at the same corners on commit 45ed90d, before the repairs of this design. The ``lock``
bench then stopped in its fits at five corners. At fs_typ, fs_hot, fs_cold and tt_cold the detector fit
started from a DC solution that left the dn flop set, and it now starts with both flops cleared. At ss_cold
the divider fit found no operating point, and its detector load is now powered from the divider's ramped
supply. The chain then did not divide at ss_cold, because the buffer skipped half-periods there, and the
buffer's slicers were given more swing (Core-clock buffer failures, section "Half-periods skipped at
ss_cold"). On the oscillator of the fourth gain-row attempt the oscillator fit then passed its settling limit
at ff_hot, tt_hot and fs_hot, and its chains now start near the oscillating common mode and full swing (Model
failures). The ``bias`` bench read ``startup_ok`` 0 at ss_cold and sf_cold, because the first preset after
enable settled slowly, and ready rose 11 to 20 ns early at the 125 °C corners. Ready now holds for about 110
ns after the detectors release, and the preset buffer's pull-down gate is tied to its bias until ready (Design
failures: bias generator and loop filter). The ``vco`` figures of that commit came from the oscillator before
its tail repair and are not comparable. Those runs took about 60 core-minutes.

CPU time
--------

The CPU time is the user and system time of each ``signoff sim`` command with its children, on a machine
that four to seven of these runs and other work shared. Every run finished. The ``vco`` runs exit 1 at every
corner and the ``duty`` runs at the six skewed corners, because a row missed.

.. list-table::
   :header-rows: 1

   * - Corner
     - vco (s)
     - bias (s)
     - duty (s)
     - lock (s)
     - Sum (s)
   * - sf_typ
     - 117.8
     - 45.2
     - 52.4
     - 143.9
     - 359.3
   * - fs_typ
     - 112.4
     - 38.9
     - 55.3
     - 143.7
     - 350.3
   * - sf_hot
     - 124.2
     - 39.3
     - 54.1
     - 142.6
     - 360.2
   * - sf_cold
     - 131.9
     - 41.6
     - 67.7
     - 126.4
     - 367.6
   * - fs_hot
     - 127.2
     - 40.0
     - 66.5
     - 117.1
     - 350.8
   * - fs_cold
     - 153.0
     - 52.0
     - 52.3
     - 148.7
     - 406.0
   * - ss_cold
     - 132.1
     - 43.9
     - 52.9
     - 156.5
     - 385.4
   * - ff_hot
     - 112.0
     - 48.8
     - 55.6
     - 140.3
     - 356.7
   * - tt_cold
     - 128.5
     - 45.4
     - 65.7
     - 124.7
     - 364.3
   * - tt_hot
     - 114.4
     - 34.3
     - 68.0
     - 114.2
     - 330.9
   * - all
     - 1253.5
     - 429.4
     - 590.5
     - 1358.1
     - 3631.5

The 40 runs took 3,631.5 s of CPU (60.5 core-minutes) in all. The runs that these replaced are not
counted. They are the first ``duty`` runs, made before the buffer's last change, and the ``lock`` runs on
5bd85ff, which stopped in the oscillator fit at ff_hot, fs_hot and tt_hot.
