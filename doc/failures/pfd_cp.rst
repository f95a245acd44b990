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
