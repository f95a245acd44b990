Monitor comparator
==================

The monitor comparator ``comp`` compares the duty detector's average on inp with the string's tap on inn,
once for every bit of the logic's search. A transmission-gate crossbar exchanges the inputs when swap is
high. Each crossbar output drives a PMOS follower, the followers drive a two-stage pre-amplifier biased
from ib, and a StrongARM latch and a static output latch follow. A matching selection at the output inverts
the decision back, so out is high whenever inp is above inn. Because the exchange reverses the sign of every
offset from the crossbar onwards, the straight and the swapped search of a configuration cancel it.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Dir
     - Meaning
   * - vdd, vss
     - in
     - supply
   * - inp
     - in
     - detector average, 0.4 to 0.6 of vdd, behind some tens of kΩ
   * - inn
     - in
     - string tap, 0.4 to 0.6 of vdd, behind some tens of kΩ
   * - swap
     - in
     - high exchanges inp and inn ahead of the pre-amplifier and inverts the decision at the output
   * - clk
     - in
     - cmp_clk, high evaluates and low resets the latch
   * - out
     - out
     - decision, held by the output latch while clk is low
   * - ib
     - in
     - 50 µA sourced by the bias block into the cell's own bias diode

Signal path
-----------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Stage
     - What it does
   * - Crossbar
     - Four transmission gates (1 µm NMOS and PMOS) route inp and inn to the followers' gates gp and gn,
       straight or exchanged. Each input sees two equal gates whatever swap is.
   * - Followers
     - A PMOS follower (8 µm by 0.3 µm, body on its source) with its own 10 µA from a PMOS mirror lifts each
       input by about 0.4 V onto fp and fn. The gate's charge then does not depend on the other input, so
       a step of the tap does not move the average through the pair.
   * - First stage
     - An NMOS pair (12 µm by 0.3 µm) in weak inversion at 5 µA a side, on fp and fn, with 40 kΩ rppd
       loads. The gain is 4.1 at inputs of 0.4 of vdd and 2.4 at 0.6 of vdd at tt (3.3 and 1.8 at ss_hot),
       because the followers' sources and the pair run short of headroom at the top of the range.
   * - Second stage
     - A smaller pair with 40 kΩ loads, which sets the latch inputs at 0.9 to 1.07 V. Both stages give a gain
       of 4.4 (0.6 of vdd, ss_hot) to 15.5 (0.4 of vdd, ff_cold).
   * - StrongARM latch
     - Evaluates while clk is high. While clk is low, four PMOS switches reset both outputs and both inner
       nodes to vdd, so no decision is carried into the next one.
   * - Output latch
     - Two inverters buffer the latch outputs into a NOR latch, which holds q and qb while the latch resets.
   * - Selection and driver
     - Transmission gates pass q while swap is low and qb while it is high, and two inverters drive out.

The cell draws 45 to 53 µA from vdd besides the 50 µA of ib: 10 µA in each tail, 10 µA in each follower
and 10 µA in the followers' mirror (less at the top of the input range). It loads cmp_clk with 2.3 fF and
swap with 7.8 fF (scratch AC deck at tt, clk low, before the followers were added). The followers' mirror
gate (pbias) is decoupled to vdd with 0.1 pF, as ib is to vss.

Offset cancellation
-------------------

The raw offset, which the straight search reads, is set by the mismatch of the followers and both
pre-amplifier pairs. It reached 12.1 mV in 5 mismatch samples at ss_hot (sigma 8.8 mV in those samples). The
swap cancels it, and what remains is the residual, half the sum of the straight and the swapped trip. That
is the error that the straight and swapped searches of a configuration keep. It stays within ±0.16 mV at
every corner and sample, against a string step of 3.8 mV at 1.2 V.

Kickback
--------

Both inputs see sources of some tens of kΩ, and the average's source is slow (about 10 ns through the
detector's filter), so any charge that the cell moves onto inp stays there for several reference cycles.
Two kinds of charge matter.

A code step moves the tap by up to 31 codes. Without the followers the pair's common source and drains
moved with the tap and coupled 7 to 14 fF of it onto the average (see the Monitor comparator failures note).
The followers hold each gate's charge to its own input: the coupling from inn to inp is below 0.0001 fF, and
the cell loads each input with 11.6 to 17.9 fF, lowest at the bottom of the input range.

The latch's kick lands on the second stage's outputs (about 0.3 V when its tail turns on). The second stage
and the followers keep most of it off the inputs, but the first pair no longer has cascodes, so more of it
reaches them than before. At most 0.030 fC passes either pin within 3 ns of the clock edge (ff_cold), and
the two pins differ by less than a factor of 1.3. Behind the real filter this leaves a small memory of the last
decision: the trip after a high decision and the trip after a low one differ by at most 0.04 mV (0.01
code), two steps of the trip deck's ramp (trip deck at commit a004a60, every corner, no mismatch).

