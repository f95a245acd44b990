Model failures
==============

Two d_cosim instances in one deck
---------------------------------

The first loop deck had one d_cosim instance for the modulator and another
for the divider's edge counter. ngspice 45 printed ``Duplicate value 1 in
cm_irreversible()`` and then crashed with a segmentation fault after the
operating point. Two instances of the same library crashed the same way.
The cause is in ngspice itself: when two instances ask for the same
irreversible place, ``cm_irreversible()`` overwrites the first entry of its
table and leaves the second one uninitialised. Distinct places avoid the crash,
but results with two irreversible co-simulations are known to depend on their
order in the netlist. The deck therefore holds a single instance,
``divider_logic``, which contains both ``mash2`` and the counter.

Modulator that never left its zero state
----------------------------------------

Built through ``mash2_cosim``, the first divider edge used N = 8 and the
dither stayed off. Verilator is two-state and starts every register at zero,
so the output of ``reset_sync`` is already low and ``mash2`` never sees a
falling ``rst_n``. Its registers kept their zero values, including an LFSR of
zero, which never moves. ``divider_logic`` now drives ``mash2`` directly, and
the deck pulses ``rst_n`` low at 1 ns so that the reset values are loaded.

Starting phase error set by the modulator's start-up
----------------------------------------------------

The lag of the divider behind the reference at release came out as -2.15,
2.99 and -1.82 ns in turn instead of 0.5 ns, each time the reference was moved
to correct the previous run. Each move changed which divider edges fell before
the modulator left reset, and so the number of edges divided by 13 at the start.
With the reset pulse at 1 ns, the modulator is running before the first
reference edge, its first four moduli are always 13, and the placement in
``behav_loop.tcl`` accounts for the one core cycle that this costs. The bench
measures the lag over the three edges before release and prints it (0.505 ns
at tt).

Phase offset at the default tolerance
-------------------------------------

At ``reltol=1e-3`` the loop settled 0.157 oscillator cycles (39 ps) away from
the phase it reaches at ``1e-4`` and ``1e-5``, which agree within 2 ps. The
adc_bridge reads the detector's inputs only at time points, so its edges follow
the time step. The deck runs at ``reltol=1e-4``, which costs about 15 s of CPU
for 3 µs.

vlnggen with SystemVerilog sources
----------------------------------

``ngspice vlnggen`` named the library after the first argument ending in
``.v``, so a ``.sv`` source gave a hidden file called ``.so``. The bench builds
its library with ``model/cosim/build.tcl`` instead.

Oscillator fit read before the oscillator had settled
-----------------------------------------------------

The first fit measured each point 3 to 6 ns after the oscillator started from
its operating point. A 140 ns run at tt showed that the frequency keeps moving
for tens of nanoseconds after every start and step. At start-up the varactor
gates, which sit behind 2.6 kOhm, are kicked to -0.17 V and relax with about
12 ns, so band 5 at 0.52 V read 4.010 GHz at 1 ns and 4.085 GHz at 30 ns against
4.093 GHz settled. A step of vtune by 0.11 V kicks the gates by 15 % of the step
(10 MHz), and a bank switch that closes leaves its node to discharge through
40 kOhm, which moved band 2 by 110 MHz over 10 ns. The tail mirror's gate settles
with about 20 ns as well.

The fit now holds the tail gate at the voltage the bias block sets, steps each
oscillator only through band openings (a bank node that rises behind an open
switch moves the frequency by a few MHz at most), and takes the settled value of
each level as the limit of an exponential fitted to its 1.5 ns windows. Every
band shares the varactor, so the points are fitted by an LC model,
1/f^2 = a_b + P(vtune), from which each band's cubic for ``vco_phase`` is taken.
Against three points settled for 60 to 100 ns, the first loop's oscillator at tt
fitted within 2 MHz. A fit with three windows, as the first version had, read
band 2 23 MHz high, because one noisy window decided the decay.

A first version of that fit ended its last window at the next step. The edge
after the step then entered the interpolation and moved the last window by
5 MHz, so the windows now end 0.3 ns before each step.

