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

A delay line for the cancelling pulse
-------------------------------------

The first qnc_clk delayed the retimed output through three TSPC flops on clk
and ended the pulse when the delayed value came back, as the fourth rise's
sample. It added 41 devices, so the bench's 2 GHz run took about 50 % more CPU
time. Its flops loaded clk and div_clk_b and delayed div_clk by another 19 ps at
tt, and the pulse read 90 to 99 ps short of four periods, because its rise
waited on a three-high evaluate stack (scratch runs of 100 clk periods).

The pulse now ends on the first cell's own end-of-cycle pulse. mod1 rises after
the second clk rise that follows the div_clk rise and falls after the third, at
every ratio, because the cells swallow only after it. A dynamic node (armed)
holds that mod1 has been seen until div_clk falls, and the pulse flop samples
the next div_clk value while armed or mod1 is high. The block gained 18 devices,
and the bench costs 108 s of CPU at tt against 93 s before, in runs made one
after the other.

An evaluate device on retime_latch
----------------------------------

With the pulse flop evaluating the retiming flop's own first stage, div_clk
came 6 ps later than with a first stage of its own when the device on
retime_latch was 0.8 um at the top of the stack, and 9 ps later when it was
0.6 um at the bottom. retime_latch is dynamic while clk is high, and the
device's channel charge pulls it down as the stack discharges. The pulse flop
now has its own first stage on mod3_b. That adds 1.2 um of gate to mod3_b and
takes set-up margin from the retiming flop at ss_hot and 2.4 GHz:
retime_latch crosses half the supply 36 ps before the clk rise instead of 53 ps
on the edge that sets the div_clk rise, and 3 ps before it instead of 12 ps on
the other edge. The divider still counts right there, and at the loop's
highest core clock (2.05 GHz) the margin is about 70 ps larger.

The rise of a TSPC flop waits for its precharge node to discharge and its fall
does not, so the flop's own output reads 22 to 37 ps short of four periods. A
weak output pull-down (0.3 um) and a first buffer skewed toward a fast rise
(1 um p, 0.7 um n) bring qnc_clk to within 10 ps at tt, ss_hot and ff_cold.

A count of div_clk rises one short
----------------------------------

At ff_cold the 2.4 GHz run found seven div_clk rises where the waveform held
eight, checked three cycles and printed ``fmax_ok = 0``. The bench counted the
rises as the mean of the rising steps times their number, which came out just
below 8, and the loop stops at that count. Every such count is now rounded to
the nearest whole number.

No cut operating point at ss_hot
--------------------------------

The loop bench solves the clocked blocks with their clocks on ground before its
transistor run. With the first armed node, a pmos on div_clk and an nmos on
mod1, that point has mod1 high and div_clk low, so the two fought, and at
ss_hot gmin and source stepping ended in NaN. The netlist as it was solved, and
so did every variant that left out one of the new devices, so the point had
little margin. An nmos on div_clk under the mod1 device now stops the fight,
and the point solves at tt, ss_hot and ff_cold (``logic_cut.sp`` run alone on
the divider, detector and prescaler). In operation mod1 is high only while
div_clk is high.
