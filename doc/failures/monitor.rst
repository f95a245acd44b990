Duty monitor failures
=====================

These failures were met while the duty detector ``duty_det``, the reference string ``rstring`` and the
``monitor`` testbench were designed. Every figure comes from the schematic. Unless a section names another
run, the detector figures come from scratch transients of the detector alone at 2 GHz, its inputs driven
through 1 kΩ with 25 ps edges, and the string figures from scratch runs of the string alone into a 10 fF load.

Slow, unbalanced detector chain
-------------------------------

The first chain had an inverter on each tap, a clocked inverter for the selection, an inverter and a
3 µm / 6.6 µm driver into a two-pole filter of 100 kΩ sections. Each stage took 33 ps to 66 ps, and the
driver's output was 46.6 % high for a 50 % input at tt, 3.4 points low. The driver loaded its inverter by a
fan-out of three and that stage alone lost 8 ps of high time. The stages were resized in turn so that each
one's rising and falling delays agree at tt, which left 0.1 points at tt.

Input stage that moves with the corner
--------------------------------------

With every stage balanced at tt, the driver's duty cycle was 0.86 points low at ss_hot and 0.29 points high
at ff_cold. The input stage alone lost 0.57 points at ss_hot, although its DC trip point stays 17 mV to
23 mV above half the supply at all three corners. A stage whose input is slow against its own speed gains
high time at ss_hot, and one that is fast loses it, so the load on the selection node m was raised until its
loss at ss_hot matched the input stage's. The driver's duty cycle was then within 0.1 points of the input's
at all three corners at 50 %. At 45 % it is 0.38 points low at ss_hot, because m does not settle completely
in the shorter phase.

Two-pole filter too slow
------------------------

Two 100 kΩ sections with 24 fF and 38 fF had their slow pole near 12 ns, because each rppd adds about 5 fF at
both ends and the second section loads the first. After 40 ns the output was still 6 points from its final
value and the ripple was 7 steps peak to peak. Three equal 50 kΩ sections with 15 fF each leave 0.1 to
0.25 steps of ripple and settle within 0.05 points in about 35 ns.

String taps kicked by the selection tree
----------------------------------------

A 95 kΩ string of 301 Ω units (5.4 µm by 6 µm) with 1 µm / 2 µm transmission gates settled to 0.3 to
2.4 steps of its final value one reference cycle after a code change. Two effects added up. The 32
selections next to the taps inject charge into every tap when code0 changes, and the charge that the
selected path draws from its tap spreads over the whole string. Both decay through the end resistors into
the string's own capacitance, about 6 ns for that string, and shorter end resistors or smaller gates did
not change it. Equal NMOS and PMOS widths in the leaf selections left 0.2 steps. The string was brought to
12 kΩ (units of 38.6 Ω, 22 µm by 3 µm, about 100 µA) and 2.4 pF of cap_cmim was placed at each end of the
tap section. Every step of a search then settles within 0.07 steps at tt and 0.18 steps at ss_hot.

Detector mismatch
-----------------

Over 20 mismatch samples at tt, the driver's duty cycle differs from the input's by -1.03 to +1.26 points on
phase p at 45 % (sigma 0.57 points), and by -1.73 to +1.31 points at ss_hot (sigma 0.81 points). This alone
breaks the monitor's 1 point. All four stages contribute between 0.2 and 0.5 points in the worst samples,
and the contributions of a sample point the same way in every stage. Three times wider input devices, a
tapered chain with a 4 µm / 7.4 µm driver and a lighter selection node each left sigma between 0.59 and
0.74 points over 6 samples. This failure is not fixed.

Testbench run time
------------------

The testbench with every level in one transient costs about 2.5 s of CPU for each nanosecond: the first
100 ns took 252 s with a 10 ps step limit and 243 s with 50 ps, because the edges of the 2 GHz taps set the
step either way. At 25 ps and 50 ps the detector's average also moved by 0.1 and 0.38 points against 5 ps.
The eleven levels need 8.84 µs, so one run would take about 6 hours against its budget of 15 s. The string's
252 selection transistors are three quarters of the devices that every step evaluates. This failure is not
fixed.

