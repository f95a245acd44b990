Loop failures
=============

Each section gives a failure met while the whole loop was closed on the ``loop`` bench, with its cause and
the fix. The figures are from the schematic netlists.

No operating point for the whole loop
-------------------------------------

The first transistor run stopped before its first time step, because gmin stepping, source stepping and
the transient operating point all failed. Every block found its own operating point, and so did the
oscillator, divider, buffer and multi-modulus divider together. The detector failed as soon as the pump
was connected. With both inputs low the detector's dynamic node ``qb`` has no DC path, the shunt that
makes the matrix regular pulls it low, and the reset loop then sits at a mid-rail balance (``rst`` at
0.53 V). The multi-modulus divider, clocked by the buffer's self-biased mid-rail output, adds its own
rings.

The loop bench now solves the clocked blocks alone first (``model/loop_decks/logic_cut.sp``). That deck
places the multi-modulus divider and the detector under the loop top's own instance names, with the
divider's clock and the detector's inputs on ground, where every node is defined. The whole loop's
operating point holds those nodes at the values found and solves the rest by Newton from scratch,
which converged at tt, ss_hot and ff_cold, and the cut resolves within picoseconds of the start. The
loop top itself is included unchanged. Every node is
also shunted by 10 GΩ, which leaks 0.1 nA at 1.2 V. Seeding every node with ``.nodeset`` converged at
tt but not at ss_hot, and forcing every node with ``.ic`` stopped the first time step at ss_hot in a
varactor, whose coupling no longer matched the tank's kick.

Oscillator gain of the wrong sign
---------------------------------

The oscillator's varactor is coupled to the tank and its source and drain sit on vtune, so its gain is
negative (−661 MHz/V at tt). With the detector wired as drawn the loop would have pushed vtune the wrong
way. The loop top now feeds the reference to the detector's ``div`` input and the divider to its ``ref``
input, so a late divider pulls vtune down and speeds the oscillator up. The behavioural loop's template
has the same swap, and its nominal gain is −500 MHz/V.

Pump switched on in the middle of the run
-----------------------------------------

The first ten-cycle run kept the pump code at zero until 2 ns before the first aligned edge and then set
it to 6. The replica amplifier needs up to 0.25 µs to follow a code change, so the pump delivered an
imbalance that was larger than the 0.42 ns phase error, and cp_out rose by 7.6 mV where it had to fall.
The code is now set from the start, and the run is held through ``hold`` (pump parked on its replica
node, vtune tied to vset) until 2 ns before the first aligned edge, as calibration leaves it.

Detector paired the wrong edges at the release
----------------------------------------------

At ff_cold, cp_out rose by about 0.1 V within 2 ns of the release of hold, before the aligned pair of
edges arrived, and the run read a correction of the wrong sign (cp_out up by 55 mV with the reference
0.43 ns ahead). The multi-modulus divider gave its first edge at 1.6 ns, before the reference's first
rising edge, so the detector paired every reference edge with the divider edge before it. An up state
was then pending through the release and pumped for 2 ns. Where the bench's reference would leave the
detector waiting at the release, it now gives one extra rising edge at 0.3 ns, ahead of the divider's
first edge. The bench also makes a second short run with the reference 0.5 ns behind and judges the sign
of the difference between the two first comparisons. After the fix cp_out stepped −20.7 mV with the
reference ahead and +25.1 mV with it behind at ff_cold.

Modulator word undefined at the start
-------------------------------------

At ss_hot the released run's starting error came out as −2.1 ns where the held run promised +0.43 ns.
Verilator starts the modulator's registers at zero, and it loads the reset word only on a clock edge, so
p read 0 (N = 8) until the first falling reference edge. That edge fell after the divider's first load
point in one run and before it in the other, and the two runs' divider edges drifted apart by five core
cycles. The bench now starts the reference high with a falling edge at 0.2 ns and holds the modulator in
reset (N = 13) until hold is released, so both runs give the same divider edges up to the release.

Power window past the last time point
-------------------------------------

The ten-cycle run at tt and ss_hot stopped with "window lies outside the run", because ngspice's last time
point fell a few femtoseconds short of the stop time computed in Python. The mean power is now taken up to
the run's own last time point.