Up current measured at DC
-------------------------

The pump's up current read 427 uA at every code when up was held high in an
operating point. The replica loop trims the source against the sinks only while
the source is steered to the replica node, so a static up leaves the loop
without a reference and the source at its limit. The fit now takes the sink
currents from operating points and the up to down ratio from the single-sided
parts of detector pulses.

Detector skew taken from half swing
-----------------------------------

The detector cell's outputs cross half swing 200 ps after ref and 110 ps after
div, but the pump's charge with both inputs aligned is +1.3 fC, which means a
skew of about 6 ps in current. Each output's inverter ratio places the steering
pair's crossing away from half swing, so the half-swing delays do not give the
charge's timing. The fit now takes the down delay from the aligned cycle's charge,
and the behavioural detector and pump reproduce the cells' charge in the three
fit cycles within 0.6 fC.

Time points spent on the model's own edges
------------------------------------------

The first version of the new deck took 55 time points a reference cycle and
about 4 s of CPU a simulated microsecond. Each edge that reaches the analog side
through a bridge is a breakpoint, after which ngspice restarts with a short step
and doubles it, and the reference's pulse, the divider's ramp and the detector's
ramps were each such edges. Three PSP mirrors that loaded the behavioural bias
cost another third. The reference now comes from a digital vector file, the
behavioural detector takes both clocks as digital signals, the mirrors go with the
bias cell only, and ``xtrtol=7`` undoes XSPICE's tightening of the truncation
error. The lock run takes 22 points a cycle and 1.2 s of CPU a microsecond at tt.

Filter floating at the operating point
--------------------------------------

With the behavioural pump and hold released, no element set the filter's DC
voltage, so ngspice reported a singular matrix at ``xlpf.nz`` and the run started
with vtune at 1.7 V. The deck shunts every node with 1 TOhm and starts the filter
discharged, as at power-up.

Divider fit without an operating point at ss_hot
-------------------------------------------------

The divider and buffer fit solved its operating point at tt but stopped at ss_hot
with ``Transient op failed, timestep too small``, because the multi-modulus
divider's dynamic nodes have no defined DC state. The divider's supply now ramps
from zero over 0.5 ns while the CML divider and the buffer start from their
operating point. Ramping every supply instead left the buffer's self-biased
slicers 11 ns to start and the chain did not divide within the run.

Fit residual at ff_cold
-----------------------

At ff_cold the tank model missed band 5 at 0.57 V by 7.2 MHz, against a limit of
4 MHz that tt and ss_hot met with 0.1 to 0.3 MHz. At -40 C the varactor gates'
relaxation after a tune step is slower, and band 5 at 0.44 V still rose by
1 MHz every 1.5 ns at the end of its 10 ns step, so its settled value rests on a
28 MHz extrapolation. The limit is now 8 MHz (0.2 %), which the model's runs can
bear because the band search resolves 0.1 % and the spread is 0.5 %, and the
residual of each fit is printed. Longer steps would cost about 20 s of CPU at
every corner.

Drift runs that outran the loop
-------------------------------

The first drift runs moved the oscillator from one temperature's fit to the
other's in 2 us. At ss_hot the lock detector then dropped once in the run
calibrated cold, although vtune stayed within 0.34 to 0.58 V. A temperature
never moves the oscillator by 5 % in microseconds, so the move now takes 10 us,
which still ends before the spread reaches its bottom.

Divider delay shortened for the detector cell
---------------------------------------------

With the detector cell in the deck, ``Model.run`` took 20 ps off the divider's fitted delay, to
allow for the drive that turns the digital divider output into ``div_clk``. The reference has a
drive of its own, and at tt the two delayed their edges by 25.5 and 24.2 ps, so the shortening
left the cell's inputs 20 ps closer than the behavioural detector's (0.48 against 0.50 ns at the
release), so the two forms started 4 % of the step apart. The delay is no longer shortened, and
the two forms now start within 1 ps of each other.

Prescaler read four counts late
-------------------------------

