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
     - CMOS taps of the two core-clock phases, 7.1 fF each at tt whatever sel and pol are
   * -
     - sel
     - low averages mon_p, high averages mon_n
   * -
     - pol
     - low straight (avg = D x vdd), high inverted (avg = (1 - D) x vdd)
   * -
     - avg
     - the average, behind three 50 kΩ sections, to comp inp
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

sel low connects mon_p to the input node m through a transmission gate (0.6 µm NMOS, 1.2 µm PMOS) and
mon_n to a spare node dm, and sel high the reverse. dm carries a copy of m's load, so each tap sees one
gate on and one off, 7.1 fF at tt in all four sel and pol states. An inverter (1.2 µm and 2.1 µm) is the
only gate on m. While pol is high its output reaches the chain through a transmission gate, and while pol
is low it passes through one more inverter (1 µm and 1.8 µm) and a gate, so avg is D x vdd with pol low
and (1 - D) x vdd with pol high. Spare gates into a copy of the chain's input keep both polarity nodes
equally loaded. A chain with a fan-out of two and a 4 µm / 7.2 µm driver swings the filter's input rail
to rail, and three equal rppd and cap_cmim sections (50 kΩ, 15 fF and the resistor ends) take the
average.

Reading a phase as 50 % + (straight - inverted) / 2 removes every pulse-width error after the polarity
stage. The phase gates and the input stage are not chopped, and half the polarity inverter's error
remains. These stages see the tap's own edges, 31 to 48 ps (20 to 80 %) at tt and 43 to 64 ps at ss_hot
over 20 samples, so a threshold offset of a few millivolts moves the pulse width by picoseconds, and their
mismatch sets the residual. Over 8 samples at tt, with mismatch on one group of devices at a time, the
residual's sigma of 0.43 points splits into 0.20 from the tap's own devices, 0.17 from the phase gates,
0.28 from the input stage, 0.21 from the polarity stage and 0.05 from the chain (scratch transients at
50 % on phase p, Duty monitor failures note). Without mismatch the residual changes with the duty cycle
at ss_hot (−0.87 points at 45 % and +1.07 points at 55 %), because the input stage's node does not
settle within a 45 % phase.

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

The string settles more slowly than the average. Its output resistance through the tree's six gates is
32 kΩ at tt, 49 kΩ at ss_hot and 19 kΩ at ff_cold at code 47, and each gate adds node capacitance to the
comparator's 12 to 18 fF. One cycle after a step of a search the tap is up to 0.07 codes short at tt and
ff_cold and up to 0.21 codes at ss_hot, and three cycles after the step from 40 to 44 it is 0.020 codes
short at ss_hot. The search therefore waits two cycles before every trial of bits 4 to 0.

Kick
----

A trial is good when the average, less the tap, is within 0.1 code (0.38 mV) of its settled value at the
comparator's clock edge. The comparator's inputs drive PMOS followers, so a tap step no longer couples
onto the average, which moved by 0.047 codes at most on any step (it moved 1.4 codes before the followers).
A swap change connects the gate that held the last tap to the average, about 0.01 code for each code between
them, and a wait of six cycles after it leaves a search below 0.04 codes. The kick deck holds the average
at 55 % behind a copy of the detector's filter, measures every step of the tree once in chains from settled
codes, and every return to 32 after its leaf. With the reset waits the largest kick of bits 4 to 0 is
0.033 codes at tt (32 to 48), 0.039 at ss_hot (34 to 33) and 0.025 at ff_cold (16 to 24), and the largest
return is 0.062 codes, from code 15 at ss_hot (the committed corner tables, ``make monitor-parts`` on the
circuits of ce5ac40, schematic, without mismatch).


Error budget
------------

The table gives each source of reading error in points of duty cycle, from the schematic. The detector's
rows are its chop residual, the distance of 50 + (straight - inverted) / 2 from the tap's own duty cycle,
over 45 to 55 % on both phases (``duty_det`` deck, commit 7fad6c8).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Source
     - tt
     - ss_hot
     - ff_cold
     - Bound
   * - Quantisation of the reading
     - ±0.16
     - ±0.16
     - ±0.16
     - half a step of the straight and inverted pair
   * - Detector chop residual, no mismatch
     - −0.46
     - +1.07
     - +0.19
     - largest over 45 to 55 % and both phases
   * - Detector chop residual, worst of 20
     - 1.44
     - 2.83
     - 0.76
     - a level's sigma 0.42 to 0.47, 0.67 to 0.81 and 0.30 to 0.33
   * - String, taps 16 to 47
     - 0.00
     - 0.07
     - 0.06
     - span error at the used taps
   * - Kick of a code step
     - 0.01
     - 0.01
     - 0.00
     - largest kick (0.033, 0.062 and 0.025 codes) at 0.159 points a code
   * - Comparator residual after the swap
     - 0.02
     - 0.04
     - 0.01
     - 0.10, 0.15 and 0.03 mV (comp bench, 5 samples), cancelled again by the chop

