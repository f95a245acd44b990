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
     - u_n and u_p are coupled through 100 fF into two inverters (12 µm NMOS at L = 0.18 µm, 12 µm PMOS).
       A 21 kΩ rppd from each slicer's output to its input holds the input at that slicer's own trip point.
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

Each slicer is biased from its own output, so its threshold mismatch does not move its edges. The bias
resistor holds the mean of b_p at the slicer's input voltage. The slicer output therefore rests near a duty
cycle of its trip point over VDD (47.2 % at tt on the extracted netlist), and the latch and the second
cross-coupled pair pull the phases back towards 50 %. Note that this part of the design still depends on the
n/p ratio, as the next section shows.

The last step is the output driver. The duty cycle is measured at half the supply, so a rising edge that is
slower than the falling edge shortens both phases' high times even when the phases switch together. The
driver PMOS width (19 µm) centres the duty cycle of the extracted netlist at tt and moves it by
0.33 points per µm. You must recheck this centre after any change to the pre-amplifier, slicers or
cross-coupling, because each of them moves it.

Moving NMOS against PMOS
------------------------

The table gives the nominal duty cycle at half the supply of b_p (slicer output), c_p (stage output) and
clk_p and clk_n, at 1.2 V and 27 °C. The buffer is driven by the ``clkbuf`` testbench. The sf and fs corners
come from a scratch configuration that adds them to the three sign-off corners. The extracted rows come
from Magic's per-finger netlist, before the fingers were merged (see the Drawn cells note).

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
     - 47.21 %
     - 51.35 %
     - 50.02 %
     - 50.05 %
   * - extracted
     - sf
     - 48.88 %
     - 51.86 %
     - 50.64 %
     - 50.66 %
   * - extracted
     - fs
     - 45.50 %
     - 50.86 %
     - 49.35 %
     - 49.38 %
   * - schematic
     - tt
     - 47.27 %
     - 51.07 %
     - 50.23 %
     - 50.19 %
   * - schematic
     - sf
     - 48.72 %
     - 51.58 %
     - 50.85 %
     - 50.82 %
   * - schematic
     - fs
     - 45.80 %
     - 50.60 %
     - 49.56 %
     - 49.52 %

From fs to sf the core clock moves by 1.29 points on the extracted netlist, while the slicer outputs move by
3.4 points. The previous buffer, whose slicers were single inverters without the latch and with a
cross-coupled pair of a fifth of the stage, moved by 2.31 points on its schematic under the same drive in a
10 ns run (49.20 % at fs, 50.42 % at tt and 51.51 % at sf). The dependence is therefore halved, not removed. A variant
whose slicers were biased from a replica inverter moved by only 0.47 points, but it failed the mismatch row
(see Core-clock buffer failures, section "Replica-biased slicers").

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
     - 0.91 points (sample 14)
     - 1.0 points
     - 2.74 to 2.77 mW
   * - ss_hot
     - 1.03 points (sample 10, 2 of 20 samples over)
     - 1.0 points
     - 2.40 to 2.43 mW
   * - ff_cold
     - 0.91 points (sample 14)
     - 1.0 points
     - 3.34 to 3.37 mW

These come from ``signoff run signoff/clkbuf.toml`` in the clean-clone CI run of commit 52e3d9d, which
ended in SIGNOFF OPEN. The row ``buf_duty`` (tt) passes, and the row ``buf_duty_corners`` misses at ss_hot
and is listed in ``signoff/pending``. With Magic's per-finger netlist, before the fingers were merged, the
worst samples were 0.64, 0.87 and 0.75 points at tt, ss_hot and ff_cold. The merged netlist varies each
device as one piece, as the kit's mismatch model does for a multi-finger device, so it spreads wider (see
the Drawn cells note).

The ``clkbuf`` testbench drives each input with a 2 GHz trapezoid of 60 ps edges, from the supply down by
0.45 V, through a 1 µm by 3.4 µm rppd (the divider's load). Both trapezoids start at their mean, so the run
is settled when the measurement starts at 3 ns.

.. list-table:: Divider and buffer, ``duty`` testbench, merged extraction of both
   :header-rows: 1

   * - Corner
     - Duty cycle, least to greatest
     - Phase skew, worst
   * - tt
     - 48.78 % to 50.93 %
     - 4.21 ps
   * - ss_hot
     - 48.86 % to 51.41 %
     - 5.43 ps (2 samples over 5 ps)
   * - ff_cold
     - 48.81 % to 50.53 %
     - 3.34 ps

These come from ``signoff run signoff/sscg.toml`` in the clean-clone CI run of commit 2d2d67a, and they
are the figures that the duty rows judge (48 % to 52 %). The stretch row ``phase_skew`` (5 ps) is missed
at ss_hot. With Magic's per-finger netlist of both cells, before the merge, a scratch run gave 49.28 % to
50.30 %, 49.05 % to 50.46 % and 48.97 % to 49.84 %, with a worst skew of 4.98 ps at ss_hot.

.. list-table:: The drawn cell
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - clkbuf.area_um2
     - 2602 µm² (76.8 µm by 33.9 µm)
     - ``signoff run signoff/clkbuf.toml``
   * - clkbuf.wiring_fF
     - 127.7 fF
     - ``signoff run signoff/clkbuf.toml``
   * - input capacitance of i_p and of i_n
     - 14.0 fF and 13.9 fF (schematic 13.8 fF)
     - small-signal AC at 2 GHz, differential drive about a 0.975 V common mode, tt

Layout
------

The cell is one row of NMOS on a vss rail with ptap1 ties and one row of PMOS in a common NWell under a
vdd rail with ntap1 ties. The phase chains are mirror images about the centre of the row, latch legs
innermost and drivers outermost, so b, c and clk of both phases run over the same lengths of Metal2 and
Metal3. Each slicer bias resistor stands at the outer end of its own chain and each 8 µm MIM coupling
capacitor sits over its own half. The tracks of the two phases therefore overlap for a few µm only, which
keeps the coupling between a_p and a_n and between b_p and b_n below 2 fF. The bias diode, tail,
pre-amplifier pair and loads sit to the left. Each half of the pre-amplifier pair is drawn as two 3 µm
fingers in the order xpair_p, xpair_n, xpair_n, xpair_p, so the pair is common-centroid.

Running the checks
------------------

To check the drawn cell, you run ``signoff run signoff/clkbuf.toml``, which takes about two minutes on two
cores. The buffer testbench alone at one corner is
``signoff sim signoff/clkbuf.toml clkbuf --corner tt -j 2``, and ``--schematic`` runs it on the schematic.
You rebuild the layout with ``$PYTHON_EXE layout/clkbuf.py``.
