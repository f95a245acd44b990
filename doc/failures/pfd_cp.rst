Design failures of the PFD and charge pump
==========================================

Each section gives what failed on the ``pfd_cp`` bench, its cause and the fix. Figures are from the
schematic, run with ``signoff sim signoff/sscg.toml pfd_cp --corner CORNER`` or with plain ngspice on
the same header.

Reset pulse too long
--------------------

The first reset chain (two inverters at L = 0.5 µm behind the NAND) gave a reset pulse of 490 ps at tt.
Both pump currents stayed on for about 0.6 ns each cycle, which adds pump noise and gains nothing
against the dead zone. The delay inverters now use L = 0.18 µm. The pulse is 227 ps at ff_cold and
438 ps at ss_hot, so both currents still turn fully on at the fast corner.

Current through the holding source rang under trap
--------------------------------------------------

With the tune node held by a voltage source through 1 mΩ, the source current alternated by
±1 to 2 µA from one time step to the next long after every pulse. This is the trapezoidal rule on a
stiff node, not the circuit. The bench now holds the node through 10 Ω into the 6 pF C2 of the loop
filter, which damps the ringing and is the load that the pump sees in the loop.

Systematic offset of the replica amplifier
------------------------------------------

The replica node settled 13 to 17 mV above vtune at every corner. The output mirror of the folded
amplifier had L = 2 µm and its diode side sat 0.4 V below the output, so its two halves carried
different currents. A mirror of L = 8 µm and fold devices of L = 1 µm bring the offset to 2 to 4 mV.

Source node jumped at every steering edge
-----------------------------------------

At zero phase error the pump delivered +2.8 fC per cycle. The up and down steering gates crossed at
mid-supply, where both PMOS switches (and both NMOS switches) are off, so the source node rose from
0.82 V to 0.99 V at each edge and returned its charge to vtune. The output inverters of the PFD are now
skewed so that the PMOS pair always makes before it breaks (fast fall, slow rise on up and upb) and
the NMOS pair likewise (fast rise, slow fall on dn and dnb). The swing dropped to 90 mV and the
charge at zero error to +1.3 fC at tt.

Mismatch read from an unsettled current
---------------------------------------

Reading the up and down currents as the average over a window inside a 500 ps one-sided pulse gave
2.5 % mismatch at ss_hot. The down current had not settled through the measurement RC when the
window began, so the figure came from the bench. The currents are now taken from charge. The
extra charge of the +500 ps cycle over a zero-error cycle, divided by 500 ps, gives the up current,
and the −500 ps cycle gives the down current in the same way.

Replica node moved under one-sided pulses
-----------------------------------------

With a 3.7 pF replica capacitor, the mismatch was 2.95 % at vtune = 0.30 V at tt. During a 500 ps
one-sided pulse the idle half of the pump dumps 50 fC into the replica node, which then sits 13 mV
away from vtune. When that half switches over, the sink or source node (about 100 fF) shares the
difference with vtune, and the sink node is the larger one at low vtune. The replica capacitor is
now 8 pF, the sink units are drawn in two fingers to halve their drain load, and the zero resistor
was doubled to 40 kΩ to keep the replica loop crossover where it was. The mismatch is 0.85 % at tt,
0.86 % at ss_hot and 1.62 % at ff_cold.

Measure results taken as figures
--------------------------------

The first ``signoff sim`` run listed ``q``, ``wrst``, ``isup`` and ``tset`` among the figures,
because ``meas`` prints its result as ``name = value``. Every ``meas`` in the bench is now sent to
``/dev/null`` and only the figures are printed in that form.

Pump ratio moved with temperature
---------------------------------

With the reference from the bias block's rppd, Icp x R1 still drifted 2.5 % at tt and 3.5 % at ss_hot
from -40 to 125 °C, against a 3 % budget. The units sit on the sink node, two series switches below
vtune, while the reference diode sat at its own gate voltage. At ss_hot the sink node was 0.31 V cold
and 0.33 V hot, and the diode 0.41 V and 0.34 V, so the units lost 6.7 % of their current to channel
length modulation at -40 °C (82.2 against 85.4 µA in a DC run at those drain voltages). An amplifier
now holds the reference device's drain at the sink node, averaged over a few cycles through 40 kΩ and
0.5 pF, and drives the common gate. The drift is 0.15 to 0.58 %, the current no longer falls at
0.30 V, and code n gives n eighths of the code-8 current to within 1 % from code 2 up (2 % at
code 1).

Sink node collapsed at code 15 and 0.30 V
-----------------------------------------

