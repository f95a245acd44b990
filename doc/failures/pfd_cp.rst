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

Preset settling is set by the filter, not the gate
--------------------------------------------------

``hold_settle_ns`` is 679 ns at tt, 832 ns at ss_hot and 545 ns at ff_cold, against the 0.2 µs asked
for. The load is 70 pF behind a 5.5 kΩ rppd, whose own time constant is 385 ns at tt, so vtune cannot
come within 5 mV of 0.85 V in 0.2 µs through any gate. Widening the PMOS of the preset gate to
80 µm brought the figure at tt to 679 ns, and the rest is the time constant of the filter itself.
This target is unmet.
