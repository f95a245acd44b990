Corners outside sign-off
========================

Sign-off runs every bench at three corners: tt (1.20 V, 27 °C), ss_hot (1.14 V, 125 °C, wcs passives) and
ff_cold (1.26 V, −40 °C, bcs passives). The configuration ``benches/corners/corners.toml`` includes the
sign-off configuration and adds ten corners that pair the kit's skewed process corners and the other
temperature ends with a supply. The ``vco``, ``bias``, ``duty`` and ``lock`` benches were run once at each
of them. These runs are not part of CI and gate nothing, because the specification's rows hold at the
three sign-off corners only. A miss here is a finding for the design review, not a sign-off failure.

Every figure in the tables comes from one run a bench and corner on commit 45ed90d, one core, with the
benches, cells and netlists exactly as the sign-off configuration holds them. The scratch simulations
named in the text ran copies of the same decks, with the same models, on the same commit. The ``vco`` bench simulates
the oscillator's schematic with the divider's merged extraction on the tank. The ``bias`` bench is
schematic. The ``duty`` bench holds the merged extractions of the divider and the buffer, 20 mismatch
samples a corner. The ``lock`` bench fits the model to the schematic oscillator, bias, detector and pump
and to the extracted divider and buffer, and runs the fitted model's lock from reset at ratio 13.33.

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
``benches/corners/run.sh``, which runs each bench once at each corner on one core, in the order of the
table above, and prints its progress. The script keeps each run's log, CPU time and run folder in
``build/corners``, because the next run of the same bench empties its folder under ``build/signoff``. It
skips a run whose CPU record exists, so you can restart it after a crash. Set ``CORNERS`` or ``BENCHES``
to run fewer. ``python3 benches/corners/gather.py`` prints every figure, each missed row, where the
oscillator's least local gain lies and the CPU times.

You can run one bench at one corner by hand:

.. code-block:: text

   signoff sim benches/corners/corners.toml duty --corner fs_hot --samples 20 -j 1

Note that ``signoff sim`` names the runs after the included configuration, so they land in
``build/signoff/sscg.sim.BENCH``. The configuration must never move under ``signoff/``, because CI runs
every configuration there.

Oscillator
----------

The ``vco`` bench sweeps every band over seven tune points from 0.30 to 0.85 V. The limits are those of the
specification's rows. Every row except the two gain rows holds at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - osc_low (GHz)
     - osc_high (GHz)
     - band_overlap (MHz)
     - osc_fine (%)
     - tail_current (mA)
     - kvco_spread (%)
     - kvco_min (MHz/V)
   * - limit
     - ≤ 3.90
     - ≥ 4.10
     - ≥ 1
     - ≥ 6
     - ≤ 4.0
     - ≤ 25
     - ≥ 440
   * - sf_typ
     - 3.668
     - 4.290
     - 281.3
     - 8.15
     - 3.287
     - 24.8
     - 426.1
   * - fs_typ
     - 3.718
     - 4.355
     - 285.6
     - 8.12
     - 3.273
     - 19.3
     - 461.6
   * - sf_hot
     - 3.668
     - 4.274
     - 265.9
     - 7.77
     - 3.306
     - 48.6
     - 281.6
   * - sf_cold
     - 3.679
     - 4.328
     - 300.2
     - 8.60
     - 2.999
     - 21.1
     - 482.3
   * - fs_hot
     - 3.708
     - 4.346
     - 282.2
     - 8.13
     - 3.291
     - 32.1
     - 387.6
   * - fs_cold
     - 3.730
     - 4.395
     - 302.8
     - 8.58
     - 2.969
     - 24.7
     - 457.7
   * - ss_cold
     - 3.757
     - 4.483
     - 305.1
     - 8.68
     - 2.735
     - 25.4
     - 462.4
   * - ff_hot
     - 3.636
     - 4.177
     - 254.3
     - 7.43
     - 3.735
     - 50.3
     - 253.6
   * - tt_cold
     - 3.693
     - 4.319
     - 278.7
     - 8.03
     - 3.316
     - 26.8
     - 410.9
   * - tt_hot
     - 3.688
     - 4.311
     - 275.6
     - 7.97
     - 3.305
     - 40.9
     - 329.4