Wake edge swallowed the first aligned edge
------------------------------------------

The first ten-cycle run in one transient gave nine reference edges after the release instead of ten,
and the bench stopped. The reference is the sum of four pulse sources in series, and the wake pulse
had the reference's full high time of 3.28 ns. It was still high when the first aligned pulse rose
0.5 ns before its divider edge, so the sum never fell and the first aligned rising edge was lost.
The wake pulse is now 0.4 ns wide and ends before the earliest release.

Phase error drifted through the leading cycles
----------------------------------------------

With the reference placed 0.5 ns ahead at the release, the phase errors at tt ran 404, 222, 12,
−214 and −448 ps over the five leading comparisons, so the reference no longer led by the fifth. The
modulator leaves reset through its synchroniser and gives N = 13 for five periods before its first
14, and the held oscillator ran 0.5 % slow (1.9896 GHz), so the divider gained about 200 ps a
period on the reference. A lagging train placed from the start by a fixed 1 ns shift then lagged by
1.7 to 1.9 ns. The bench now stops the run after the fifth comparison, predicts the next divider
edge from the last one, the word loaded for it and the core clock's period, and starts the lagging
train 0.5 ns after it (−499 ps measured at tt). The sign of the correction is judged by the slope of
cp_out's step against the phase error over all ten comparisons, which the drift does not bias
(−55 mV/ns at tt, the sign that speeds the oscillator when the reference leads).

Tune voltage missing from the settling log
------------------------------------------

The first settling run driven from ``model/loop.sp`` by the loop bench itself stopped after 144 s
with no value for ``vtune_mean``. ngspice prints an ``avg`` measure with its ``from`` and ``to``
bounds on the same line, so a reader that takes exactly one ``=`` a line finds none. The bench now
averages vtune over the last 64 reference periods from the waveform.

Core-clock window too short at ff_cold
--------------------------------------

At ff_cold the ten-cycle run stopped at its middle with ``core_late`` out of interval. The core
clock's period was measured over six periods from the first rising edge after a point 3.5 ns before
the stop, and that edge came 0.48 ns after the point, so the seventh edge fell past the stop. Both
measures of the core clock now start 4.5 ns before their stop.

Settling run too short at ss_hot
--------------------------------

A 1.5 µs settling run ended unsettled at ss_hot, with −73 ppm over its last 64 periods and the
eight-period error inside 100 ppm only from 1.22 µs after the release. The chosen band ran 2600 ppm
fast at the 0.57 V preset (4.0104 GHz), so the loop first pulls vtune to 0.584 V, where tt needed
0.82 µs from a band 1200 ppm fast. The run now stops at 1.8 µs, which leaves the 64 periods after
the slowest corner's settling.

Eight-period settling gate tripped at ff_cold
---------------------------------------------

A ff_cold run whose inputs differed from a passing one only in the divider delay's last digit
exited non-zero, with 1.48 µs to settle where the passing run had 0.79 µs. The bench then called
the loop settled once every span of eight reference periods stayed within 100 ppm, and at 13.33 such
a span sees up to 66 ppm of the modulator's pattern, so a late span at 101 ppm decided the gate. The
gate now uses the lock row's 64 periods and requires the loop to stay within 100 ppm for 64 periods
before the last window. The same runs settle in 1.15 µs (tt), 1.21 µs (ss_hot) and 0.99 µs
(ff_cold) by that measure.

Settling run moved the tune voltage the wrong way
-------------------------------------------------

The first settling run in the model's deck, with the detector and pump cells and the rest of the
model, pulled vtune from 0.577 to 0.30 V within 1.2 µs (39,342 ppm at its end), while the same deck
with the behavioural detector and pump locked from the same start. The detector fired the right
way (up stayed high for half of each period, because the divider ran fast), but the pump's
reference node ``ib_cp`` sank from 0.80 to 0.07 V and its source gave almost nothing. The logic's
outputs are low at the operating point, so the pump cell was solved with code 0 and hold low. The
codes then came from the logic (8 at the reset, the manual code three cycles later), and the
pump's matching and replica loops, whose 8 pF nodes are slewed by microamperes, needed more than a
microsecond to follow while the loop was already closed. The behavioural pump follows a code at
once, which is why the two forms moved apart. The deck now holds every control at its preset
level until a handover (``model/decks/controls_preset.sp``): the bias enabled, vsel 01, hold high
and the fitted band and code. The operating point is then solved where calibration leaves the
loop, and the logic in manual mode drives the controls from the handover on, with the same codes
and hold low. The same start then gave a step error of 1.7 % at tt with the detector and pump
cells.