Reading lost to the next start
------------------------------

The first testbench gave each level 117 reference cycles, one more than a search. The wrapper raises valid
one cycle after done, and a start taken in that same cycle keeps it low, so a one-level run at tt read
valid low although duty_p and duty_n had been written. Each level now lasts 120 cycles, and the readings are
taken half a cycle before the next level begins.

Code steps kick the detector's output
-------------------------------------

One-level runs of the testbench at tt, ss_hot and ff_cold read phase n at 55.397 % for an injected 55 %, the sum
two above an offset-free search. A transient of the three cells at tt, with the 55 % phase selected and the
code stepped from 32 to 48, shows avg rising by 1.83 codes through the comparator's input coupling and
still 1.64 codes high one reference cycle later, when vref had reached only code 47.54. The 15 fF at avg
takes too much of the kick, and the string's 10 fF test load was too light against the comparator's 32 fF.
This failure is not fixed.

Polarity gates behind the phase gates
-------------------------------------

The first chopped detector passed m straight through a polarity gate, or through an inverter and a second
gate, into one shared chain. The straight path then ran through two gates in series, and its node had far
slower edges than the inverted path's, so the chain's first stage distorted the two polarities differently.
In scratch runs at 50 % on phase p, with the taps driven from the first testbench's copy of the phase driver
(see below), the residual was +0.62 points at tt and +3.14 points at ss_hot without mismatch, and +4.06 points
on average (sigma 2.36) over 8 samples at ss_hot. A smaller first chain stage left +5.85 points at ss_hot,
and with stronger polarity gates as well, driven from ramp sources, -4.73 points. The kept
detector has one input stage behind the phase gates, so that both polarity paths start from the same driven
node.

Clocked inverters as the polarity stage
---------------------------------------

A clocked inverter for each polarity into a shared node was tried next. With the wide enable devices next to
the output, that node swung only from 0.19 V to 1.01 V at ss_hot. With them next to the rails, the disabled
stage shared the charge of its inner node with the output whenever its input switched, so that the output
reached only 1.07 V to 1.09 V of the 1.14 V supply at ss_hot, and the tap's own
duty cycle moved by 0.27 points between pol low and pol high at 45 % at ss_hot, because the enabled stage's
Miller load differs. Over 8 samples at ss_hot, through the driver copy, the residual had a sigma of 0.93
points. The kept polarity
stage uses transmission gates, each with a spare gate into a copy of the load, so that a and b carry the same
load whichever polarity is read.

Swapped differential stage
--------------------------

A differential pair that compares m with half the supply and swaps its inputs with pol would cancel its own
offset. At a common mode of half the supply the kit's NMOS left the pair's tail node at 0.045 V, and the tail
ran in triode at 29 µA, about a third of its design current (tt). A complementary pair with common-mode feedback
also lacked headroom, and its reference-side output moved by only 0.11 V, so the stage acted as an inverter
on m. Neither was kept.

Phase gates slow the tap
------------------------

The phase gate and the load behind it slow m well beyond the tap. At tt the tap's 20-80 % edges were 35 ps
to 48 ps and m's 53 ps to 74 ps, and at ss_hot m rose in 84 ps to 88 ps against the tap's 45 ps. A wider PMOS
in the gate slowed m's falling edge and loaded the tap more than it sped m, so the gates were left at
0.6 µm and 1.2 µm.

Testbench through a copy of the phase driver
--------------------------------------------

The first testbench drove the taps from a copy of the buffer's phase driver stage fed by a 40 ps source.
Without the slicers' DC loop that copy set the tap at 52.1 % at tt and 53.7 % at ss_hot for a nominal 50 %,
and the residual changes with the duty cycle, so the testbench now drives c_p and c_n from ramp sources
whose 20-80 % edges (27 ps rising, 21 ps falling) match that copy's c_p at tt.