A swap change connects each follower's gate to the other input. The gate that held the last tap then
shares its charge with the average, about 0.01 code for each code between the last tap and the average,
three cycles after the change. The wait after a swap change covers it (see Code steps).

Code steps
----------

Every trial of the search must see the average within 0.1 code (0.38 mV at 1.2 V) of its settled value
against the tap. The ``kick`` part deck of the monitor bench measures what each step of the search leaves.
It holds the detector's drive node at 55 % (code 47.25) behind a copy of the detector's three filter
sections, steps the real string through 32 forced searches whose final codes are 1, 3, ... 63, so that it
takes every step of the 6-bit tree, and clocks the comparator as the search does. Each search changes swap
and returns the code to 32 at the same edge, as the search does between the straight and the swapped
search of a configuration. The figure of a step is (avg - vref) at the comparator's clock edge minus its
settled value, in codes, the largest of all the times the deck takes that step.

The string settles more slowly than the average at ss_hot, so the search must wait before every trial. The
table gives the largest kicks, from the schematic without mismatch (kick deck at commit 067a38c,
cell at commit 0e402fc). The first three rows use the waits that the deck now sets: settle_swap = 6,
settle_step = 2 and step_bits = 0, so every trial of bits 4 to 0 is clocked three cycles after its code.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Largest kick (codes)
     - tt
     - ss_hot
     - ff_cold
   * - Steps of bits 4 to 0, waits as set
     - 0.034 (48 to 56)
     - −0.040 (34 to 33)
     - 0.025 (48 to 56)
   * - Returns to 32 after a swap change, waits as set
     - −0.020 (from 31)
     - −0.063 (from 15)
     - −0.009 (from 31)
   * - Returns from codes 41 to 53, waits as set
     - −0.014 to −0.005
     - −0.040 to −0.025
     - −0.007 to −0.003
   * - Steps of bits 4 to 0, no wait (settle_swap 4)
     - 0.077 (bit 2)
     - 0.199 (32 to 48)
     - 0.074 (56 to 60)

With the average held at 45 % instead, the steps of bits 4 to 0 reached 0.037 codes at tt and 0.040 codes
at ss_hot, and every return 0.028 codes.

The return to 32 depends on the last code of the search before it, because the crossbar shares the charge
of the gate that held the last tap with the average (see Kickback). A real search ends within its offset of
the average, so the rows for codes 41 to 53 are the ones that the monitor meets. With settle_swap = 2 the
returns reached −0.48 codes from code 1 and −0.09 codes from codes 45 and 47 at tt.

The string's own settling sets the wait. Along one search path (63, then 32, 48, 40, 44, 46, 47) with the
average at code 46.6 and no waits, the tap was short of its settled value one cycle after each step by the
codes below (scratch transient of the string, the comparator and the filter copy, schematic, no mismatch).
The average itself moved by 0.047 codes at most, on the return from 63.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Step
     - Size (codes)
     - tt
     - ss_hot
     - ff_cold
   * - 63 to 32
     - 31
     - 0.25
     - 0.68
     - 0.26
   * - 32 to 48
     - 16
     - −0.030
     - −0.207
     - −0.042
   * - 48 to 40
     - 8
     - −0.011
     - 0.019
     - −0.004
   * - 40 to 44
     - 4
     - −0.070
     - −0.142
     - −0.068
   * - 44 to 46
     - 2
     - −0.072
     - −0.102
     - −0.068
   * - 46 to 47
     - 1
     - −0.026
     - −0.029
     - −0.031

After the step from 40 to 44 at ss_hot the tap was 0.142, 0.036 and 0.020 codes short after one, two and
three cycles. Most of it is the tree's six gates charging their node capacitance and the comparator's input
(49 kΩ through the tree at ss_hot, 32 kΩ at tt and 19 kΩ at ff_cold).

Results
-------

Every figure below comes from the schematic. The bench rows were made by ``signoff sim`` on the ``comp``
bench with ``--samples 5`` at each corner at commit b867be0. The ranges cover the 5 mismatch samples. The
gains and the input capacitance come from scratch operating-point and AC decks of the same cell at the same
corners, without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Swap residual (mV)
     - −0.097 to 0.013
     - −0.151 to 0.048
     - −0.029 to 0.030
   * - Straight offset (mV)
     - −9.61 to 7.07
     - −12.11 to 8.42
     - −8.23 to 6.32
   * - Decision time, quarter step (ns)
     - 0.56 to 0.59
     - 0.82 to 0.85
     - 0.40 to 0.41
   * - Tap kick, peak to peak (mV)
     - 0.46 to 0.51
     - 0.27 to 0.31
     - 0.82 to 0.84
   * - Detector kick, peak to peak (mV)
     - 0.049 to 0.054
     - 0.030 to 0.033
     - 0.089 to 0.092
   * - Charge past inn / inp (fC)
     - 0.014 / 0.017
     - 0.008 / 0.010
     - 0.023 / 0.030
   * - First-stage gain, 0.4 / 0.6 of vdd
     - 4.1 / 2.4
     - 3.3 / 1.8
     - 4.8 / 3.4
   * - Gain of both stages, 0.4 / 0.6 of vdd
     - 11.9 / 7.0
     - 8.4 / 4.4
     - 15.5 / 11.1
   * - Input capacitance, 0.48 to 0.72 V (fF)
     - 11.6 to 16.8
     - 11.9 to 17.9
     - 11.6 to 13.7

