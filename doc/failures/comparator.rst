Monitor comparator failures
===========================

These failures were met on the schematic of ``comp`` and on its ``comp`` bench while they were built, in
scratch runs of ``signoff sim``. Each section gives what failed, its cause and the fix that the cell or bench
now carries.

Residual from the latch's kick
------------------------------

The first cut had one pre-amplifier stage with 60 kΩ loads and no cascodes. At tt, without mismatch, the
straight and the swapped trip both read +4 mV, so the whole of it was residual. When the latch's tail turned
on, it pulled the pre-amplifier outputs down by 0.12 V, and the pair's gate-drain capacitance carried that
onto the inputs. The tap (40 kΩ and 40 fF) dipped by 3.6 mV during the decision, while the detector node
(then 2 pF) did not move. Cascodes with their gates on vdd cut the dip to 0.2 mV. A wider pair, chosen later
for a lower raw offset, brought it back to 1.6 mV, and a second stage between the first and the latch then
cut it to 0.03 to 0.09 mV at every corner.

Hysteresis from the output latch
--------------------------------

With the cascodes in, both trips read +7 mV at tt, and the decisions only changed once the pre-amplifier's
output difference passed about 22 mV in either direction. The latch drove a NAND output latch directly, and
the gate capacitance on lat_p and lat_n depended on the held state, so the last decision loaded one side of
the latch more than the other. Two inverters now buffer the latch outputs into a NOR latch, so both sides see
the same load whatever is held. Both nominal trips then read within the 1 mV step of that ramp.

Decisions out of order near the trip
------------------------------------

In several mismatch samples at tt, decisions within about 0.3 mV of the trip came out high and low in no
order as the input rose, the search settled on the wrong side and the swapped ramp found no trip. The same
samples at ``reltol=1e-4`` gave clean steps, so the cause was numerical. ``reltol=3e-4`` also gives clean
steps in every sample at every corner and costs about a third less time than ``1e-4``, and the bench now
uses it.

Time step too small at ib
-------------------------

Twice a run stopped at a clock edge with a time step too small at node ib, once at ss_hot with the trapezoidal
method and once at tt in a mismatch sample with Gear. The cause was not found. The bench now uses Gear with
``reltol=3e-4``, and the cell decouples ib with 0.1 pF, which also keeps the kick of both tails off the bias
line. The capacitor was already in place at the second stop. No run has stopped since.

Raw offset beyond the search's reach
------------------------------------

With an 8 µm by 0.2 µm first pair and a 1 µm by 0.13 µm second pair, the raw offset reached 13 mV in one
sample at every corner. The swapped search starts from the straight trip and then reached ±24 mV, so it
missed the swapped trip, which lay 26 mV away. The pairs are now 12 µm by 0.3 µm and 2 µm by 0.3 µm, and the
worst raw offset over 5 samples at each corner is 7.4 mV. The search also takes one more step and reaches
±32 mV, so a raw offset of up to 16 mV (about four sigma) is still found.

Bench run time and source lag
-----------------------------

The first bench ramped inp by 0.1 mV a comparison over ±15 mV. With a 20 ps print step a run did not finish
within 10 minutes, and with 1 ns it still took about 0.15 s a comparison, so the 600 comparisons would
have taken about 90 s. The bench now finds each trip with a halving search on the tap and then
ramps inp by 0.1 mV a comparison over only 12 comparisons, in about 10 s. With a 2 pF detector node
(100 ns) behind 50 kΩ, inp still lagged after the straight ramp, the swapped search settled 0.2 mV off and
the ramp ended before the trip. The detector-like source is now 50 kΩ and 0.5 pF.

Tap steps coupled into the average
----------------------------------

With the pair's gates behind the crossbar, every code step moved the detector's average. A scratch
transient at tt without mismatch, of the string, the comparator and a copy of the detector's three filter
sections held at code 47.9, stepped the code from 32 to 48. At the clock one cycle later avg was 1.38 codes
high and the tap 0.47 codes low, so the trial saw 1.86 codes that were not there. The error fell by about
half each cycle. Steps of 8, 4, 2 and 1 codes onto the same tap left 0.97, 0.43, 0.15 and 0.12 codes going
up and 1.16, 0.63, 0.36 and 0.19 codes going down.