CPU time from rusage
--------------------

This ngspice prints only elapsed time under ``rusage``. Two runs of the same deck on one core each read
2.94 s there against 1.45 s of user time, so the testbench reads its CPU time from the process's own
accounting in ``/proc``.

Chop residual of the kept detector
----------------------------------

Over 20 mismatch samples of the ``duty_det`` testbench (commit 7fad6c8, schematic; the deck now runs in every
sample of the ``monitor`` testbench, which prints the row's figure) the worst residual
(``chop_residual_pt``) is 1.44 points at tt, 2.83 points at ss_hot and 0.76 points at ff_cold, against a row
bound of 0.4. The sigma of each level's residual is 0.42 to 0.47 points at tt, 0.67 to 0.81 points at
ss_hot and 0.30 to 0.33 points at ff_cold. Without mismatch the residual is -0.34 to -0.46 points at tt and
0.19 points at most at ff_cold. At ss_hot it changes with the duty cycle that is read, -0.87 points at 45 %
and +1.07 points at 55 %, because the input stage's node does not settle within a 45 % phase.

Scratch runs at 50 % on phase p over 8 samples at tt, with mismatch on one group of devices at a time, split
the sigma of 0.43 points into 0.20 from the tap's own devices, 0.17 from the phase gates, 0.28 from the input
stage, 0.21 from the polarity stage and 0.05 from the chain. When the tap's own mismatch moved its duty cycle,
the reading moved 1.7 times as far, because the phase gate and the input stage see the tap's edges, which
that mismatch changes. A smaller input stage, an input stage or polarity inverter of 0.26 µm length and
smaller phase gates each left a sigma of 0.48 to 0.50 points over 8 samples. This failure is not fixed.

Detector deck against the whole chain
-------------------------------------

The whole-chain run at ss_hot without mismatch (``make monitor-chain`` on the circuits of ce5ac40) held the
average 0.66 codes above the detector deck's settled value in the straight search and 0.44 codes below it in
the inverted one, so the inverted search's last trial decided low in the chain and high in the replay, and
the row ``monitor_chain`` read 0.159 points against 0.1. A 120 ns run of the detector alone agrees with the
chain, and the deck's drive mean still rises for about 5 ns after its start, so the deck's 1.1 ns runs miss
a settling inside the detector. This failure is not fixed (``monitor-detector-settling``).

Part decks over the sample budget
---------------------------------

The trip deck cost 142 to 183 s of CPU a sample with the real string, and 28 to 48 s with the string's tap
behind the tree's resistance and capacitance, against about 15 s for all the part decks of a sample, and the
kick deck 282 to 402 s a corner. Both now run once a corner without mismatch into committed tables
(``make monitor-parts``), so the comparator's own mismatch is not in the samples
(``monitor-corner-tables``). This is not fixed.

Detector deck parsed again for every run
----------------------------------------

The detector deck set each of a sample's 13 runs with ``alterparam`` and ``reset``, and every reset parses
the whole netlist again, about 0.2 s of CPU against 0.33 s for the run's own transient. The deck took
7.45 s of the sample's 9.2 s at tt (``signoff sim signoff/sscg.toml monitor --corner tt --samples 5``,
schematic, commit db9be6c). The filter's start is now held by three behavioural sources that act in the
operating point alone, as ``.ic`` did, and each configuration is set by ``alter``, so the netlist is parsed
once. The five samples gave the same figures in every printed digit, and sample 1's settled averages
agreed to 13 digits. The deck now takes 5.3 to 6.2 s and the whole sample 6.2 to 7.7 s. The worst of 20
samples at tt is still 1.558 points for ``monitor_duty`` and 1.441 points for ``chop_residual``.

Two other variants gave the same figures and saved nothing: the KLU solver (7.97 s against 7.64 s for the
deck) and runs that stop at 1.0 ns instead of 1.1 ns. The taps deck's 1.3 s is nearly all the string's own
netlist expansion (1.05 s, against 0.22 s for the models alone), so it keeps its own run.