The decision time is taken from the clk crossing to the out crossing at half the supply, a quarter step above
and then below the straight trip, each after an opposite decision.

The bench's detector-like source puts 0.5 pF on inp against 40 fF on inn, which is the harder case for a
common-mode kick. The monitor's trip deck puts the real string on inn and a copy of the detector's filter on
inp (see Code steps).

Testbench
---------

The ``comp`` bench (``benches/comp.sp``) clocks the cell as the logic does: cmp_clk is high for one ref cycle
in every four, through 1 kΩ with 80 ps edges. inn comes from a tap-like source of 40 kΩ and 40 fF, and inp
from a detector-like source of 50 kΩ and 0.5 pF. In one run the bench

1. searches the straight trip by moving the tap, halving the move each comparison over a range of ±64 mV,
2. times three decisions (20 mV below, a quarter step above and a quarter step below the trip),
3. ramps inp up across the tap by 0.1 mV a comparison for 12 comparisons,
4. raises swap and repeats the search, starting from the straight trip, and the ramp.

Each trip is read from the pin voltages at the clock edges around the first high decision, so the lag of the
detector-like source does not enter. If decisions chatter, the trip is the middle of the band between the
first high and the last low decision. A ramp that does not start low and end high, or a band wider than five
ramp steps, reads 999 mV. You run it with

.. code-block:: sh

   signoff sim signoff/sscg.toml comp --corner ss_hot --samples 5

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Printed
     - Meaning
   * - offset_mv
     - straight trip, inp − inn where out turns high
   * - offset_swapped_mv
     - the same with swap high
   * - swap_residual_mv
     - half their sum, which the logic's average leaves
   * - chatter_mv
     - widest band of chattering decisions in either ramp
   * - decision_ns
     - slower of the two quarter-step decisions
   * - kick_inp_mv, kick_inn_mv
     - peak-to-peak movement of each pin within 3 ns of the first ramp decision
   * - kick_inp_fc, kick_inn_fc
     - largest charge past each pin in the same window

The bench sets ``reltol=3e-4``, because at the default some decisions within 0.3 mV of the trip came out of
order in mismatch samples. A run takes 9 to 13 s of CPU time.

Monitor part decks
------------------

Three decks in ``benches/monitor`` measure the comparator and the string for the monitor bench. They carry
no models or cells of their own: the monitor bench's script puts the sample's header and netlist ahead of
each deck. Every figure is printed as ``name = value``.

.. list-table::
   :header-rows: 1
   :widths: 16 40 44

   * - Deck
     - What it runs
     - Printed
   * - ``taps.sp``
     - One operating point of the string alone at code 47
     - ``tap_0`` to ``tap_63`` in percent of vdd, ``tree_code``, ``tree_vref_pct``, ``tree_tap_pct`` and
       ``tree_error_uv`` (vref minus the tap it selects)
   * - ``trip.sp``
     - The comparator with the string at code 16 and then 47 on inn and the filter copy on inp, driven
       onto the tap. A halving search on an ideal source in series with the string finds each trip, and
       then inp − inn ramps across it by 0.02 mV a comparison, up and then down.
     - ``trip_up_CODE_SWAP_mv`` (first turn high after low decisions) and ``trip_down_CODE_SWAP_mv``
       (first turn low after high decisions), for codes 16 and 47 and swap 0 and 1
   * - ``kick.sp``
     - The string, the comparator and the filter copy through 32 forced searches (see Code steps)
     - ``kick_A_B_code`` for the 62 steps of the tree and ``kick_A_32_code`` for the returns from every odd
       code, the largest kick of each bit (``kick_bit5_code`` to ``kick_bit0_code``), ``kick_worst_code``
       with ``kick_worst_from`` and ``kick_worst_to``, and ``kick_level_pct``

A trip reads 999 when its ramp does not start on the far side of the trip and turn. The trip deck reads each
trip from the pin voltages at the clock edges, so the lag of the filter copy does not enter. The kick deck
takes the waits and the level as the parameters settle_swap, settle_step, step_bits and kick_level.

The string costs about five times the comparator in every time step, which sets the decks' run time.
Without mismatch the trip deck took 167 s of CPU at tt, 142 s at ss_hot and 183 s at ff_cold, and the kick
deck took 449 s, 447 s and 387 s. The taps deck takes 1.5 to 2 s.

The tree passes its tap within 0.5 µV at tt and ff_cold. At ss_hot vref lies 40 µV (0.010 codes) above tap
47 (taps deck, no mismatch). Its cause has not been traced.