With the reference held at the sink node, code 15 at 0.30 V and ss_hot read 207 µA up and 277 µA down.
The two 3 µm switches between vtune and the sink node dropped 0.27 V at 160 µA, so the units ran in
triode. The amplifier then raised the common gate to 0.65 V, and the replica amplifier, whose tail
copies that gate, carried far more than its 0.5 µA and let the replica node settle 0.11 V below
vtune. The always-on switches in each path (xup_hold, xup_replica_hold, xdown_hold,
xdown_replica_hold) are now 18 µm PMOS and 12 µm NMOS, which keeps the sink node at 0.20 V there. The
switching pairs keep their sizes, so the edges and the make-before-break timing are unchanged.

Matching amplifier latched in one operating point
-------------------------------------------------

In one ``signoff sim`` run at tt, code 15 at 0.30 V started from an operating point with ib at 26 mV,
the common gate at 0.53 V and the pump delivering 504 µA up and 525 µA down. The matching amplifier's
tail was a copy of the replica amplifier's PMOS bias, which the common gate itself sets, so a high
gate gave the amplifier more tail current and held the gate high. The tail is now set by a PMOS diode
into a 400 kΩ rppd, independent of the gate line, which breaks that loop. The whole bench at the three
corners, and a DC run started from the latched voltages, now find the intended operating point.

Offset devices lost in the cell copy
------------------------------------

The first offset current was a group of devices under ``.if (offset > 0)`` and ``.elseif``. Plain
ngspice built it, but ``signoff sim`` stopped with "device already exists", because the cell copy that
it writes moves the ``.if``, ``.elseif`` and ``.endif`` lines to the top of the subcircuit. A device
with m = 0 leaves a singular node in the kit's MOS model, so a count cannot simply go to zero either.
The offset is now a source group and a sink group that are each one step larger than the count asks
for and cancel at offset = 0. What remains at offset = 0 is their difference in output conductance,
+140 nA at 0.30 V to -66 nA at 0.85 V at tt and +217 to -43 nA at ff_cold (DC runs with the detector
replaced by static inputs), at most 0.2 % of Icp at code 8.

Operating point of the detector
-------------------------------

An ``op`` of the bench left up and upb both low and dn and dnb both high, with rst at 0.53 V, because
the flops' dynamic nodes have no DC path. Offset currents read from such an operating point were off
by 1 to 5 µA. The bench now sets the flops' qb nodes high with ``.ic``, as a reset leaves them, and
takes every current from the charge of a clocked cycle. The first cycle after the operating point still
carried -0.38 fC where later aligned cycles carried +0.42 fC at 0.30 V, which moved currents taken
against it by 1.6 µA, so every run keeps one lead cycle before the cycles that it reads.

Bench runs leaned on each other
-------------------------------

Each run of the first bench changed only the parameters in which it differed from the run before, so
a run's code or tune voltage depended on the order of the runs. Every run now sets every parameter.
ngspice's ``reset`` restores the corner's temperature from the netlist and drops an ``option temp``
given before it, so the drift runs set their temperature after ``reset``, and every run checks the
temperature it ran at. Vectors made after an analysis also vanish with the next one, so the results
are kept in the constants plot.

Hold run crawled at 130 ps a step
---------------------------------

The preset run took 380 s of CPU time for 12 µs. The divider's pattern repeated (``r=0``) and the
stopped reference pulse kept its period, so both set a breakpoint every 3.3 ns. The pattern now plays
once and the reference period becomes 1 s when the clocks stop. The run takes about 12 s.

Step size spoiled the mismatch
------------------------------

With a 40 ps time step the same run read 104.2 µA up and 100.2 µA down where 10 and 20 ps steps read
102.4 and 102.0 µA. The short runs now use ``trtol=1`` and a 100 ps step, which stays within 0.1 to
0.3 µA of the 20 ps result and takes 5.6 s instead of 9.2 s. The run that gives the charge curve,
the widths and the reset pulse keeps 20 ps.

Preset settling is set by the filter, not the gate
--------------------------------------------------

With the real filter on the pump, the pump output comes within 1 mV of each new preset
(``vset_settle_us``) 0.72 µs after the step at ff_cold, 0.84 µs at tt and 1.14 µs at ss_hot, and C1
(``c1_settle_us``) 1.76, 2.19 and 2.68 µs after it, against the 0.2 µs asked for. C1 charges through
R1, whose time constant is 0.34 µs at tt, so no gate on the pump's side can do better. This target
is unmet. A transmission gate across R1 under hold (10 µm NMOS, 40 µm PMOS), tried in a scratch
copy of the filter with two more ports, brings both nodes within 1 mV in 0.06 to 0.30 µs at every
corner. It adds 0.36 to 0.44 mV to the step that vtune takes when hold is released (0.03 to 1.3 mV
without it) and raises the peak of that kick at cp_out from 48 to 63 mV at tt. The gate needs hold,
holdb and vdd at the filter, so it waits for a change of the filter's ports.