Oscillator phase could not place the divider
--------------------------------------------

The starting phase error was first set by the oscillator's starting phase. The divider divides by
8 until the modulator leaves reset, so a move of the phase changed the number of those short
periods, and the lag at the release jumped by 2.5 ns. Three placements at tt gave −0.50, +3.02 and
−2.02 ns for a target of +0.5 ns. The reference is now moved instead, during the hold and after
the modulator runs, by the lag that a short behavioural run finds. The lag then lands within 1 ps.

Reference move read as a lost count
-----------------------------------

At ss_hot the settling run with the cells never asserted lock, although its phase error stayed
within 0.25 ns from 0.8 µs on. The lock detector's first run ended with a count difference of 11
against at most 4. The reference had been moved by −2.17 ns in a single period, which then held 9
core-clock cycles, and the prescaler count, which takes the advance of a period as one of 10 to 17,
read it as 17. The move now takes four periods (cycles 13 to 16), each shorter or longer by at most
0.84 ns, and ends before the logic is put in manual mode (cycle 18) and enters CLOSE (cycle 20), so
the lock detector's first run never sees it. The loop is released half a period into cycle 22.

Preset buffer oscillating once hold opens
-----------------------------------------

With the bias cell in the settling run, vset swings between 0.24 and 1.0 V at about 2.2 MHz from
the moment hold opens, at every corner. A deck with the bias cell, the pump cell and the filter
alone, all inputs static, shows the same swing, so it comes from the bias block's preset buffer
once only the open hold switches load it. The loop still locks, because the hold switches are off,
and the step error is unchanged (1.77 % against 1.70 % at tt with the behavioural bias), but the
swing is a fault of the bias block and is reported there. The bias cell also doubles the cost of
each Newton iteration of the settling run (2.1 ms against 1.0 ms with the detector and pump
alone), which the bench's run time carries.

Loop bench over its run-time budget
-----------------------------------

The ``loop`` bench took 834 s of CPU at tt, against the 600 s a corner that its 30 core-minutes allow.
The ten-cycle run took 327 s, the settling run 360 s, the fits 110 s and the two Verilator builds 31 s.
Each run was measured again from a copy of the deck that the bench had left, with the same netlist, and
the cheaper variant kept only where the bench's figures held.

The settling run's time points are spread evenly over the run, about 8,500 a microsecond before and after
the handover, so its cost follows its stop time. Lock first rises at reference cycle 278, where the lock
detector's first 256-period run ends, 1.80 µs after the reset's release. The lock output can drop only
after two failed runs in a row, and a count failure is judged at the end of a 256-period run, so no stop
short of 3.4 µs after the rise could see a drop of that kind. The 2.6 µs stop did not either. The run now
stops at 2.25 µs, 67 periods after the rise, and ``lock_held`` also requires that the rise comes before
the last 64-period window starts. The frequency error and vtune are therefore read while lock is
asserted, and a late-pulse drop, which takes a few periods, would still be seen. Stopping a few periods
after the rise would save about 50 s more, but the last window would then start before lock.

A looser reltol breaks the phase-domain oscillator's integration, so it stays at 1e-3. The 1 ns step
limit stays for the prescaler's sampling.

.. list-table:: Settling run at tt
   :header-rows: 1

   * - Variant
     - Newton iterations
     - Time points (rejected)
     - CPU
     - Result
   * - 2.6 µs, reltol 1e-3 (before)
     - 160,341
     - 22,236 (4,638)
     - 360 s
     - settles in 0.770 µs, step error 1.51 %, lock held
   * - 2.25 µs, reltol 1e-3
     - 140,692
     - 19,387 (4,067)
     - 344 s
     - the same figures
   * - 2.25 µs, reltol 2e-3
     - 123,197
     - 16,549 (2,640)
     - 298 s
     - never within 100 ppm, −886 ppm at the end
   * - 2.25 µs, reltol 5e-3
     - 127,433
     - 13,867 (1,765)
     - 301 s
     - settles in 2.15 µs, step error 36 %
   * - 2.25 µs, reltol 1e-3, compensated preset buffer
     - 134,222
     - 19,459 (4,029)
     - 275 s
     - settles in 0.770 µs, step error 1.55 %, vset steady within 3 mV