An AC run put the coupling from inn to inp at 7 to 14 fF. As the tap passes the average, the p-side device
of the pair goes from the whole tail current to half of it. Its source (the common source) rises by 18 mV
and its drain (the cascode's source) by 52 mV, and both move charge onto its gate. Capacitance at the common
source only delays that charge: 1 pF and 10 pF left 1.12 and 0.19 codes at the first clock, but 10 pF still
left 0.36 and 0.41 codes one and two cycles later. A 4 µm by 0.9 µm pair left 1.16 codes, a 12 µm by
0.13 µm pair 1.22, 8 µm cascodes 1.00, and the short pair with the wide cascodes 0.85.

A PMOS follower with its own 10 µA now sits between each crossbar output and the pair. The gate's charge
then depends on its own input alone, and the transcapacitance fell below 0.0001 fF. The same steps moved the
average by 0.024 codes at most, and the string's lag was left.

Time step too small at ib, with the followers
---------------------------------------------

After the followers were added, the ``comp`` bench stopped at ss_hot in mismatch sample 5 at a clock edge
(487 ns) with a time step too small at ib. Any of 20 fF on the followers' mirror gate (pbias), the followers'
bodies on vdd or ``reltol=2e-4`` let that sample finish. The cell now decouples pbias to vdd with 0.1 pF of
cap_cmim, as it does ib, and every sample at every corner has run since.

Raw offset of the followers
---------------------------

The followers add their own threshold mismatch to the pair's. Over 5 samples the straight offset now reaches
12.1 mV at ss_hot (sigma 8.8 mV in those samples), against 7.4 mV before. The swapped search of the bench
starts from the straight trip, so it needs twice the offset, and the bench's search now reaches ±64 mV in 10
comparisons. The monitor's trip deck searches ±32 mV.

Swap shares the last tap with the average
-----------------------------------------

When a search ends, the code returns to 32 at the same edge as the swap changes. The crossbar then connects
the gate that held the last tap to avg, and the charge on the follower's gate is shared with the filter. In
the kick deck at tt with avg held at 55 % and two cycles of settle_swap, the first trial after the return saw
−0.48 codes when the last code was 1 and +0.12 codes when it was 63, about 0.01 code for each code between
the last tap and avg. A real search ends within its offset of avg, where the figure was −0.09 to −0.01
codes. Six cycles of settle_swap cover it (see the Monitor comparator note, Code steps).

String too slow at ss_hot
-------------------------

With the followers in, the string's own settling was what the trials still saw. Along one search path (63,
then 32, 48, 40, 44, 46 and 47, avg held at code 46.6, the comparator clocked once a trial), the tap was
0.21, 0.14 and 0.10 codes short of its final value one cycle after the steps to 48, 44 and 46 at ss_hot,
against at most 0.07 codes at tt and ff_cold. The kick deck at ss_hot with no wait after code steps gave up
to 0.20 codes on the bit-4 trial and 0.10 to 0.16 codes on bits 3 to 0. After the step to 44 the tap was
0.14, 0.036 and 0.020 codes short after one, two and three cycles, so most of it settles within a few ns
through the tree's six gates and their node capacitance (49 kΩ through the tree at ss_hot against 32 kΩ
at tt). Twice the gate widths at every level left 0.09, 0.12 and 0.10 codes, equal NMOS and PMOS widths 0.14
to 0.26, and twice the end capacitors 0.15, 0.11 and 0.08, so none of them was taken. The search now waits
settle_step = 2 cycles before every trial (step_bits = 0), and the kick deck then gives at most 0.040 codes
on any step of the tree at ss_hot.

Part decks over the sample budget
---------------------------------

The string's 276 transistors and 67 resistors cost about five times the comparator in every time step, and
a trial lasts four reference cycles. The trip deck, 100 trials with the real string on inn, took 146 s of
CPU at ss_hot, and the kick deck, 32 forced searches of 40 cycles (8.6 µs), took 395 to 431 s a corner
(both decks at commit 2a22270, schematic, no mismatch). The monitor bench leaves about 6 s a sample for the
trip deck and 150 s a corner for the kick deck.

The trip deck now reads the tap and the tree's output impedance at 1 MHz from the real string in operating
points and AC runs at both codes, and runs its searches on an ideal tap behind that resistance and
capacitance (45.2 kΩ and 47 fF at code 47 at ss_hot, 18.4 kΩ and 107 fF at ff_cold). It takes 28 to 48 s
a sample (commit 8b54db8, every corner, nominal and 2 samples). About 4 s of it go to loading the netlist
twice and to the string's operating points and AC runs, and the rest to the 100 slots, at about 120 time
steps a slot. The 6 s are not reached.

The agreement between the two decks is set by the simulator's tolerance. At ``reltol=3e-4``, which both
decks used before, the trips at ss_hot without mismatch read up to 0.06 mV away from those at ``3e-5``,
whether the string was real or not. The deck now runs at ``1e-4``, where the trips moved by about one ramp
step (0.02 mV) against ``3e-5``. At ``1e-4`` every trip that both decks found agreed within 0.026 mV over
the 9 runs, and every difference above 0.02 mV was one step of the ramp. The real string's deck at ``1e-4``
stopped at 1.21 µs at ff_cold without mismatch with a time step too small at ib.

Four trips were missed, and the string did not cause them. With one settling slot after a swap change, the
cheap deck read 999 for both swapped trips at code 16 in sample 1 at ss_hot, and the real string's deck
read 999 for both straight trips at code 47 in sample 2 at ff_cold. In the first of them the pin difference at
the clock edges fell short of the search's steps by 0.065, 0.031 and 0.016 mV in successive slots, as the
average drifted back from the swap change, which shares the last tap with it. The search ended 0.07 mV from
the trip and the ramp found no turn. Both configurations that follow a swap change now settle three slots (commit
74523c4), and the cheap deck then found every trip of sample 1 at ss_hot, within 0.028 mV of the real
string's deck with one slot.

The kick deck now runs 32 chains instead of 32 searches. Each chain starts from an operating point at a
code of the tree, follows one search path down to an odd code so that every step of the tree is taken once,
and ends with the return to 32 and its trial, clocked as the search clocks them. The chains take 730
cycles instead of 1292. Every step agreed with the 32 searches within 0.0045 codes at ss_hot, 0.0023 at tt
and 0.0010 at ff_cold (kick deck at commit 8394399, no mismatch). The deck took 282 s at ss_hot, but 393 s
at tt and 402 s at ff_cold, as much as the searches. At tt and ff_cold the chains' operating points went
through gmin stepping 48 and 66 times, against 6 at ss_hot, which has not been timed. In the transient the
time step is set by the string's settling and by the clock and code edges, at about 25 accepted steps a
cycle: a limit of 1 ns instead of 0.5 ns and ``reltol=1e-3`` each saved less than 7 %. The 150 s are not
reached.

This failure is not fixed.
