Monitor prescaler failures
==========================

These failures were met on the schematic of ``fmon_div`` and on the ``fmon`` bench while they were built.
Each section gives what failed, its cause and the fix that the cell or bench now carries.

Floating complements in the feedback
------------------------------------

At ss_hot and 2.4 GHz, a start from 0010 took seven clocks to reach the sequence, where the feedback gives
four. The step from 0101 went to 1011 instead of 1010. Flop 0 took the complements of fm3 and fm2 from the qb
nodes of flops 3 and 2, which float while clk is low, and that is exactly when flop 0 samples. Coupling through
the feedback pmos lifted the low qb of flop 2 to 0.37 V, the nmos on that node began to conduct, and x of flop 0
stalled near 0.5 V until the window closed.

Two inverters now derive static complements (``fm3_not``, ``fm2_not``) from the chain copies. Because these
arrive two gates after qb, the three-high pull-up of flop 0 was widened to 3.0 µm with a 2.0 µm clocked pmos,
and its evaluate device was narrowed to 1.6 µm to keep x light. Every start now follows the feedback at every
corner at 2.4 GHz. Note that this branch serves only the eight states outside the sequence. In a scratch run at
ss_hot and 2.6 GHz, the start from 0010 still takes one wrong step there and reaches the sequence three clocks
late. The bench now checks every step before the sequence against the feedback (``path_errors``), not only the
steps after it.

Little margin above the oscillator's top
----------------------------------------

The first cut kept the Johnson sequence at 2.6 GHz at ss_hot but lost it at 2.8 GHz. Each flop took its input
from the output that drives the logic, and with a synchroniser input and 5 fF of route that edge was slow. The
first-stage nmos had been kept at 0.4 µm against a hold race that is in fact 45 ps wide at ff_cold, and x fell
100 ps after its input. A separate chain inverter now feeds the next flop, the first-stage nmos is 0.8 µm, and
the clock buffer is larger (clk input load up from 3.4 fF to about 5 fF). The sequence now holds at 2.8 GHz at
ss_hot and breaks at 3.0 GHz, in scratch runs outside the bench.

Keepers on the dynamic nodes
----------------------------

Weak keepers on qb were tried so that the state would survive a stopped clock and a floating node could not be
lifted. A full keeper of 0.3 µm by 0.4 µm slowed the fall of qb until the sequence broke at 2.4 GHz at ss_hot.
An nmos keeper alone broke it at 2.6 GHz, and 0.15 µm by 1.0 µm keepers, with flop 0 fed from qb again, broke it
at 2.6 GHz as well. The flops stay dynamic, so the state is lost whenever mon_p stops, and the feedback brings
the count back into the sequence within five clocks after a restart.

Dip on a qb that holds high
---------------------------

In the first cut, qb of a flop holding high dipped 0.3 V at every clk rise at ss_hot, because the stage-3 stack
conducts until y has fallen. The evaluate pair is now 2.6 µm wide, so y falls sooner. qb now dips at most
0.26 V (ff_cold) and stays 0.37 V or more above the output buffer's trip point at every corner, and a steady
output strays at most 10 mV from its rail (``glitch_mv``).

Start state misread by the bench
--------------------------------

The first bench reported ``states_started = 1`` at tt. It marked a failed measure with -1 and treated any
negative reading as a failure, but an output at 0 V reads a few microvolts below zero. The markers are now
-100 V and the test is below -10 V.

Samples taken at a fixed phase
------------------------------

At ss_hot the outputs move 0.75 to 0.9 of a period after the clk rise at the pin, so a sample taken at 0.9 of a
period caught edges in flight and reported wrong steps for a prescaler that was right. The bench no longer
samples. It times every half-supply crossing of the outputs and groups them, in time order, into the response
to each clk rise, which needs no guess at the delay.