The ten-cycle run is held until the divider edge at 13.3 ns, one held period after the edge at 6.7 ns.
A probe at 7 ns instead of 9 ns picked the same edge and the same release (10.80 ns), so the held start
cannot be shortened by a whole divider period and stays as it was. The run used to stop a whole period
after the last comparison. It now stops 1.5 ns after the last lagging edge, which still covers the 1 ns
that cp_out's step is read over, and the power is averaged over the nine whole reference periods from the
release. The run co-simulates the whole logic top that the model build makes, with the inputs other
than the reference and reset held low, in place of the modulator top, so the bench makes one Verilator
build. Both tops gave the same words over 45 reference cycles and the same phase errors to the
picosecond. At 40 steps a tank cycle the run needs 11 % fewer Newton iterations than at 50, and its
figures hold. The tank then runs about 500 ppm slower by the integration's own error, which this run
does not measure, so the run keeps 50 steps a cycle (5 ps), as every frequency measurement of the
project does.

.. list-table:: Ten-cycle run at tt
   :header-rows: 1

   * - Variant
     - Newton iterations
     - Time points (rejected)
     - CPU
     - Result
   * - 5 ps, one whole period after the last comparison (before)
     - 54,178
     - 15,807 (4)
     - 326 s
     - errors 420 to −559 ps, slope −35.18 mV/ns, 9.062 mW, no count error
   * - 6.25 ps
     - 48,355
     - 13,112 (418)
     - 306 s
     - errors within 13 ps, slope −35.24 mV/ns, 9.063 mW, no count error
   * - 8 ps
     - 46,823
     - 11,209 (1,610)
     - 256 s
     - errors within 24 ps, slope −35.27 mV/ns, 9.061 mW, no count error
   * - 5 ps, logic top, short stop (kept)
     - 52,170
     - 15,208 (5)
     - 267 s
     - errors as before, 9.059 mW over nine periods
   * - 6.25 ps, logic top, short stop
     - 46,523
     - 12,616 (402)
     - 240 s
     - as the 6.25 ps row, 9.059 mW over nine periods

The fits are unchanged. The loop bench fits four bands, and a fit of the chosen band and its neighbours
alone needs a change in the fits themselves.

CPU time on this machine moves with its load. The same settling deck, 134,222 iterations each time,
took 275 s beside other runs and 311 s in the bench run, so every CPU figure above carries about 15 %.

.. list-table:: Bench at tt, CPU time of each run
   :header-rows: 1

   * - Run
     - Before
     - After
   * - model build
     - 16.1 s
     - 15.7 s
   * - model fits
     - 110.0 s
     - 100.9 s
   * - modulator build
     - 15.4 s
     - none
   * - logic_cut
     - 1.6 s
     - 1.6 s
   * - transistor
     - 327.0 s for 77.5 ns
     - 282.8 s for 74.5 ns
   * - placement
     - 0.8 s
     - 0.9 s
   * - step_model
     - 2.6 s for 2.6 µs
     - 3.0 s for 2.25 µs
   * - settling
     - 359.7 s for 2.6 µs
     - 311.1 s for 2.25 µs
   * - in all
     - 834 s
     - 717 s