Source in triode at code 15 and 0.85 V
--------------------------------------

The up switch (6 µm) and its hold device (18 µm) dropped 104 and 42 mV at code 15 (160 µA) at ss_hot
and vtune 0.85 V, so the 40 µm source kept 0.14 V across it against the 0.24 V that it needs to
saturate, 100 mV short. Only the replica loop held its current there. The switch's comment gave 20 mV
at 100 µA, but its source sits just above vtune, so its gate drive and its drop follow vtune (146 mV at
0.30 V and 58 mV at 0.85 V at 100 µA and tt). The sink units had 1 mV to spare at code 15, 0.30 V and
ss_hot. These figures are DC operating points of the schematic with static detector inputs (plain
ngspice on the kit's corner models). Wider switches alone could not fix the source, because its own
saturation voltage took 0.24 V of the 0.29 V left at 0.85 V. The source is now 160 µm, which saturates
at 0.17 V, the up switch and its replica 18 µm, both up hold devices 48 µm, the down switch and its
replica 9 µm, and both down hold devices 24 µm.

The bench prints each margin (drain-source voltage minus the model's saturation voltage, averaged over
an aligned cycle at code 15) at both window ends, and rows of the project's own ask for 50 mV. In a DC
sweep of the 160 µm source alone at ss_hot and 160 µA, its output conductance is 35 µS at a margin of
230 mV, 61 µS at 71 mV, 83 µS at 31 mV and 134 µS at −9 mV. At 50 mV it is twice its value 0.2 V deeper
in saturation, and below that it climbs fast. The sink units at L = 1 µm rise more gently (1.2 times
at 54 mV) and keep the same bar. Runs of commit 6f41888 (``pfd_cp``, schematic) give these margins:

.. list-table::
   :header-rows: 1

   * - Margin at code 15 (mV)
     - tt
     - ss_hot
     - ff_cold
   * - source, vtune 0.30 V
     - 343.9
     - 258.4
     - 434.7
   * - source, vtune 0.85 V
     - 154.1
     - 63.0
     - 237.7
   * - sink units, vtune 0.30 V
     - 112.6
     - 64.1
     - 140.9
   * - sink units, vtune 0.85 V
     - 350.9
     - 260.5
     - 437.8

In the next three sections, the figures before each fix come from ``pfd_cp`` runs at tt on the working
copy ahead of commit 6f41888, each with the fixes before it in place.

Wider switches outran the detector's drivers
--------------------------------------------

With the wider switches on the unchanged detector, up reached only 0.94 V within the aligned pulse at
tt, so the replica switch never turned fully off, and a short pulse delivered less than its share of
charge. The bench read code 1 at 16.1 µA up against 13.0 µA down (21.7 % mismatch) at tt. The
detector's output inverters are now twice their first size, which brings the 20–80 % rise of up back
to 0.12 ns and the fall of dnb to 0.07 ns at tt (scratch transient of the detector and pump). The reset
pulse grew from 313 to 362 ps at tt, 438 to 508 ps at ss_hot and 225 to 260 ps at ff_cold.

Replica node's step carried through the wider down switches
-----------------------------------------------------------

At 0.30 V the 9 µm down switches left code 8 at 98.5 µA up against 100.8 µA down, and code 15 at 184.6
against 189.1 µA, at tt. After a one-sided pulse the replica node sits I·t/C away from vtune (11.7 mV
after 500 ps at code 15 with 8 pF). While both switches of the NMOS pair conduct at the next edge,
that difference drives a current between vtune and the replica node, and the wider pair passes three
times as much. A scratch run with 3 µm down switches read 0.7 %. The replica capacitor is now two 8 pF
cap_cmim (16 pF), which halves the step, and code 15 at 0.30 V then read 186.3 against 188.1 µA.

Replica amplifier's offset followed the source's gate
-----------------------------------------------------

The wider source runs with its gate at 0.71 to 0.76 V instead of 0.56 to 0.65 V at ss_hot, so the
amplifier's output sits further above its mirror's diode, and the replica node settled 2.8 to 3.8 mV
above vtune at every corner.
A standing offset there moves a fixed charge at every steering edge, which the bench reads as a
current error that does not scale with the code. Code 1 read 13.41 µA up against 12.67 µA down (5.7 %)
at tt. The output mirror is now 12 µm long, the up outputs' PMOS drivers 2 µm, which shortens the
overlap of the PMOS pair, and xamp_replica is 4 % wider than xamp_tune, which cancels the rest. Note
that the skew is a deliberate trim of the mirror's systematic offset, so the two input devices must not
be drawn as a matched pair of equal width. The replica node now sits within 1.2 mV of vtune at every
corner, code and window end (DC operating points), and code 1 reads 0.17 % at tt, −0.05 % at ss_hot
and 0.33 % at ff_cold. The worst mismatch over the bench is 1.40 % at tt, 1.28 % at ss_hot and 1.40 %
at ff_cold (commit 6f41888), against 1.12, 0.85 and 1.30 % before the switches were widened.

Operating points with the clocks stopped
----------------------------------------

The bench first read R1 in three AC runs of their own, each after a reset with the clocks stopped. Their
operating points took 7.0, 6.8 and 2.3 s of CPU at tt, because Newton's method failed there and the one at
-40 °C needed source stepping after gmin stepping had failed too, while a clocked run's operating point
takes about 1 s. Each AC run now follows the clocked run at its temperature on the same loaded circuit,
and the code and tune voltage reach that circuit through ``alter``, so only the two offset runs and the
preset run reset it. R1 reads the same to 1e-6, and the run took 141 s of CPU against 182 s at tt
(``pfd_cp`` bench, schematic). Going straight to gmin stepping (``noopiter``) saved a further 1 %, within
the machine's noise, and KLU saved nothing (118.1 against 116.4 s over three runs of a shortened deck taken
in turn with Sparse), so neither was kept.