The gain rows miss at six corners. At every 125 °C corner the local gain of the window's top span (0.76 to
0.85 V) falls in every band, to between 254 and 325 MHz/V at ff_hot and between 282 and 358 MHz/V at
sf_hot, while every span below 0.665 V stays above 550 MHz/V. The varactor's capacitance therefore
flattens before the window's top when it is hot, whatever the process. fs_hot (387.6 MHz/V) is the
mildest hot case, and ss_hot reads 434.1 MHz/V in sign-off (commit 349bde2, Datasheet, Performance). The
lowest span lies in band 0 at 3.64 to 3.74 GHz, below the ratio range (3.863 to 4.101 GHz with
spreading), but the low gain is not confined to it. Over the spans that lie wholly inside the ratio range
the least gain is 347.4 MHz/V at sf_hot, 416.1 at tt_hot, 469.2 at fs_hot and 527.8 at ff_hot. sf_typ
misses kvco_min in the same top span of band 0 (426.1 MHz/V at 3.67 to 3.71 GHz) and reads 493.7 MHz/V
inside the ratio range.

At tt_cold the least gain (410.9 MHz/V) lies at the other end, in the bottom span (0.30 to 0.39 V) of
band 0 at 3.965 to 4.002 GHz, inside the ratio range, with a spread of 26.8 %. fs_typ, fs_cold and
ss_cold have their least gain in the same bottom span and meet kvco_min (457.7 to 462.4 MHz/V), and
ss_cold misses kvco_spread by 0.4 points.

The tank's common mode falls by about 37 mV from tt_cold to tt_hot (0.504 to 0.530 V against 0.466 to
0.493 V), which moves the varactor's bias with temperature. No run split the varactor's own curve from
this shift, so the cause found is the varactor's operating range moving with temperature against a fixed
tune window. Every corner at which the ``lock`` bench reached its lock run locked, the slowest in
7.29 µs at sf_hot.

Bias
----

The ``bias`` bench has one row, ``vset_ripple``, which holds everywhere. Its other figures have no row and
are given for the review. The ready margin is the time from the last output's return to within 1 % of its
settled value to ready, so a negative margin means that ready rose first. The preset at the 0.30 V setting
is the mean over 2.3 to 2.5 µs of the first run, 1.8 µs after enable, and its settled value is 0.2508 of
the supply (0.286 V at 1.14 V).

.. list-table::
   :header-rows: 1

   * - Corner
     - vset_ripple (mV)
     - startup_ok
     - ready (µs)
     - ready margin (µs)
     - ib_vco (µA)
     - ib_cp (µA)
     - preset at the 0.30 V setting (V)
     - power (mW)
   * - limit
     - ≤ 5
     - no row
     - no row
     - no row
     - no row
     - no row
     - no row
     - no row
   * - sf_typ
     - 0.149
     - 1
     - 0.334
     - 0.045
     - 58.9
     - 50.1
     - 0.312
     - 0.690
   * - fs_typ
     - 0.114
     - 1
     - 0.326
     - 0.040
     - 52.5
     - 50.2
     - 0.302
     - 0.671
   * - sf_hot
     - 0.201
     - 1
     - 0.292
     - -0.011
     - 59.3
     - 46.9
     - 0.288
     - 0.709
   * - sf_cold
     - 0.130
     - 0
     - 0.402
     - 0.039
     - 58.2
     - 48.0
     - 0.327
     - 0.606
   * - fs_hot
     - 0.456
     - 1
     - 0.300
     - -0.020
     - 52.1
     - 46.9
     - 0.286
     - 0.679
   * - fs_cold
     - 0.066
     - 1
     - 0.388
     - 0.042
     - 52.5
     - 48.0
     - 0.285
     - 0.585
   * - ss_cold
     - 0.265
     - 0
     - 0.542
     - 0.061
     - 54.0
     - 43.6
     - 0.338
     - 0.547
   * - ff_hot
     - 0.262
     - 1
     - 0.239
     - -0.018
     - 58.3
     - 57.7
     - 0.329
     - 0.930
   * - tt_cold
     - 0.121
     - 1
     - 0.378
     - 0.048
     - 55.7
     - 53.1
     - 0.324
     - 0.677
   * - tt_hot
     - 0.206
     - 1
     - 0.295
     - -0.016
     - 55.7
     - 46.9
     - 0.285
     - 0.702

