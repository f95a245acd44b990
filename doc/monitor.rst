Duty-cycle monitor
==================

The monitor reads the duty cycle of each core-clock phase with four parts. The detector ``duty_det``
averages the phase that sel picks into avg, which is the duty cycle times the supply. The string ``rstring``
divides the same supply into 64 taps from 40 % to 60 % and puts the tap that the code picks on vref. The
comparator ``comp`` decides whether avg lies above vref (see the Monitor comparator note), and the logic's
search ``duty_sar`` walks the code to the largest tap below avg. Every level is a ratio of the supply, so
the reading does not depend on vdd.

A reading takes eight searches of six bits, four on phase p and then four on phase n. In each phase the
detector's polarity (pol) and the comparator's swap step through (0, 0), (0, 1), (1, 1) and (1, 0). With pol
high the detector averages the inverted phase, so avg sits near 1 - D. The logic adds the two codes of a
phase taken with pol low and subtracts the two taken with pol high. This cancels the comparator's offset
and every pulse-width error after the polarity stage, and the signed difference reads as

   D = 50 % + 5 % x diff / 63

One LSB of the difference is 0.079 points. With ideal parts the straight and the inverted code of a phase
move together, so the reading steps by 0.317 points and stays within 0.159 points of the duty cycle.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Cell
     - Port
     - Meaning
   * - duty_det
     - vdd, vss
     - supply
   * -
     - mon_p, mon_n
     - CMOS taps of the two core-clock phases, 3.96 fF each at tt whatever sel is
   * -
     - sel
     - low averages mon_p, high averages mon_n
   * -
     - avg
     - D x (vdd - vss), behind three 50 kΩ sections, to comp inp
   * - rstring
     - vdd, vss
     - supply, 98.6 µA through the string at tt
   * -
     - code5 to code0
     - tap code from the logic, single-ended CMOS
   * -
     - vref
     - vss + (0.40 + 0.20 x code / 63) x (vdd - vss), to comp inn

Detector
--------

Each tap drives its own inverter (0.69 µm NMOS, 1.29 µm PMOS), so mon_p and mon_n carry the same load
whichever phase is read. A clocked inverter for each phase follows, and sel enables one of them onto a
shared node m. Both paths have the same devices in the same order, and the wide static enable devices keep
each stack close to one device. An inverter and a driver (2.14 µm and 3.55 µm) then swing the filter's input
rail to rail, and three equal rppd and cap_cmim sections (50 kΩ, 15 fF and the resistor ends) take the
average.

The average equals the duty cycle at the drive node only if the chain keeps the pulse width. Each stage
adds the difference of its falling and rising delays, with alternating sign, so every stage was sized for
equal delays at tt. The input stage gains high time at ss_hot and ff_cold, because its input edge is fixed
by the tap while its own speed moves with the corner. The load on m makes the selection stage lose about as
much at ss_hot, which cancels most of it.

The filter leaves 0.10 steps of ripple peak to peak at 2 GHz with the comparator on avg (0.07 at ss_hot).
After sel changes from a 45 % phase to a 55 % phase, avg is 0.10 steps from its final value 60 ns later at
tt and 0.21 steps at ss_hot, and 0.02 and 0.06 steps 73 ns later. The reset value of settle_phase is
therefore 10 cycles, so that the first comparison comes 73 ns after the change. These figures come from a scratch
transient of the detector and the comparator at 2 GHz, the comparator's inn held at 0.55 of vdd through
3 kΩ.

String
------

The string is 63 unit resistors of 38.6 Ω (rppd, 22 µm by 3 µm) between two ends of 126 units each, every
end being two rppd of 4 µm by 37.3 µm. The standing current is 98.6 µA at tt (118 µW), 83.8 µA at ss_hot
and 115.7 µA at ff_cold. The unit's size is set by settling, not by matching. The charge that a new path
draws from its tap, and the charge that the code lines inject through the gates next to the taps, spread
over the whole string and decay through its ends into the string's own capacitance. That time constant
grows with the square of the unit's length and does not depend on its width. A 2.4 pF cap_cmim at each end
of the tap section (t0 and t63) takes up the charge, so that a tap moves by a fraction of a step.

The taps are chosen by a binary tree of transmission gates (1 µm NMOS, 2 µm PMOS), code0 next to the taps
and code5 at vref. Each code bit has its own inverter for the complement and a second one that drives the
tree, so the logic sees one small gate on each bit.

An end is a long device with two contacts, and a unit is a short device with two. The contacts' share of
the unit's resistance (8 %) has a different temperature coefficient and no sheet-resistance corner, so the
span of the taps shrinks at ss_hot and grows at ff_cold.

.. list-table:: Tap error in steps, schematic, string alone (op)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Code
     - tt
     - ss_hot
     - ff_cold
   * - 0
     - 0.006
     - 0.404
     - −0.359
   * - 31
     - −0.001
     - 0.043
     - −0.006
   * - 63
     - −0.006
     - −0.344
     - 0.358