In the behavioural phase-step run at tt, the lock detector's first run ended with a count
difference of 9, and lock never asserted, while the run with the detector and pump cells passed
its first run with the same phase error within 20 ps. The logic samples the prescaler's state at a
reference edge with the value of the last analog time point. At 176.68 ns that point lay 1.96 ns
before the edge, so the sample was four core cycles old, an advance of 13 read as 9, and the count
unwrapped it as 17. The cells' input drives put time points at every reference edge (0.35 ns
before an edge at most), so their run is not affected. With the step limited to 1 ns a sample is
at most two counts old, which the unwrap always absorbs, and the behavioural run then asserted
lock at 1.857 µs against the cells' 1.858 µs, for 21 % more CPU time (4.0 against 3.3 s). The
loop bench runs both phase steps at 1 ns. The model bench's own runs still step up to 2 ns, and
the logic bench forces a time point ahead of each edge through the drift input. A landing point
5 ps ahead of each edge, from a Verilog-A step bound, cost twice the CPU time, because ngspice
restarts with a short step after it.

Divider-chain fit one edge short at ff_cold
-------------------------------------------

With the divider and buffer extracted, the model and loop benches stopped at ff_cold with "the divider
chain did not run" (clean-clone CI run of 52e3d9d). The fit of the chain from the tank to div_clk ran for
17 ns and measured from 6 ns, and it needs two rising edges of div_clk there. Its edges fell at 4.70,
11.21 and 17.71 ns, because the extracted buffer shifted the divider's first edge, so only one lay inside the
window. The fit now runs to 19.5 ns, two whole divider periods of 6.5 ns past its start, and the same
deck then found the edges at 11.21 and 17.71 ns.

Band search two bands low at tt with the new buffer
---------------------------------------------------

With the buffer's new extraction, the model bench at tt chose band 2 and locked at about 0.42 V in
7.31 µs, where band 4 lies nearest the spread's centre (3.9868 GHz at 0.57 V against about 3.99 GHz) and was
chosen before (6.82 µs, clean-clone CI run of 1fc995b). Every oscillator fit is unchanged, and the fitted
divider chain is 12 ps slower. A scratch copy with the former buffer chose band 4 and locked in 6.91 µs, and
one with the former logic chose band 2, so the logic is not the cause. The search tried band 4 first and
cleared its bit, although band 4 reads within about one count of the target at 0.57 V, and it then ended in
band 2 where band 3 lies nearer. This is not fixed. Every model row still holds at every corner, and the
item stands in ``signoff/pending``.

The cause was found in the third design review (R28). The model's reference source steps with a coarse
maximum step and placed no time point at its edges, so the logic sampled the prescaler's state as it was up
to 1.8 ns before the edge, three to four core cycles stale. One such sample inside band 2's short count
unwrapped eight counts high (217 for 209), and the search's bit 1 went the wrong way. Every model run now
forces a time point 80 ps ahead of each reference edge, as the logic bench already did. The logic flags an
advance at either end of the prescaler's unwrap, which no oscillator of the loop reaches, and counts that
window again, and the search walks on while both finalists lie on one side of the target.

With the flag and the recount in the logic but no forced time points in the model yet, the lock run at tt
ended in FAULT 3.0 µs into CAL (the ``lock`` bench on main at f183671): band 3's final count saw a stale
sample in four windows in a row and gave up with the prescaler cause. The logic was right to refuse such
counts. With the forced time points as well (a scratch copy of the same commit), the search went through
bands 4, 2 and 3 to band 4, and the loop locked in 6.93 µs.

Detector fit started with the dn flop set
-----------------------------------------

At fs_typ, fs_hot, fs_cold and tt_cold the lock bench stopped in the detector fit with "the detector did not
fire once a cycle" (the scratch corner runs of the ``lock`` bench on 45ed90d, recorded in Corners outside
sign-off, Lock from reset). The fit started from the operating point, where each flop's precharged node qb has
no driver while its clock is low and settles near mid-rail, at 0.56 to 0.59 V at fs_typ against 0.73 to 0.76 V
at tt. The dn flop's output inverter (3 µm PMOS over 0.4 µm NMOS) has a high threshold and read that level as
a set flop, so dn started at 0.80 to 1.15 V and rose only twice in the three cycles. The detector itself was
not at fault.