The bench took 717 s at tt with the 6.25 ps step, and the 5 ps step that it keeps adds about 30 s to
that, so it stays about 150 s over its budget. The ten-cycle run and the settling run take
594 s of it between them, because both are set by what they must show (ten comparisons, and lock from
the lock detector's first 256-period run). The figures of that run were count_errors 0, correction_ok 1,
power_mw 9.055, freq_error_ppm −4.71, vtune_v 0.5512, settle_us 0.770, lock_held 1 and step_error_pct
1.80. The step error moved from 1.55 % to 1.80 % only because the behavioural run stops earlier. Its
phase moved by up to 3 ps with the new stop, which is the figure's own numerical floor.

Settling run too short at ff_cold
---------------------------------

The first sign-off run with the 2.25 µs settling run failed at ff_cold twice over. Its operating point
failed every stepping method and came from ngspice's transient fallback, after which the reset and bus
sources stayed undriven, the logic stayed in reset, and vtune ran to the rail once the handover passed
the controls to the logic. The model's deck now starts the bias cell at its own operating point (from a
short run of the enabled bias alone, ``bias_op``), and a run whose operating point needs the fallback
fails. With that fixed, lock rose 1.93 µs after the release at ff_cold, only 33 periods before the end,
so ``lock_held`` read 0 under the rule that lock must rise before the last 64-period window. The run
now stops at 2.5 µs, at least 85 periods after lock rises at every corner, for about 30 s more a corner.
The ff_cold run that showed it gave freq_error_ppm 2.89, settle_us 0.970 and step_error_pct 4.16.

Ten-cycle comparison blind to the oscillator
--------------------------------------------

The only comparison of the model with its transistors was the detector-and-pump comparison
(``step_error_pct``), the settling run against the model's own run from the same start. Both runs hold
the same fitted oscillator and dividers, so an error of the oscillator's fitted gain moves both alike.
In a linear loop a 20 % gain error read only 5 to 7 %, under that row's 20 %.

The bench now repeats the ten-cycle transistor run on the fitted blocks (``model/loop_decks/fitted.sp``)
with the same band and pump codes, the same vtune at the release and the same reference edges, which are
played from the transistor run's own crossings. The fitted oscillator is driven by the transistor run's
vtune waveform, so that its phase errors compare the oscillator and dividers alone, and the fitted
detector and pump meet the fitted divider's edges and charge their own filter cell. The starting phase
is placed so that the first divider edge falls within 1 ps of the transistor's, which takes two runs.

A divider edge's correction is how much later it comes than its oscillator, held at its own core
period over the 2 ns before the release, would place it. The oscillator figure is the worst difference
of the two runs' corrections over the ten comparisons, as a percentage of the transistor run's largest
correction. The correction scales with the oscillator's gain, so a gain 20 % off reads about 20 %. Each
run's own held period takes out the difference of absolute frequency, which calibration absorbs, and
the bench prints it as ``oscillator_offset_ppm`` (the fitted held frequency against the transistor's). The row ``loop_oscillator`` allows 10 %. The pump's
steps are compared edge by edge as ``pump_step_error_pct``, the worst difference as a percentage of
the largest transistor step, and no row judges them yet (see below).

The figures below are from the ``loop`` bench on commit e85912e, with every block in transistors and the
divider and buffer extracted in the ten-cycle run, against the fits of the same blocks.

.. list-table:: Ten-cycle comparison
   :header-rows: 1

   * - Corner
     - Band
     - oscillator_offset_ppm
     - oscillator_error_pct
     - pump_step_error_pct
     - Largest transistor correction
   * - tt
     - 4
     - −2894
     - 2.59
     - 34.8
     - 53.4 ps
   * - ss_hot
     - 2
     - +898
     - 2.70
     - 38.8
     - 47.4 ps
   * - ff_cold
     - 7
     - −8489
     - 13.5
     - 84.7
     - 43.0 ps

The row misses at ff_cold. There calibration picks band 7, which the loop bench's fit does not measure.
The bench fits bands 2, 4, 5 and 6, takes the varactor's curve from bands 5 and 6, and fills band 7
from the bank. The fitted corrections run about 13 % above the transistor's (48.8 against 43.0 ps at
the tenth comparison), and the fitted frequency lies 0.85 % below. The measured bands read 2.6 and
2.7 %. The fix belongs to the fits, which must measure the band that calibration picks, and it is open.

A first form held the fitted oscillator on its own vtune and took the transistor's held period over
the whole hold. It read 114 % at tt, because the transistor's vtune was still settling during the hold
and went on moving after the release, and a period averaged over the hold was 1150 ppm off the period
at the release.

Held oscillator drifting through the ten cycles
-----------------------------------------------