Trim followed the phase error
-----------------------------

The step bench's phase step on the transistor bias, detector, pump and cancelling DAC in the model's deck
(fitted oscillator and dividers, ``make step-cells``) swung 36.2 % past zero at tt and 41.1 % at ss_hot
against the row's 33.6 %. The source and the sinks dumped their steered-off current into the replica node,
and the amplifier held that node at vtune by moving the source's gate. Each cycle the node took minus the
charge given to the filter, so the trim integrated the phase error and moved the source from 0.89 to 1.37
of its rest current in the pull-in at ss_hot (model failure note).

The trim now holds a replica branch of its own at vtune: a copy of the source on the same gate, the vtune
path's switches held on and a copy of the four binary sinks with their enables. No pulse reaches it. The
steered-off currents go to a dump node, which a follower holds at the replica node. Three more faults showed
on the way, each in scratch runs of the same step or of the trim check (one-sided spans of up to 0.9 ns at
code 8 into the filter, the replica source's mean current over each cycle against the first):

- A plain folded follower (tail 30 µA) held the dump only to within 2.1, 3.2 and 1.4 kΩ at tt, ss_hot and
  ff_cold, so a 13.5 µA step of dump current moved it by 29 to 42 mV, and the sink node's mean, which the
  sink reference followed, moved nbias with it. A folded stage with a common-source output, a feed of 50 to 75 µA into
  the dump and a 30 kΩ and 2 pF zero brings the output impedance to 119, 277 and 55 Ω at 1.5 MHz and the
  same step to 1.5, 2.9 and 0.4 mV.
- With the dump held, the step read 33.7 % at tt and 36.1 % at ss_hot with the old filter, higher than the
  32.9 and 34.5 % with the weak follower, and with the new filter the trim check, its output on the filter
  cell, read 17.6 % at ss_hot. The amplifier saw cp_out itself, whose mean over a cycle carries R1 times the
  pump's mean current. It now sees vtune through 2 MΩ and 2 pF (4 µs), and the sink reference averages the
  replica's sink node instead of the main one, which also keeps the replica node within 1.0 mV at 0.30 V and 2.4 mV at 0.85 V
  through a cycle slip (29 mV at 0.30 V before).
- A second 160 µm source on the gate line halved the pole of the 40 kΩ and 3 pF compensation, and a loop-gain
  run at ff_cold, code 15 and 0.30 V gave the trim 14.7° of margin at 7.3 MHz. A 4 pF Miller capacitor from the
  gate to the replica node now sets the crossover by the amplifier alone: 0.62 to 0.63 MHz with 78 to 86° at
  ff_cold and 0.19 to 0.20 MHz with 81 to 88° at ss_hot, over codes 1, 5 and 15 at 0.30 and 0.85 V
  (double-injection AC runs with the loop broken at the amplifier's input).

The trim check then reads 0.40, 0.32 and 0.53 % at tt, ss_hot and ff_cold, against 1 % that the model,
which carries no trim, allows, and the pump bench's mismatch 0.73, 0.91 and 0.63 % (clean-clone CI run of
fd219bc). On fd219bc ``make step-cells`` reads 25.90, 24.54 and 26.83 %. The replica's own random mismatch
against the main path is not trimmed (``pump-mismatch-samples``), and the holder cannot source the sinks'
current through a cycle slip (``pump-holder-slip``).
