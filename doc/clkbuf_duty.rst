Core-clock duty cycle
=====================

The core-clock buffer ``clkbuf`` turns the CML divider's in-phase output into the two CMOS phases clk_p
and clk_n. Each phase drives 100 fF, and the taps fb, mon_p and mon_n load both phases alike.

Signal path
-----------

The path has four steps, and both phases are built from identical devices with swapped inputs.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Step
     - What it does
   * - Pre-amplifier
     - A CML pair with a 0.5 mA tail and 1.2 kΩ rppd loads turns i_p and i_n into u_p and u_n with 0.6 V
       of swing. It passes only the difference, so the divider's common-mode ripple does not reach the
       slicers.
   * - Slicers
     - u_n and u_p are coupled through 100 fF into two inverters (8 µm NMOS at L = 0.18 µm, 12 µm PMOS).
       A 10.9 kΩ rppd from each phase's output (clk_p or clk_n) to its slicer's input sets the input's DC
       level.
   * - Latch
     - A weak cross-coupled pair (0.75 µm and 1.13 µm) between the two slicer outputs b_p and b_n makes
       them switch together.
   * - Drivers
     - A stage and a driver for each phase, with a second cross-coupled pair (2 µm and 4 µm) between the
       stage outputs c_p and c_n. The fb tap hangs on c_p and an equal dummy tap with a 10 fF load on c_n.

What sets the duty cycle
------------------------

Every edge of clk_p and the opposite edge of clk_n come from the same crossing of u_p and u_n. The latch and
the cross-coupled pair at c_p and c_n keep the two phases complementary, so one phase cannot rise late
without the other falling late with it. Because the two halves see mirror images of the same differential
signal, the high time of clk_p and the high time of clk_n are then the same interval seen from two sides.

Each slicer is biased from the output of its own phase. The bias resistor carries no DC current, so the
slicer input rests at the mean of clk_p, which is the duty cycle times VDD. A slicer input that sits higher
shortens the high time of clk_p and lowers that mean, so the loop settles where the output's mean and the
slicer's trip point agree. The stage, the driver and the cross-coupled pair at c_p and c_n are inside this
loop, and their mismatch reaches the output divided by about three. The slicer's trip point is the loop's
reference, so it sets the duty cycle together with the latch and the cross-coupled pair.

The slicer NMOS width (8 µm) centres the duty cycle of the extracted netlist at tt and moves it by
-0.35 points per µm. You must recheck this centre after any change to the pre-amplifier, slicers or
cross-coupling, because each of them moves it. Note that the duty cycle still depends on the n/p ratio, as
the next section shows.

Moving NMOS against PMOS
------------------------

The table gives the nominal duty cycle at half the supply of b_p (slicer output), c_p (stage output) and
clk_p and clk_n, at 1.2 V and 27 °C. The buffer is driven by the ``clkbuf`` testbench. The sf and fs corners
come from a scratch configuration that adds them to the three sign-off corners, run without mismatch. The
extracted rows come from the merged extraction that the sign-off testbenches use.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Corner
     - b_p
     - c_p
     - clk_p
     - clk_n
   * - extracted
     - tt
     - 47.26 %
     - 51.41 %
     - 50.06 %
     - 50.06 %
   * - extracted
     - sf
     - 49.64 %
     - 51.23 %
     - 51.05 %
     - 51.05 %
   * - extracted
     - fs
     - 44.88 %
     - 51.56 %
     - 49.04 %
     - 49.06 %
   * - schematic
     - tt
     - 47.09 %
     - 51.29 %
     - 50.16 %
     - 50.14 %
   * - schematic
     - sf
     - 49.19 %
     - 51.25 %
     - 51.11 %
     - 51.09 %
   * - schematic
     - fs
     - 45.00 %
     - 51.30 %
     - 49.18 %
     - 49.17 %