The fit's deck now holds both qb nodes at the supply in its operating point (``.ic``), which is the state that
the detector's own reset leaves, and the fit refuses a run whose up or dn output starts above a tenth of the
supply. ngspice drops an ``.ic`` on a node that the netlist lacks with only a warning, so a renamed or
extracted detector would otherwise start undefined again without notice. With the cleared start the fit passes
in scratch runs at fs_hot and fs_cold, and the ``lock`` bench on 01ed60b locks in 6.59 µs at fs_typ and
6.44 µs at tt_cold. At ss_hot and ff_cold the old start was already clear, and every fit figure is unchanged. At tt dn had started at
46 mV, so the up to down ratio moved from 1.0152 to 1.0121 and the cycle charges by 0.15 fC at most (``lock``
bench at tt, 5ca5ede against 01ed60b).

Pump's up current at ss_cold read from the undefined start
----------------------------------------------------------

At ss_cold the detector fit read an up to down ratio of 3.19, cycle charges of +270, +66 and +98 fC and an up
current 100 mV below the supply of 47 % of nominal, against 0.99 to 1.03 and about +31, −27 and +2 fC at the
corners that locked. Its saved waveforms show up at 0.21 V and dn at 0.52 V before the first edge, with the
pump sourcing 237 µA into the held output for those 2 ns, so both steering pairs were partly on. The cause was
the same undefined start as above, not the pump. With the flops cleared, the fit at ss_cold (``lock`` bench on
01ed60b) reads a ratio of 1.0485, cycle charges of +28.46, −24.32 and +2.03 fC and an up current of 98 % of
nominal. The pump fit's own operating points do not depend on the start, and their hold resistance of 1304 Ω
at ss_cold (173 Ω at tt) belongs to the pump.

Divider fit without an operating point at ss_cold
-------------------------------------------------

At ss_cold the divider and buffer fit found no operating point. Gmin and source stepping both failed, ngspice
fell back on a transient operating point that a scratch run had not finished after 60 s, and the bench stopped
at its 10-minute limit. The multi-modulus divider's supply ramps from zero, so at the operating point div_clk
is driven by an unpowered output stage, while the PMOS of the detector's input load sat on the full supply
with its gate on div_clk. The node was held by little but leakage (div_clk read 29 mV at tt and 73 mV at
ff_cold instead of zero), and at −40 °C with slow devices the solver found no solution. Removing that one
device, or powering it from the divider's ramped supply, let the operating point converge at ss_cold.

The detector load is now powered from the divider's ramped supply, as a detector sharing the divider's supply
would be. With 50 µA into each bias input, the operating point of the fit's deck converges without stepping at
all 13 corners of the scratch configuration, with div_clk at zero and the bias, divider and buffer outputs
unchanged to the millivolt at tt. The fit at ss_cold finds it with the bias block's own currents after gmin
stepping. The divider fit's figures are unchanged at tt, ss_hot and ff_cold.

Divider chain that does not divide at ss_cold
---------------------------------------------

With its operating point found, the divider fit at ss_cold stops with "the divider chain did not run". The CML
divider's outputs switch every 0.5 ns, but fb rises 25 times in 19.5 ns instead of 39. The buffer's slicer and
stage outputs have high times between 0.11 and 0.45 ns, and clk_p and clk_n skip half-periods throughout the
run. The fault lies in the buffer as changed in 63d5ee0. In scratch runs of the same deck, the cells of
45ed90d divided cleanly, and the present buffer with the four devices of its output phase lock removed gave
half-periods of 0.24 to 0.25 ns at clk_p. This is not fixed here, because the buffer lies outside the model.
Until it is, the ``lock`` bench stops at ss_cold in this fit, after 116 s of CPU, and the chain divides at
each of the other twelve corners.