Over 20 mismatch samples at tt the taps 16, 31 and 47 move by 0.10 steps (sigma), 0.22 steps at worst.

After each code step of a search (for example 32 to 48, 48 to 40, 40 to 44), vref is within 0.07 steps of
its final value one reference cycle later at tt, 0.18 steps at ss_hot and 0.10 steps at ff_cold. These
runs load vref with 10 fF, and the comparator's input is 31 to 34 fF, so they are optimistic.

Error budget
------------

The table gives each source of reading error in points of duty cycle, from the schematic. The detector rows
compare the average with the source's own 50 % crossings at 45 % (the detector alone, 30 ns from a settled
start), and the mismatch row gives the worst of 20 samples of the driver's duty cycle on either phase.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Source
     - tt
     - ss_hot
     - ff_cold
     - Bound
   * - Quantisation of the sum
     - ±0.16
     - ±0.16
     - ±0.16
     - half a code of the sum
   * - Detector chain, pulse width
     - −0.08
     - −0.38
     - −0.04
     - nominal, 45 %
   * - Detector edges and driver resistances
     - −0.15
     - −0.21
     - −0.08
     - average against the drive node's duty cycle
   * - Detector mismatch, worst of 20
     - 1.26
     - 1.73
     - 1.00
     - sigma 0.57, 0.81 and 0.41 on phase p
   * - String, taps 16 to 47
     - 0.00
     - 0.07
     - 0.06
     - span error at the used taps
   * - String mismatch, worst of 20
     - 0.07
     -
     -
     - tt only
   * - Comparator residual after the swap
     - 0.02
     - 0.02
     - 0.02
     - below 0.08 mV (Monitor comparator, Offset cancellation)

The detector's mismatch alone exceeds the specification's 1 point at tt and ss_hot. Wider input devices
and a tapered chain were tried and did not reduce it (see the Duty monitor failures note).

Testbench
---------

The whole chain costs about 2.7 s of CPU a simulated nanosecond, so the ``monitor`` testbench
(``benches/monitor/monitor.py``) simulates the monitor's parts in transistors and replays the search on
them. For each mismatch sample the script writes four part decks into the run folder, with the sample's
header and netlist included after each title line, and runs each on one thread.

.. list-table:: Part decks
   :header-rows: 1
   :widths: 22 43 35

   * - Deck
     - Circuit
     - Figures the replay reads
   * - ``benches/duty_det.sp``
     - the detector driven through copies of the buffer's monitor taps and their loads, from sources with
       the edges of the phase drivers' outputs, at 45, 50 and 55 % on mon_p, both phases and both
       polarities
     - duty_p_L and duty_n_L, the duty cycle at each tap; avg_p_L_s, avg_p_L_i, avg_n_L_s and avg_n_L_i,
       the settled averages in percent of vdd
   * - ``benches/monitor/taps.sp``
     - the string alone, one operating point
     - tap_0 to tap_63 in percent of vdd
   * - ``benches/monitor/trip.sp``
     - the comparator between the string and a copy of the detector's filter, clocked as the search
       clocks it
     - trip_up_C_S_mv after a low decision and trip_down_C_S_mv after a high one, at code C and swap S
   * - ``benches/monitor/kick.sp``
     - the string, the comparator and the filter's copy, the average held and the code stepped as the
       search steps it
     - kick_A_B_code for each of the 62 steps of the search tree, and kick_A_32_code for the return to
       code 32 from the last trial of a search

For each phase the script sweeps the injected duty cycle from 45 to 55 % in steps of 0.05 points, 402
readings in all. The level on mon_p at which the phase's tap has that duty cycle is found by linear
interpolation between the detector deck's three levels, and the average of each configuration is
interpolated at that level in the same way. A reading is the eight searches in the search's own order. A
trial at code c keeps its bit when

   avg - tap(c) + kick x 0.2 x vdd / 63 > trip

The kick is that of the step from the code before the trial. The trip is that of the search's swap after
the previous trial's decision, interpolated between the trip deck's codes and held at their end values
outside them. After a swap change, the first trial of a search meets the kick of the return to code 32
from the last trial of the search before, which the kick deck measures after the same wait (settle_swap). A
return that the kick deck did not run is interpolated in the code it leaves. After a change of pol or sel
the search waits settle_pol or settle_phase (40 and 10 cycles at reset), and the replay takes that kick as
settled. The first search of a reading starts with the code resting at 32. Every reading is replayed twice, and the second pass is
judged, so that its first trial follows the decision that the first pass ended with, as in a monitor that
reads continuously.