The ten-cycle run kicked the tank by ±0.1 V about vdd/2. The tank oscillates about 0.50 V at tt, so
the varactors' coupling capacitors started charged to the wrong level and recovered through the gate
resistors with about 12 ns. A run of the oscillator schematic alone from that kick, at tt with vtune
held at 0.568 V, moved from 3.955 to 4.005 GHz in 80 ns. In a loop run at tt on commit 45ed90d with
the loads of the next section, the transistor oscillator ran from 3.968 to 3.981 GHz between 18 and
48 ns while vtune stayed within 1 mV of 0.568 V.

The bench now runs the oscillator alone for 6 ns at the preset level (``model/loop_decks/tank_mode.sp``)
and kicks the tank about the common mode that it oscillates at (0.4973 V at tt). The oscillator alone
then stays within 80 ppm from 5 to 40 ns. In the loop (commit e85912e, tt) its frequency follows vtune
at the fitted gain from the start, and the whole change of frequency over the run is vtune's.

The kick also moved the loop's other ten-cycle figures at tt: power_mw from 9.597 to 9.387,
vtune_release_v, a single sample that carries the tank's ripple, from 0.5662 to 0.5572, and
start_error_ps from 410.8 to 427.9. The settling run does
not use the kick, and its figures did not move.

Loads missing from the loop deck
--------------------------------

The transistor loop deck left div_clk without the logic's input and its wire, and the route from the
tank to the drawn divider's inputs had no estimate. div_clk drives the D pin of the lock detector's
``sg13g2_dfrbpq_1`` alone in the flow's netlist, 1.35 to 1.51 fF in the kit's Liberty from the slow to
the fast corner, so the deck now loads it with 1.5 fF and a 5 fF wire. The route is about 46 µm a side
on Metal5, where the divider's input pins are. For 1 µm lines 1 µm apart, the kit's extraction rules give
7.1 aF/µm² of area and 27.5 aF/µm of fringe an edge to substrate and 52 aF/µm of sidewall coupling, so
each side carries 2.9 fF to ground and 2.4 fF to the other, 7.6 fF in differential mode. The oscillator
alone carries the same route. The fitted oscillator does not, because the fits are made on the oscillator
chain without it.

Pump steps apart at the release
-------------------------------

The edge-by-edge comparison of cp_out's steps reads 34.8 % at tt (commit e85912e), although the
detector-and-pump comparison over the settling span reads 1.2 %. Most of it is the first comparison,
2 ns after hold opens, where the transistor pump stepped −20.3 mV and the fitted pump −12.7 mV. The
transistor steps after it lie 3 to 8 mV above the fitted ones. The fitted pump has no model of the hold
switch's release or of the replica loop's recovery from it, which is a likely cause but has not been
shown.

The fitted detector meets the fitted divider's edges, so the steps are also compared at different
phase errors wherever the fitted oscillator's frequency is off. At ff_cold the fitted divider lagged
the transistor's by up to 0.51 ns over the ten comparisons, and the figure read 84.7 %. The fitted
detector must meet the transistor run's own divider edges before the steps judge the detector and pump
alone. No row judges the steps until both are fixed.

Cost of the comparison
----------------------

The oscillator-alone run and the two fitted ten-cycle runs cost 21.7 s of CPU at tt, 18.7 s at ss_hot
and 16.0 s at ff_cold, against 734, 702 and 611 s for the whole bench (commit e85912e). Each fitted run
replays the transistor run's vtune at its own 16,000 time points, which takes most of its 7 to 10 s. A
20 ps grid cut one run to 2.3 s and moved its divider edges by up to 0.5 ps, about 1 % of the largest
correction. The three corners took 34.1 core-minutes in these runs, against the bench's 30.

Oscillator comparison on the repaired oscillator
------------------------------------------------

With the oscillator of the fourth gain-row attempt (coupling capacitors of 5.2 and 4.9 pF behind 2.6 and
3.75 kΩ), the oscillator comparison read 326 % at tt, against 2.6 % before. The transistor run's
corrections stayed within 20 ps while the fitted ones grew to 80 ps. The cause is the varactors' gates.
They relax for tens of nanoseconds after any change of the tank's swing, because the varactors' charge
shifts them as the swing grows, and with the larger capacitors their time constants grew from about 11
and 13 ns to 15 and 21 ns. A tank kicked by 0.1 V still grows for 5 ns after the start, so the gates were
still 0.08 V off their settled levels at the release and the transistor oscillator drifted through the
ten cycles while the fitted one followed vtune alone. A +20 mV step of vtune on the oscillator alone, once
settled, moved its frequency at once by the fitted slope (−665 MHz/V, scratch transient at tt).