``startup_ok`` is 0 at ss_cold and sf_cold, where each of the three starts (every node at 0 V, a supply
ramp, the zero-current state) fails its comparison with the first run. The bias starts correctly in every
one of them. Scratch transients of the bench's own deck at ss_cold show ib_vco within 0.01 % of the first
run's value and vset at 0.286 to 0.288 V from 0.5 µs after the all-zero start, with ready high from 1 µs.
The reference they are compared with is wrong, because the first run's preset has not settled in its
window. After enable, vset starts from the 0.44 V (ss_cold) or 0.50 V (sf_cold) that the disabled buffer
leaves and falls at 70 to 130 mV/µs, reaching 0.338 V and 0.327 V in the window instead of 0.286 V. With
the setting held at 0.30 V it comes within 5 mV of its settled value 2.76 µs (ss_cold) and 2.69 µs
(sf_cold) after enable. The slope is that of about 5 µA into the filter's 66 pF. The cause lies in the
class AB output. When disabled, xdrive_off parks ox at the supply, so ox cannot rise and lift the
pull-down's gate oy through the 2 pF coupling capacitor, and oy charges only through the 400 µm rppd. The
probes at ss_cold read oy at 0.29 V 0.5 µs after enable against 0.47 V on its bias diode yb, with ox at
1.09 V, and oy still 60 to 80 mV below yb from 1 to 2 µs after enable, so the pull-down conducts a small
part of its 60 µA rest current. The later steps, with ox away from the rail, settle in 0.52 to 0.56 µs
at every corner. In the sequencer the first preset is 0.57 V in the VCO state, so no run shows whether the
slow sink reaches the part, and the bench's reference window is too early at the cold corners with the
slow PMOS.

The ready margin is negative at every 125 °C corner, by 11 to 20 ns. A scratch transient of the first run at
ff_hot shows ib_vco overshooting its settled value by 5.9 % 0.22 µs after enable, still 2.9 % high when
ready rises 0.239 µs after enable, and within 1 % 18 ns later. The settling detectors watch the output
reference and the pump reference, not the oscillator's sink, whose overshoot outlasts the 55 ns hold before
ready when hot. The bench's ``ready_level_pct`` reads the lowest of the outputs just after ready, so an
overshoot does not lower it.

Core-clock duty cycle
---------------------

Each corner ran 20 mismatch samples with the bench's fixed seeds. Every sample meets both duty rows. The
skew moves the duty cycle by 2.2 to 2.6 points from fs to sf at each temperature, so the fs corners come
within 0.29 to 0.36 points of the lower limit and sf_hot within 0.25 points of the upper.

.. list-table::
   :header-rows: 1

   * - Corner
     - duty_low (%)
     - duty_high (%)
     - phase_skew, stretch (ps)
     - σ of duty_low over the samples (points)
   * - limit
     - ≥ 48
     - ≤ 52
     - ≤ 5
     -
   * - sf_typ
     - 50.50
     - 51.34
     - 3.11
     - 0.0989
   * - fs_typ
     - 48.33
     - 49.22
     - 2.98
     - 0.106
   * - sf_hot
     - 50.85
     - 51.76
     - 3.45
     - 0.116
   * - sf_cold
     - 50.60
     - 51.45
     - 3.96
     - 0.0953
   * - fs_hot
     - 48.29
     - 49.21
     - 3.34
     - 0.114
   * - fs_cold
     - 48.36
     - 49.24
     - 3.41
     - 0.101
   * - ss_cold
     - 49.11
     - 49.65
     - 5.10
     - 0.134
   * - ff_hot
     - 49.60
     - 50.48
     - 2.56
     - 0.128
   * - tt_cold
     - 49.47
     - 50.23
     - 2.82
     - 0.0896
   * - tt_hot
     - 49.58
     - 50.50
     - 3.39
     - 0.115