.. list-table:: Figures of the monitor testbench
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - duty_error_pt
     - largest distance of any reading from its injected duty cycle, the figure of ``monitor_duty``
   * - duty_error_signed_pt
     - the same reading's error with its sign (reading minus injected)
   * - worst_injected_pct, worst_reading_pct
     - injected duty cycle and reading of the worst
   * - worst_level_pct
     - level on mon_p of the worst
   * - mean_error_pt
     - mean signed error of all readings
   * - readings
     - 402
   * - cpu_s
     - CPU time of the script and every deck it ran

A figure that is missing or is not a number, taps that do not rise with the code, tap duty cycles that do
not follow the levels, or a missing step of the kick deck make the script exit with status 1. So does a
kick deck run at other waits (settle_swap, settle_step, step_bits) than the search's reset values in the
register block, because its kicks would then not be the ones the search meets. You run the
testbench with ``signoff``, and you can judge the logs of an earlier run again without simulating::

   signoff sim signoff/sscg.toml monitor --corner tt --samples 2 --out build/monitor
   python3 benches/monitor/monitor.py --logs RUN_FOLDER --vdd 1.2

The short tests in ``tests/test_monitor.py`` run the replay on hand-written deck outputs in
``tests/cases/monitor``.

Whole chain
~~~~~~~~~~~

The ``monitor_chain`` testbench (``python3 benches/monitor/monitor.py chain``) checks the replay against
the whole chain once, at ss_hot without mismatch. It runs the four part decks first and picks a level on
mon_p at which one trial of the first search, straight or inverted, meets the largest kick of the steps
of 16 and 8 codes (bits 4 and 3) that a level from 45 to 55 % can reach. The level puts the settled
comparison half a kick from the trip, on the side that the kick reverses.

The deck ``benches/monitor/chain.sp`` holds the detector, driven through the same sources and copies of
the monitor taps and their loads as the detector's deck, the string, the comparator and the search co-simulated through
d_cosim. The script builds the search into the run folder with every wait at its reset value from the register
block, except settle_phase, which is set to 2 because the filter starts settled. Two runs are made. In the first, pol follows
mon_pol. In the second, pol is driven from the inverse of mon_pol, so that the first search (pol 0, swap 0)
sees the inverted average. Each run starts with the filter's three nodes at the settled average that the
detector deck found for its configuration and stops one reference cycle after the comparator clock of the
sixth trial. A trial's code is read on the code lines where cmp_clk rises, and its decision is cmp_out
where cmp_clk falls. The script then replays both searches at the same level, the first trial following the
chain's initial cmp_out.

.. list-table:: Figures of the whole-chain testbench
   :header-rows: 1
   :widths: 34 66

   * - Figure
     - Meaning
   * - chain_error_pt
     - distance between the chain's reading and the replay's, each read as 50 % + 10 % x (c_s - c_i) / 63
       from its straight and inverted code, the figure of ``monitor_chain``
   * - chain_trials_differ
     - trials of either run whose code or decision differs from the replay's, each listed in the log
   * - chain_code_straight, chain_code_inverted
     - codes of the chain's two searches
   * - replay_code_straight, replay_code_inverted
     - codes of the replayed searches
   * - chain_reading_pct, replay_reading_pct
     - the two readings
   * - chain_level_pct
     - level on mon_p
   * - chain_window_code, chain_kick_code, chain_margin_code
     - the trial in the kick window, the kick of its step, and the settled comparison's distance from the
       trip, in codes
   * - chain_tap_error_straight_pt, chain_tap_error_inverted_pt
     - the chain's tap duty cycle minus the detector deck's at the same level
   * - chain_average_error_straight_code, chain_average_error_inverted_code
     - mean of avg over the search minus the detector deck's settled average, in codes
   * - cpu_s
     - CPU time of the script, the part decks, the search's build and both runs

Because one code of difference reads 0.159 points, the row's 0.1 points holds only when both codes agree
with the replay.

Results
-------

The monitor testbench has not yet run on the detector, trip, taps and kick decks of this release, so no
figure of ``monitor_duty`` or ``monitor_chain`` is given here.

On ideal part outputs (averages equal to the duty cycle, exact taps, no trip and no kick) the replay reads
within 0.158 points at all 402 readings, against the 0.159 points (10/63) that the quantisation allows
(``tests/test_monitor.py``).

One run of the chain deck at ss_hot took 551 s of CPU for 240 ns, about 2.3 s a simulated nanosecond
(scratch run on the schematic, with every trial waiting settle_step as the kick deck asks, before the
chopped detector, comparator and search were merged together). Over 10 ns of the deck, 28.5 s of CPU fell
to 5.5 s without the string, because its 252 selection transistors are evaluated at every time step that
the 2 GHz edges set. KLU takes 18 % off the run. The two runs of ``monitor_chain`` therefore cost about 19
CPU-minutes, against the 25 core-minutes that the plan gives the whole monitor testbench.