The ten-cycle run now starts the tank at the common mode and the swing of an oscillator-alone run of
120 ns, and the varactors' gates at that run's settled levels. The figure fell to 104 % at tt. With vtune
held 10 to 25 ns after the release the transistor oscillator still drifts by about +0.17 MHz a ns, and
vtune itself still moves before the release, where the held period is taken. The row stays open. A longer
settled start costs about 4 s of CPU a nanosecond, and the fitted oscillator has no pole on its tuning
input, so both remain to be answered.

The settling run at ff_cold locks in band 7 at 0.43 V, pulled from the 0.6 V preset, and its lock
detector rose 2.13 µs after the release, so the 2.5 µs run left only 55 periods after it and read
``lock_held = 0``. The run now lasts 2.8 µs.

Fitted run ending before its last divider edge
----------------------------------------------

At ff_cold the fitted ten cycles stopped with "no divider edge pairs the reference edge at 79.022 ns". The
fitted oscillator ran slower than the transistors', so its last divider edge came after the transistor
run's end, where the fitted run also ended. The fitted run now goes on 2 ns past that end with the last
vtune held.

Cut operating point without a solution at ss_hot
------------------------------------------------

After the pump's switches were widened, the operating point of the clocked blocks with their inputs cut
found no solution at ss_hot (gmin and source stepping failed), so the loop bench stopped before its
ten-cycle run. Each detector flop's qb floats while its clock is low, and the solver left it near mid-rail.
The cut deck now holds both qb nodes at the supply through 1 MΩ, the state the detector's reset leaves,
and the operating point converges with the flops cleared.

IP top's columns under the loop top's names
-------------------------------------------

When the ten-cycle run at tt first held the IP's top, the bench read its waveform under the loop top's names
(``v(xpll.cp_out)``, ``v(vtune)``), which the IP top places under ``xip.xloop`` and ``xip``, so the run of
572 s of CPU ended without a figure. The bench now reads each column under the name of the top it placed and
keeps the loop top's names for its measurements.

Loop bench over its 18 core-minutes
-----------------------------------

The bench of commit db9be6c took 910 s of CPU at tt on a quiet machine, against about 360 s a corner for
the 18 core-minutes of its three corners. The ten-cycle run took 513 s of it and the settling run 294 s.
Every CPU figure below comes from the bench's own accounting on the schematic netlists, and each variant
was measured on a copy of the deck that the bench had left at tt.

Four changes were kept. The cells' settling run stops 80 periods after the lock rise that the model's
run shows from the same start, instead of 150 periods after it, so its last 64-period window still starts
15 periods after the rise. Both runs assert lock 1.703 µs after the release at tt, and a cells' run that
asserts lock too late for its stop is made again to 2.8 µs. The fitted ten cycles are placed from a run
that stops half a period after the first comparison (1.9 s), and the whole run is made once. KLU cuts the
ten-cycle run's factor and solve time from 53.6 to 27.0 s, with the same time points and phase errors. At
ff_cold the bench fits every band at once, which is the deck its refit made after the four-band fit.

.. list-table:: Bench at tt, CPU time of each run
   :header-rows: 1

   * - Run
     - Before (db9be6c)
     - After (c438a81)
   * - model build and fits
     - 66.0 s
     - 76.8 s
   * - logic_cut and tank_mode
     - 17.7 s
     - 20.1 s
   * - transistor, 80.2 ns
     - 513.4 s
     - 474.7 s
   * - fitted
     - 13.5 s in two whole runs
     - 9.1 s in a probe and one whole run
   * - placement and step_model
     - 3.7 s
     - 3.5 s
   * - settling
     - 293.8 s for 2.80 µs (168,972 iterations)
     - 216.8 s for 2.33 µs (141,791 iterations)
   * - in all
     - 910 s
     - 803 s