The buffer's slicers were then given more swing (buffer failure note), and the chain divides at ss_cold too.
The ``lock`` bench locks there from reset (run of ``make corners`` named in the corners note).

Oscillator fit past its settling limit when hot
-----------------------------------------------

On the oscillator of the fourth gain-row attempt, the fit stopped at ff_hot, tt_hot and fs_hot with "band 2
at 0.57 V had not settled (+38.3 MHz left at 125 C)", against its 30 MHz limit. Each chain started with a
0.1 V kick about vdd/2, so the swing grew for several nanoseconds, and the growing swing shifted the
varactors' gates, which then relaxed into the first step with their 15 and 21 ns. Each chain now starts at
0.75 and 0.01 of vdd, near the common mode and swing that the tank oscillates at. The largest correction
fell to 9.7, 18.4 and 10.6 MHz at tt, ss_hot and ff_cold, and to 18.0, 10.0 and 12.7 MHz at ff_hot,
tt_hot and fs_hot, where the ``lock`` bench now locks in 6.44, 7.11 and 6.87 µs (scratch ``lock`` runs of
the commit that changed the start).

Lock time and jitter against the fit's last digits
--------------------------------------------------

Solving the fit's staircase with KLU instead of the default solver moved every tank edge by 2 fs at most
and every settled point by 0.2 to 0.6 kHz, except band 6 at 0.30 V, whose extrapolation moved by 38 kHz.
Band 2's curve at its lock point for ratio 12.94 moved by 17 Hz and its slope by 1e-5, and the worst gain
from ``noise.py`` by 1.7e-4. At tt the model bench then read ``lock_time_us`` 7.0400 against 7.0267 and
``jitter_12p94_deterministic_ps`` 4.031 against 4.124 (worktree runs of the model bench before and after
the change). The saved decks of the earlier run, rerun on the default solver with one parameter moved by a
like amount, read as follows.

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - Figure
   * - lock and spreading
     - none
     - lock time 7.0267 µs
   * - lock and spreading
     - ``f_5`` 400 Hz higher
     - lock time 7.0400 µs
   * - jitter at 12.94
     - none
     - 4.1245 ps
   * - jitter at 12.94
     - ``f_2`` 400 Hz higher, lower
     - 4.1332 ps, 4.0424 ps
   * - jitter at 12.94
     - pump gain 1.7e-4 higher, lower
     - 4.0188 ps, 4.0856 ps

Both figures therefore carry numerical noise from the fit's last digits, two reference periods of the lock
time's 64-period window and about 1.5 % of the deterministic jitter, and a change of solver or machine can
move them that much. KLU is kept on the oscillator decks, where it saves 8 to 23 % of their CPU. The loop,
pump, detector, bias and divider decks keep the default solver, because KLU saved nothing there (5.58 s
against 5.40 s for the jitter run at 13.33, 7.75 s against 7.27 s for the pump fit).

Logic library taken from the build
----------------------------------