From fs to sf the core clock moves by 2.0 points on the extracted netlist, while the slicer outputs move by
4.8 points and the stage outputs by less than 0.4 points. Most of the move is therefore made in the output
driver, whose rising and falling edges change against each other at half the supply. With the slicers biased
from b_p and b_n, the buffer moved by 1.29 points, but the mismatch of its stage and driver went to the
output in full and it missed the mismatch row at ss_hot (see Core-clock buffer failures, section "Mismatch
at ss_hot, second attempt"). The previous buffer, whose slicers were single inverters without the latch and
with a cross-coupled pair of a fifth of the stage, moved by 2.31 points on its schematic under the same
drive in a 10 ns run (49.20 % at fs, 50.42 % at tt and 51.51 % at sf). A variant whose slicers were biased
from a replica inverter moved by only 0.47 points, but it failed the mismatch row (see Core-clock buffer
failures, section "Replica-biased slicers"). With 20 mismatch samples at each corner on the extracted
netlist, the duty cycle stays between 48.57 % at fs and 51.45 % at sf. That is up to 1.45 points from
50 %, more than the 1.0 point that the buffer's rows hold at the three sign-off corners.

Results
-------

Each figure below covers both phases over 20 mismatch samples with fixed seeds. The power is that of the
buffer with its two 100 fF loads and its 50 µA bias.

.. list-table:: Buffer alone, ``clkbuf`` testbench, merged extraction
   :header-rows: 1

   * - Corner
     - Worst distance from 50 %
     - Limit
     - Power
   * - tt
     - 0.47 points (sample 14)
     - 1.0 points
     - 2.59 to 2.63 mW
   * - ss_hot
     - 0.57 points (sample 5)
     - 1.0 points
     - 2.33 to 2.36 mW
   * - ff_cold
     - 0.54 points (sample 14)
     - 1.0 points
     - 3.02 to 3.06 mW

These come from ``signoff sim signoff/clkbuf.toml clkbuf --samples 20`` at each corner on the merged
extraction, and ``signoff run signoff/clkbuf.toml`` gives the same worst samples for its two rows. The
merged netlist varies each device as one piece, as the kit's mismatch model does for a multi-finger device,
so it spreads wider than Magic's per-finger netlist (see the Drawn cells note).

The ``clkbuf`` testbench drives each input with a 2 GHz trapezoid of 60 ps edges, from the supply down by
0.45 V, through a 1 µm by 3.4 µm rppd (the divider's load). Both trapezoids start at their mean, so the run
is settled when the measurement starts at 3 ns.

.. list-table:: Divider and buffer, ``duty`` testbench, merged extraction of both
   :header-rows: 1

   * - Corner
     - Duty cycle, least to greatest
     - Phase skew, worst
     - Power
   * - tt
     - 49.42 % to 50.29 %
     - 2.98 ps
     - 2.62 to 2.66 mW
   * - ss_hot
     - 49.50 % to 50.31 %
     - 3.86 ps
     - 2.34 to 2.37 mW
   * - ff_cold
     - 49.39 % to 50.14 %
     - 2.30 ps
     - 3.08 to 3.13 mW

These come from ``signoff sim signoff/sscg.toml duty`` at each corner, with the same models, netlists and
samples that the duty rows (48 % to 52 %) and the stretch row ``phase_skew`` (5 ps) judge.

.. list-table:: The drawn cell
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - clkbuf.area_um2
     - 2602 µm² (76.8 µm by 33.9 µm)
     - ``signoff run signoff/clkbuf.toml``
   * - clkbuf.wiring_fF
     - 129.4 fF
     - ``signoff run signoff/clkbuf.toml``
   * - input capacitance of i_p and of i_n
     - 13.5 fF and 13.1 fF (schematic 13.7 fF and 13.4 fF)
     - small-signal AC at 2 GHz, differential drive about a 0.975 V common mode, tt

Layout
------

The cell is one row of NMOS on a vss rail with ptap1 ties and one row of PMOS in a common NWell under a vdd
rail with ntap1 ties. The phase chains are mirror images about the centre of the row, latch legs innermost
and drivers outermost, so b, c and clk of both phases run over the same lengths of Metal2 and Metal3. Each
slicer bias resistor stands at the outer end of its own chain, next to its driver, and its lower end drops
onto that phase's clk track. Each 8 µm MIM coupling capacitor sits over its own half. The tracks of the two
phases therefore overlap for a few µm only, which keeps the coupling between a_p and a_n and between b_p and
b_n below 2 fF. The Metal3 tracks above the rows are in the order a_p, u_n, u_p, a_n, and u_p is carried
over the whole span of u_n, which reaches the right-hand capacitor. Both pre-amplifier outputs then carry
the same wiring, because unequal wiring there skews the phases against each other. The bias diode, tail,
pre-amplifier pair and loads sit to the left. Each half of the pre-amplifier pair is drawn as two 3 µm
fingers in the order xpair_p, xpair_n, xpair_n, xpair_p, so the pair is common-centroid.

Running the checks
------------------

To check the drawn cell, you run ``signoff run signoff/clkbuf.toml``, which takes about two minutes on two
cores. The buffer testbench alone at one corner is
``signoff sim signoff/clkbuf.toml clkbuf --corner tt -j 2``, and ``--schematic`` runs it on the schematic.
You rebuild the layout with ``$PYTHON_EXE layout/clkbuf.py``.
