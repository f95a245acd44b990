Multi-modulus divider failures
==============================

Charge sharing in the toggle flop
---------------------------------

The first schematic divided by 11 with p at 7, so p2 had no effect. The last
cell never swallowed its extra cycle. Its toggle flop had the clocked pmos at
the supply end of a three-high stack. When mod_out fell while clk was high, the
precharged stack node shared its charge into the first-stage output, which rose
from 0 V to about 0.5 V. The second stage partly discharged and out rose one
cycle early.

The clocked pmos now sits next to the output node in every first stage
(toggle, end-of-cycle and retiming flops), so a stack node can never reach the
output while clk is high.

No operating point at ff_cold
-----------------------------

The bench stopped at ff_cold because gmin and source stepping both failed. The
dynamic nodes and the state loops of the cells leave the DC solution undefined.
The bench now ramps both supplies over 0.5 ns and starts the transient with
``uic``. The cycles before the first load of p are start-up cycles, and the
bench skips them.

Retiming path longer than a clock cycle
---------------------------------------

At ss_hot the path from a clk edge through cells 1, 2 and 3 to mod3 took 457 ps
for the rising edge and 525 ps for the falling edge. At 2.1 GHz the period is
476 ps, so the retiming flop sampled mod3 right at the clk edge. Any jitter
would then have moved div_clk by a whole clk cycle. The simulation still
passed, so the fault showed up only in the edge timing.

To fix it, the evaluate and output devices of the toggle flops in cells 1 and 2
were widened, the clock load of cell 3 was reduced, and the retiming flop now
samples mod3_b, which takes the inverter out of the path. The path is now 296 ps
for the edge that sets the div_clk rise and 354 ps for the other edge
(ss_hot, 2.4 GHz run). At 2.1 GHz the slower edge now arrives 122 ps ahead of the
next clk edge.

Measures past the last edge
---------------------------

The first bench looked for div_clk rises until a measure failed. signoff voids
a run when a measure fails and later lines use its result. The bench now counts
the rises from the waveform first and measures only those. Note that ``>`` and
``<`` in a control-block ``let`` or ``if`` redirect output to a file, so the
bench compares with ``gt`` and ``lt``.

A change of p right before the load point
-----------------------------------------

This one is not fixed. In a plain ngspice run at tt, p toggled between 3 and 4
(every bit flips) at a rate unrelated to the output. A change that reached the
p pins 55 to 75 ps before the div_clk rise gave one cycle of 13 or 15. Each
latch caught its bit at a different point of the change. A change 205 ps before
the rise, or any time after it, gave no such cycle. The odd cycle is still a
clean cycle of a ratio from 8 to 15, and no short pulse was seen.

In lock, p changes half a reference period (3.3 ns) from the div_clk rise, so
it never reaches this window. The window can only be reached during
acquisition, where it costs a phase step of one or two clk cycles.