The machine was busier during the second run, whose unchanged runs (build, fits, cut and tank) took
15 % longer. Every figure held. The frequency error moved from 0.401 to −2.065 ppm because its window
moved, and the 85 windows of the longer run that lie wholly after the rise read −2.39 to +1.51 ppm.

.. list-table:: Figures at tt
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - count_errors, periods_checked, correction_ok
     - 0, 10, 1
     - 0, 10, 1
   * - start_error_ps, lag_error_ps
     - 429.3, −500.2
     - 429.4, −500.1
   * - pump_slope_mv_ns, power_mw, vtune_release_v
     - −31.216, 9.578, 0.5846
     - −31.216, 9.578, 0.5846
   * - oscillator_offset_ppm, oscillator_error_pct, pump_step_error_pct
     - 6621.9, 630.079, 42.087
     - 6622.1, 629.400, 42.065
   * - freq_error_ppm, vtune_v, settle_us
     - 0.401, 0.56532, 0.8967
     - −2.065, 0.56533, 0.8967
   * - lock_held, lock_us, step_error_pct
     - 1, 1.7034, 1.894
     - 1, 1.7034, 1.892

The fitted figures moved by the placement's own tolerance, because the first divider edge lands within
1 ps of the transistor's at a start found from another run.

At ff_cold the bench took 708 s with these changes (c438a81 and the fit of every band). The fit of every
band took 64 s and no four-band fit came before it. Both settling runs asserted lock 2.050 µs after the
release, so the cells' run stopped at 2.68 µs. The oscillator figures read 54.921 % and 4066 ppm, as in
the refit of the clean-clone CI run of ce5ac40 (54.9 %), and every row but ``loop_oscillator`` was met.

Several variants were rejected.

- A shorter held lead. With the probe at 6 ns the release fell at 9.89 ns instead of 16.43 ns, which
  took 9 % off the ten-cycle run (loop top, 267 s against 294 s). The tank's start pulls vtune from
  0.572 to 0.526 V within 1 ns and vtune recovers over tens of nanoseconds, so the release met vtune
  4 mV lower (0.5806 V), the held period moved by 2,100 ppm and the transistor corrections grew to
  101 ps where they stay within 7 ps. The lead can be shortened only from a start whose vtune has
  settled with the tank at full swing.
- A refit of band 7's chain alone, merged with the four-band points, cost 20 s against 69 s for every
  band at tt. The same chains measured in a deck of two or three oscillators differ by up to 1.3 MHz,
  because the oscillators share the time step, and every band moved by about 1 MHz against the fit of
  every band.
- KLU gave nothing in the oscillator-alone run (2.2 s of factoring against 1.7 s) or in the settling
  run (3.4 s against 3.4 s over 0.8 µs), whose matrices are small.
- A looser vntol and abstol (1e-5 V, 1e-10 A) in the ten-cycle run saved 2 % of the iterations over the
  held 12 ns.
- A 2 ns step limit in the settling run changed nothing, because the edges set its steps (9,156 against
  9,121 time points over 0.8 µs).

Two costs remain over the line, and neither can be cut within the bench's own form. The string and
comparator of the IP top cost 216 s of the ten-cycle run at tt (510 s against 294 s on the loop top,
both with KLU), because ngspice evaluates every device at every Newton iteration. They add
0.1822 to 0.1824 mW in each of the nine periods after the release and change no other figure, and the
IP top's supply at the start differs from the loop top's by 0.1842 mW (a 20 ps run of each deck). The transistor bias cell takes
58 % of the settling run's CPU (32.6 s with the bias model against 78.3 s over the first 0.8 µs, with
the same 49,700 iterations and 9,100 time points), and the detector's and pump's edges set its time
points.

Transistor DAC in the settling run
----------------------------------

The settling run first held the cancelling DAC's cell with the bias, detector and pump. At tt it had not
finished after more than 1000 s of CPU, against about 170 s before, because the cell's 178 devices
switch every cycle. The settling run now holds the fitted DAC, and the ten-cycle run holds the cell,
where it takes that run from 350 to 866 s of CPU at tt (CI run of 2f6d601). The loop bench's time-out is
45 minutes.