Every run of the model bench built the logic top through Verilator, about 12 s of CPU a corner, although
``make build`` builds the same library into ``build/make/cosim``. The bench now takes the build's library
when it is newer than every file in ``rtl/``, ``model/cosim/`` and ``model/*.sv``, and builds its own
otherwise. Taking it without that check was rejected, because a fault patch that changes ``rtl/`` after
the build would meet a library built before the patch, and the logic fault would pass unseen. With the
logic fault's patch applied to a scratch copy, the check refuses the build's library.

Filter fault on the whole model bench
-------------------------------------

The filter fault (R1 drawn a tenth of its length) failed ``lock_time``, so sign-off reran the whole model
bench at every corner for it (382 s of CPU for three corners in the clean-clone CI run of d2bd32e). It now
fails the step bench's ``step_overshoot``, whose limit of 33.6 % is the swing past zero of a third-order
type-II loop with 45° of phase margin. The table gives the step bench at each corner on the good filter
and with the patch applied to a scratch copy (model runs of the step bench at commit 3fc0b43).

.. list-table::
   :header-rows: 1

   * - Corner
     - Overshoot, good filter (%)
     - Settling to 2 %, good filter (µs)
     - Overshoot, R1 a tenth (%)
     - CPU a run (s)
   * - tt
     - 30.0
     - 0.98
     - 186.1 (still outside 2 % at 2.7 µs)
     - 63 to 67
   * - ss_hot
     - 29.0
     - 1.10
     - 140.0 (still outside 2 % at 2.7 µs)
     - 61 to 64
   * - ff_cold
     - 29.8
     - 0.75
     - 47.3 (still outside 2 % at 2.7 µs)
     - 64

Frequency step under the phase step
-----------------------------------

The step bench's first runs held the loop at ratio 13.33, where vset leaves the held oscillator off its
lock frequency by up to 2600 ppm (ss_hot, band 5 at 0.572 V against a lock at 0.584 V). The loop's answer
to that frequency step rode on the phase step and read 196 % at ss_hot and 1.7 % at ff_cold, against
13.2 % at tt. The bench now runs the step at the ratio that the held band meets at vset (13.368 at ss_hot),
so the release is a pure phase step, and the three corners read 29.0 to 30.0 %.

Behavioural DAC slowed every model run
--------------------------------------

The first behavioural DAC loaded ib_qnc with a copy of the cell's input stack, two kit devices in weak
inversion on the fitted bias's ideal current source, and the 47 µs lock run at tt took 156 s of CPU in
the model bench. In scratch runs of its deck at tt, one after another, the run took 94 s without the stack
(a resistor loads ib_qnc), 82 s with the sense filter as plain elements instead of rppd and cap_cmim, and
78 s with every held bit gated by the pulse, so that the word's changes between pulses add no time point,
against 65 s with no DAC at all. A gating whose bits came one gate delay after the pulse took 92 s,
because their edges fell on time points of their own.

NumPy's BLAS first ran on every core, and its idle threads spun through the long record's products: a
line fit of 2^22 points booked 1.06 s of CPU against 0.24 s on one thread. The model and loop benches keep
it on one thread.

Fitted pump without its replica loop and its load
-------------------------------------------------

The detector-and-pump comparison (row ``model_match``) read 28.89 % at ss_hot against 20 in the CI run of
2f6d601, after 19.42 % before the cancelling DAC. Two faults of the model were behind it.

First, the DAC's fit (``fit_qnc.sp``) integrated its charge on 1 pF with 1 GΩ, and the operating point with
the filter's levels set by ``.ic`` left 0.954 µA in vsense at ss_hot, so the integrator started at 953.7 V
and leaked that current through the whole run: −6.36 fC a cycle. The fit's static charge at q = 0 read
−8.300 fC at ss_hot; with the integrator started at zero it reads −1.944 fC (−2.250 fC at tt, −3.158 fC
at ff_cold), and the charge a step is unchanged (2.3796 against 2.3800 fC). The ``qnc`` bench holds cp_out
without ``.ic``, and its integrator starts at 0.9 to 2.5 V (a run at ss_hot), so its figures are not
affected. With this mend alone ``model_match`` read 22.26 % at ss_hot.

Second, the transistor pump trims its source with the replica loop, and the fitted pump had fixed currents.
A run of the settling deck at ss_hot with the pump's inner nodes written, made before the DAC fit's mend, showed the replica node 40 to 70 mV
from cp_out during the pull-in, and the amplifier moving the source's gate from its rest of 0.787 V to
0.766 V and 0.793 V. The source works in weak inversion, about 55 to 62 mV a neper, so its current moved
from 0.89 to 1.37 of its rest value, and the loop came back from the +900 ps of the pull-in faster than the
fitted pump and swung past zero a second time. In a train of random phase errors in the filter's load
(scratch deck: bias, detector, pump, DAC and ``lpf3`` at ss_hot, code 5, 75 cycles), the pair also gave
48.4 µA a nanosecond of lag on the sinking side and 46.2 µA on the sourcing side, where the fitted pair gave
52.9 and 54.5 µA: a pulse moves cp_out, and the sink node's own charge follows it and is made up from the
replica node afterwards.

What did not work, each against the settling run at ss_hot (scratch runs of the loop bench's settling
comparison): the fitted pump scaled to that train alone read 36.4 % (5.58 % at tt, 12.9 % at ff_cold); a
replica loop fitted in the free filter, where the amplifier's fit came within 10 % of the gate's range and
put vlin at the grid's floor at tt and ff_cold, read 21.01 %; the replica loop fitted at code 5 instead of 8
read 16.3 %. A first form of the replica node took every current that the output did not take, the
compliance's too, so in the logic bench's reference stop it ran away and three checks failed.

The behavioural pump now carries the replica loop as the cell has it: a replica node that takes each
current while its output is low and the part of a pulse that the filter's load does not take, stopping
0.15 V from each rail; an amplifier that moves the source's gate by the integral of slew tanh(e/vlin),
stopping at the rails, and by its zero's kick; and a source that follows its gate as exp(−gate/vslope), up
to its own limit. Its pulses deliver the held fits' currents times a source and a sink scale, and the
detector's down delay moves by a fitted skew. Two fits give these at code 8: ``fit_replica.sp`` runs the
detector and pump cells into a held output through spans of ±0.9 ns and ±0.3 ns of lag (130 cycles), and
``fit_pump_load.sp`` runs them into the filter cell and the tune input through 60 random lags of up to
±0.9 ns (seed 1, the first 10 left out), with the cancelling DAC's input stack on the bias in place of its
cell. The model bench's runs at each corner gave:

.. list-table::
   :header-rows: 1

   * - Fitted value
     - tt
     - ss_hot
     - ff_cold
   * - replica node (pF)
     - 17.11
     - 18.55
     - 15.48
   * - amplifier slew (V/µs), kick (mV), vlin (mV)
     - 0.124, 7.49, 37.5
     - 0.077, 5.90, 35.0
     - 0.171, 7.27, 30.0
   * - source's slope (mV a neper)
     - 52.0
     - 62.0
     - 46.0
   * - source's gate at rest (V), limit (µA)
     - 0.789, 1777
     - 0.760, 1176
     - 0.855, 2751
   * - source and sink in the load, of the held fits
     - 0.886, 0.874
     - 0.856, 0.881
     - 0.837, 0.843
   * - down output's skew (ps)
     - +4.5
     - +26.5
     - +7.5
   * - cancelling DAC in the load: gain, static charge at q = 0 (fC)
     - 0.8904, −1.975
     - 0.8318, −1.608
     - 0.9030, −3.126

The DAC is fitted in the same train. The deck runs it twice, with the DAC's cell and with its input stack
alone, the words drawn at random from −15 to +15 with the lags and set at each falling reference edge, and
the cell's pulse timed from each divider edge by the divider's fit. The charge that the cell adds to each of
the last 50 cycles, with what its own sense filter took given back (1 pF times its node's change, since the
model's deck carries that filter as plain elements), is fitted as a step times the word plus a static
charge. Against the first form of the fit, three pulses into the free filter from 4 ns after the
operating point, the gain falls from 0.9226, 0.8879 and 0.9217 and the static charge moves from −2.250,
−1.944 and −3.158 fC. Two other forms did not
work (scratch runs at the three corners): one fit of the run with the cell, the pump's currents, the skew,
the step and the static charge together, put the skew at the grid's end (−100 ps) and the static charge at
+8.4 fC, because a charge that is the same every cycle cannot be told from the skew in one train; with the
skew held from the run without the cell it gave the pump's currents at 0.809 and 0.815 of the held fits at
tt, part of the pump's charge going into the cell, which the settling run, holding the fitted DAC, does not
see, and ``model_match`` read 21.42 % at ff_cold.

The train run twice over, with the same lags and words (scratch runs at tt and ss_hot), repeats the
pump's charge within 0.82 and 1.26 fC rms a cycle, so the pump's part of the fit is at its settled level,
but not the DAC's part, whose step reads 14 to 19 % lower over the second pass (cancelling DAC failure
note, ``qnc-train-repeat``).

With these, ``model_match`` reads 2.768 % at tt, 12.32 % at ss_hot and 11.62 % at ff_cold (loop bench in
the clean-clone CI run of 853f382), and the logic bench passes. The replica fit costs 43 to 47 s of CPU a
corner and the load fit's two runs 101 to 114 s; the fit store runs them once a corner for every bench.

The model's phase step swings further past zero: 31.09 % at tt, 34.43 % at ss_hot and 28.16 % at ff_cold
on the ``step`` bench (CI run of 853f382), against 30.81, 29.5 and 31.38 % without the replica loop before
the DAC's fit in the train, so ``step_overshoot`` is unmet at ss_hot. In scratch runs at ss_hot with the first form of the replica node, the step read 37.1 %
with the replica loop and without the load's scales, and 29.8 % with the scales and without the loop, so
the replica loop's slow trim is the cause. The same step on the transistor bias,
detector and pump in the model's deck (scratch runs) reads 34.86 % at tt, 41.43 % at ss_hot and 32.24 % at
ff_cold: the loop itself swings past the row's 33.6 % at tt and ss_hot, and the model still reads the
swing low.

Scratch variants of the pump cell in the same transistor step at ss_hot show how far the trim must move
away from the crossover. Each takes its own fits, except the amplifier tail four times, whose replica fit
fails, and the ideal capacitors on the source's gate, which take the fits of the cell as drawn. None of them
is built.

.. list-table::
   :header-rows: 1

   * - Pump cell at ss_hot
     - Swing past zero
   * - as drawn (3 pF compensation, 0.5 µA amplifier tail, 16 pF replica node)
     - 41.43 %
   * - compensation 12 pF
     - 36.85 %
   * - amplifier tail a quarter
     - 41.95 %, not settled within 2 % by the stop
   * - amplifier tail four times
     - loses lock
   * - replica node twice
     - 44.10 %
   * - replica node twice and compensation 12 pF
     - 37.16 %
   * - an ideal 100 pF more on the source's gate
     - 35.94 %, not settled within 2 % by the stop
   * - an ideal 1 nF more on the source's gate
     - 5.64 %
   * - an ideal 10 nF more on the source's gate, the trim held at its rest
     - 3.30 %, with a slow tail of the pump's untrimmed mismatch

So the step holds the row only when the trim stays near its rest through the pull-in, with the source's
gate some 300 times slower than now, which no capacitor of the cell's size gives. The replica node
integrates each cycle's unsteered charge, so it follows the phase error itself, and the amplifier turns
that into a trim of the source. The mend is a change of the pump's topology, for example a steering node
held at vtune by a buffer with the trim taken from a replica that the phase error does not reach, which
this mend does not make.

Fitted pump without a trim
--------------------------

The pump's trim now holds a replica branch of its own, which no pulse reaches (pump failure note), so the
behavioural pump no longer carries a replica loop. Its pulses deliver the held fits' currents times the
source and sink scales of the load fit, as before. In place of the replica fit, ``fit_trim.sp`` runs the
detector and pump cells through the same one-sided spans into the filter cell and 2 pF of tune input, and
the model fails if the replica source's mean current over a cycle moves by more than 1 % of its first
cycle's: 0.40, 0.32 and 0.53 % at tt, ss_hot and ff_cold. The check sits in the load set with the load
fit, because its deck reaches ``lpf3``, and the filter fault then refits it. Against the transistor step
(``make step-cells`` on fd219bc: 25.90, 24.54 and 26.83 % at tt, ss_hot and ff_cold) the model's phase step
reads 27.14, 25.06 and 28.84 % (clean-clone CI run of fd219bc), 0.5 to 2.0 points high, and ``model_match``
reads 2.31, 5.93 and 13.38 %. Before the replica branch the cells read 36.2 and 41.1 % at tt and ss_hot
against the model's 31.09 and 34.43 %.