The detector's chop residual alone exceeds the specification's 1 point at tt and ss_hot. The attempts
that did not reduce it are in the Duty monitor failures note.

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

The detector and taps decks run in every sample with its mismatch. The trip and kick decks cost 28 to 48 s
of CPU a sample and 282 to 402 s a corner, so they run once a corner without mismatch (``make
monitor-parts``), and their figures are committed in ``benches/monitor/parts/CORNER.txt`` with the SHA-256
of the comparator, the string, the detector and both decks. The testbench refuses a table whose sources
have changed, so you must run ``make monitor-parts`` again after any change to them. The comparator's own
mismatch is therefore not in the samples. Its swap leaves at most 0.15 mV (comp bench, 5 samples), and the
chop cancels what is left to first order.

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
   make monitor-parts
   make monitor-chain

The short tests in ``tests/test_monitor.py`` run the replay on hand-written deck outputs in
``tests/cases/monitor``.

Whole chain
~~~~~~~~~~~

The ``monitor_chain`` testbench (``python3 benches/monitor/monitor.py chain``, in
``benches/monitor/monitor.toml`` outside sign-off, run by ``make monitor-chain``) checks the replay against
the whole chain once, at ss_hot without mismatch. It costs about 30 CPU-minutes, so CI does not run it. It runs the four part decks first and picks a level on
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

The table gives the ``monitor`` testbench in the clean-clone CI run of commit ce5ac40, 20 mismatch samples
at each corner, schematic, with the trips and kicks of the committed corner tables. The chop residual is the
detector deck's own figure in the same runs.

.. list-table:: monitor testbench, CI run of ce5ac40
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``duty_error_pt``, worst of 20 (row ``monitor_duty``, at most 1)
     - 1.558
     - 2.708
     - 0.900
   * - ``duty_error_pt``, mean of the 20 samples' worst
     - 0.840
     - 1.753
     - 0.517
   * - ``chop_residual_pt``, worst of 20 (row ``chop_residual`` at tt, at most 0.4)
     - 1.441
     - 2.830
     - 0.762
   * - CPU time a sample run, mean and largest (s)
     - 13.5, 15.5
     - 17.4, 20.2
     - 13.6, 14.8

The row is met at ff_cold and missed at tt and ss_hot. The worst reading error follows the detector's chop
residual in every corner, while the string, the kicks and the comparator's residual stay below 0.1 points
in the error budget above. The 60 sample runs cost 14.8 CPU-minutes, within the bench's 25. The corner tables were
made by ``make monitor-parts`` on the circuits of ce5ac40: the trip deck took 38.6 to 40.4 s and the kick
deck 361.6 to 403.8 s of CPU at each corner.

The whole-chain run (``make monitor-chain`` on the circuits of ce5ac40, ss_hot, without mismatch, 1711 s of
CPU) picked 54.536 % on mon_p, where trial 48 of the straight search sits 0.014 codes from its trip and the
step to it kicks 0.028 codes. The straight search reads code 48 in the chain and in the replay. The inverted
search's last trial (bit 0, code 5) decides low in the chain and high in the replay, so the codes are 4 and
5, and ``chain_error_pt`` reads 0.159 against the row's 0.1. The chain's averages over the searches sit
0.66 codes above and 0.44 codes below the detector deck's settled values, which the replay uses, because the
deck's short runs miss a settling of a few nanoseconds inside the detector (``monitor-detector-settling`` in
the pending list). The replay is therefore exact on its parts, but the detector deck is not yet exact on
the detector.

On ideal part outputs (averages equal to the duty cycle, exact taps, no trip and no kick) the replay reads
within 0.158 points at all 402 readings, against the 0.159 points (10/63) that the quantisation allows
(``tests/test_monitor.py``).

One run of the chain deck at ss_hot took 551 s of CPU for 240 ns, about 2.3 s a simulated nanosecond
(scratch run on the schematic, with every trial waiting settle_step as the kick deck asks, before the
chopped detector, comparator and search were merged together). Over 10 ns of the deck, 28.5 s of CPU fell
to 5.5 s without the string, because its 252 selection transistors are evaluated at every time step that
the 2 GHz edges set. KLU takes 18 % off the run. The two runs of ``monitor_chain`` therefore cost about 19
CPU-minutes, against the 25 core-minutes that the plan gives the whole monitor testbench.