The stretch row ``phase_skew`` misses at ss_cold in one sample of 20 (sample 19, 5.096 ps between the
falling edges of the two phases and 3.43 ps between the rising). Its four cycles agree within 0.02 ps,
so the skew is a steady mismatch of the two phases' paths, not noise of the measurement. Its spread over the samples (σ 1.45 ps)
is the largest of any corner, against 0.63 to 1.07 ps elsewhere, because the cold slow devices at 1.14 V
run with the least overdrive, where the thresholds' mismatch weighs most.

Lock from reset
---------------

The ``lock`` bench holds no row of its own. The limit below is the ``lock_time`` row's, which the model
bench holds at the sign-off corners. The times of the CAL and CLOSE states are the model's.

.. list-table::
   :header-rows: 1

   * - Corner
     - lock_time (µs)
     - cal (µs)
     - close (µs)
     - Result
   * - limit
     - ≤ 10 (model bench's row)
     -
     -
     -
   * - sf_typ
     - 7.19
     - 3.75
     - 1.88
     - locked
   * - fs_typ
     - —
     -
     -
     - detector fit failed
   * - sf_hot
     - 7.29
     - 3.75
     - 2.00
     - locked
   * - sf_cold
     - 6.87
     - 3.75
     - 1.71
     - locked
   * - fs_hot
     - —
     -
     -
     - detector fit failed
   * - fs_cold
     - —
     -
     -
     - detector fit failed
   * - ss_cold
     - —
     -
     -
     - stopped at 10 minutes in the divider fit
   * - ff_hot
     - 6.15
     - 3.04
     - 1.91
     - locked
   * - tt_cold
     - —
     -
     -
     - detector fit failed
   * - tt_hot
     - 6.90
     - 3.75
     - 1.79
     - locked

The bench failed at five of the ten corners before its lock run, in its fits.

At fs_typ, fs_hot, fs_cold and tt_cold the detector fit stops with "the detector did not fire once a
cycle". The fit's deck starts from the DC operating point, and each flop's precharged node qb has no
static driver while its clock is low, so the DC solution leaves it near mid-rail. A scratch operating
point of the detector alone reads qb at 0.56 and 0.59 V at fs_typ against 0.73 and 0.76 V at tt. The dn
flop's output inverter (3 µm PMOS over 0.4 µm NMOS) has a high switching threshold and reads that level as
a set flop, while the up flop's (0.5 µm over 1.5 µm) has a low one and reads it as clear. The saved
waveforms show dn above half the supply at the start at these four corners (0.80 to 1.15 V) and below it at
the others, so dn rises only twice in the fit's three cycles. At fs_hot and fs_cold the first reset then
pairs each divider edge with the next reference edge, and up misses a cycle too. The flops start in an
undefined state, as a detector may at power-up, and the fit assumes both clear. A start that sets both
flops (an initial condition on qb, or a reset pulse before the first edge) would remove the failure.

At ss_cold the pump and detector fits pass and the divider fit (``fit_mmd``) never finishes. In a scratch
run of its deck ngspice cannot find the operating point, with a singular matrix at ib_div and both gmin
and source stepping failing, and falls back on a transient operating point, which had not finished after
100 s. The bench stopped at its 10-minute limit. The model bench runs the same fit at ss_hot in sign-off
and has its figures there (Datasheet, Performance).

The ss_cold fits that did pass read a pump far from every other corner. The detector fit gives an up to
down current ratio of 3.19 (0.99 to 1.03 at the five corners that locked) and cycle charges of +270, +66
and +98 fC against about +31, −27 and +2 fC there, and the pump fit gives 47 % of the up current 100 mV
below the supply (97 to 100 % there) and a hold resistance of 1304 Ω. Even with a divider fit the model would have run on that
pump. The cause was not traced, and the pump's own bench was not run at ss_cold.

Failures
--------

.. list-table::
   :header-rows: 1

   * - Corners
     - Figure
     - Cause as found
     - State
   * - sf_hot, fs_hot, ff_hot, tt_hot, tt_cold, sf_typ
     - ``kvco_min`` 253.6 to 426.1 MHz/V against 440
     - local gain falls at the window's top in every band when hot and in band 0 at sf_typ, and at its
       bottom in band 0 at tt_cold
     - open, the circuit is unchanged
   * - sf_hot, fs_hot, ff_hot, tt_hot, tt_cold, ss_cold
     - ``kvco_spread`` 25.4 to 50.3 % against 25
     - the same slopes
     - open
   * - ss_cold, sf_cold
     - ``startup_ok`` 0 (no row)
     - the first run's preset has not settled in its window, because the parked output stage sinks a
       small part of its rest current after enable
     - open, bench reference and buffer
   * - sf_hot, fs_hot, ff_hot, tt_hot
     - ready margin −11 to −20 ns (no row)
     - ib_vco overshoots by up to 5.9 % after enable and is still 2.9 % high at ready
     - open
   * - ss_cold
     - ``phase_skew`` (stretch) 5.096 ps against 5
     - mismatch in one sample at the least overdrive
     - open, stretch
   * - fs_typ, fs_hot, fs_cold, tt_cold
     - ``lock`` bench failed in its detector fit
     - the fit starts the detector from a DC solution that leaves dn set
     - open, model fit
   * - ss_cold
     - ``lock`` bench stopped at its 10-minute limit
     - the divider fit's operating point does not converge
     - open, model fit
   * - ss_cold
     - pump fit's up to down ratio 3.19 (no row)
     - not traced
     - open

CPU time
--------

The CPU time is the user and system time of each ``signoff sim`` command with its children, on a machine
that other runs shared.

.. list-table::
   :header-rows: 1

   * - Corner
     - vco (s)
     - bias (s)
     - duty (s)
     - lock (s)
     - Sum (s)
   * - sf_typ
     - 154.4
     - 40.7
     - 67.0
     - 115.7
     - 377.8
   * - fs_typ
     - 130.7
     - 36.9
     - 58.3
     - 89.0
     - 314.9
   * - sf_hot
     - 101.3
     - 38.9
     - 70.4
     - 127.1
     - 337.7
   * - sf_cold
     - 125.2
     - 31.0
     - 50.4
     - 104.2
     - 310.8
   * - fs_hot
     - 98.1
     - 27.7
     - 47.8
     - 70.0
     - 243.6
   * - fs_cold
     - 133.0
     - 49.6
     - 63.0
     - 105.5
     - 351.1
   * - ss_cold
     - 135.6
     - 39.3
     - 76.6
     - 98.2 (see below)
     - 349.7
   * - ff_hot
     - 124.2
     - 32.6
     - 52.6
     - 97.0
     - 306.4
   * - tt_cold
     - 99.5
     - 30.7
     - 51.7
     - 76.2
     - 258.1
   * - tt_hot
     - 86.6
     - 29.1
     - 58.9
     - 119.0
     - 293.6
   * - all
     -
     -
     -
     -
     - 3143.7

The 98.2 s of the ss_cold ``lock`` run leave out its ``fit_mmd`` ngspice process, which signoff stopped at
the time-out and which had run for about 480 s of CPU, so the runs took about 3,620 s (60 core-minutes)
in all. The scratch transients and operating points that traced the causes above took under 3 minutes
more.
