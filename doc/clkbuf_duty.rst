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
     - A CML pair with a 0.5 mA tail and 1.2 kΩ rppd loads turns i_p and i_n into u_p and u_n. It passes
       only the difference, so the divider's common-mode ripple does not reach the slicers.
   * - Slicers
     - u_n and u_p are coupled through 100 fF into two inverters (6.4 µm NMOS at L = 0.18 µm, 12 µm PMOS).
       A 10.9 kΩ rppd from each phase's output (clk_p or clk_n) to its slicer's input sets the input's DC
       level. Nothing joins the two slicers.
   * - Drivers
     - A stage (5 µm and 10 µm) and a driver (8 µm and 19 µm) for each phase. The fb tap hangs on c_p
       and an equal dummy tap with a 10 fF load on c_n.
   * - Output pair
     - Cross-coupled inverters (4 µm and 8 µm) between clk_p and clk_n align the two phases.

What sets the duty cycle
------------------------

Each slicer is biased from the output of its own phase. The bias resistor carries no DC current, so the slicer
input rests at the mean of its phase's output, which is the duty cycle times VDD. A slicer input that sits
higher shortens the high time of clk_p and lowers that mean, so the loop settles where the output's mean and
the slicer's trip point agree. The stage and the driver are inside this loop, and their mismatch reaches the
output divided by about three. The duty cycle is therefore set by the slicer's trip point against half the
supply. The slicer NMOS width puts the trip point there, and in scratch runs at ss_hot it moved the duty cycle
by about 0.9 points per µm. You must recheck this centre after any change to the pre-amplifier, slicers or
drivers, because each of them moves it.

At ss_hot the slicer inputs swing only about 0.25 V behind the divider and the slicer outputs about
0.75 V, so no regenerative pair may sit at the slicer or stage outputs (see Core-clock buffer failures,
section "Slower gate reading at ss_hot"). The output pair is safe because the stages drive c_p and c_n
rail to rail and the drivers overpower it. In the ``duty`` testbench at ss_hot it holds the phases 180°
apart to within 4.9 ps over mismatch, against 9.5 ps without it.

Moving NMOS against PMOS
------------------------

The table gives the nominal duty cycle at half the supply of b_p (slicer output), c_p (stage output) and
clk_p and clk_n, at 1.2 V and 27 °C, without mismatch. The buffer is driven by a copy of the ``clkbuf``
testbench's drive and loads in a scratch run of the buffer alone, and each figure is taken from the last
full cycle of a 6 ns run. The sf and fs corners are not sign-off corners. The extracted rows come from the
merged extraction at ``pre_layout=1`` that the sign-off testbenches use (commit 63d5ee0).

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
     - 48.68 %
     - 51.02 %
     - 50.26 %
     - 50.26 %
   * - extracted
     - sf
     - 50.55 %
     - 50.41 %
     - 52.28 %
     - 52.25 %
   * - extracted
     - fs
     - 46.73 %
     - 51.73 %
     - 48.19 %
     - 48.23 %
   * - schematic
     - tt
     - 48.63 %
     - 50.94 %
     - 50.25 %
     - 50.25 %
   * - schematic
     - sf
     - 50.13 %
     - 50.33 %
     - 51.99 %
     - 51.99 %
   * - schematic
     - fs
     - 47.09 %
     - 51.60 %
     - 48.50 %
     - 48.49 %

From fs to sf the core clock moves by 4.1 points on the extracted netlist. The loop holds each output's mean
at its own slicer's trip point, and that trip point follows the n/p ratio. The buffer with a latch between the
slicers and a cross-coupled pair at c_p and c_n moved 2.3 points (schematic with the extraction's wiring), but
it skipped half-periods at ss_hot. A variant that took the bias from c_p and c_n through an extra inverter
moved only 0.13 points, but it drifted 0.9 points between ss_hot and ff_cold and its worst of 20 scratch
samples at ss_hot was 1.01 points. The n/p dependence of the buffer is therefore not removed (design review,
finding R15).

Results
-------

Each figure below covers both phases over 20 mismatch samples with fixed seeds, on the merged extraction
at commit 63d5ee0. The judged figure is simulated at ``pre_layout=1``. The tool's figure is the same
testbench's second buffer on the extraction's own ``pre_layout=0``, which leaves the gates 21 % to 37 %
light and judges nothing. The power is that of the buffer with its two 100 fF loads and its 50 µA bias.

.. list-table:: Buffer alone, ``clkbuf`` testbench, merged extraction
   :header-rows: 1

   * - Corner
     - Worst distance from 50 %, judged
     - Worst distance from 50 %, tool's reading
     - Limit
     - Power
   * - tt
     - 0.73 points (sample 6)
     - 0.61 points (sample 16)
     - 1.0 points
     - 2.98 to 3.01 mW
   * - ss_hot
     - 0.76 points (sample 6)
     - 0.97 points (sample 16)
     - 1.0 points
     - 2.63 to 2.66 mW
   * - ff_cold
     - 0.70 points (sample 6)
     - 0.60 points (sample 9)
     - 1.0 points
     - 3.45 to 3.49 mW

These come from ``signoff sim signoff/clkbuf.toml clkbuf`` at each corner, and
``signoff run signoff/clkbuf.toml`` gives the same worst samples for its rows. The merged netlist varies
each device as one piece, as the kit's mismatch model does for a multi-finger device, so it spreads wider
than Magic's per-finger netlist (see the Drawn cells note).

The ``clkbuf`` testbench drives each input with a 2 GHz trapezoid of 60 ps edges, from the supply down by
0.45 V, through a 1 µm by 3.4 µm rppd (the divider's load). Both trapezoids start at their mean, so the run
is settled when the measurement starts at 3 ns.

.. list-table:: Divider and buffer, ``duty`` testbench, merged extraction of both at ``pre_layout=1``
   :header-rows: 1

   * - Corner
     - Duty cycle, least to greatest
     - Phase skew, worst
     - Power
   * - tt
     - 49.57 % to 50.43 %
     - 3.65 ps (sample 6)
     - 2.99 to 3.04 mW
   * - ss_hot
     - 49.24 % to 50.07 %
     - 4.87 ps (sample 10)
     - 2.60 to 2.64 mW
   * - ff_cold
     - 49.57 % to 50.46 %
     - 3.51 ps (sample 20)
     - 3.51 to 3.57 mW

These come from ``signoff sim signoff/sscg.toml duty`` at each corner (commit 63d5ee0), with the same
models, netlists and samples that the duty rows (48 % to 52 %) and the stretch row ``phase_skew`` (5 ps)
judge. Behind this buffer the divider still halves 4.8 GHz at ss_hot (``signoff sim signoff/div2_cml.toml
div2 --corner ss_hot``, 6 GHz on the tool's reading), against the 4.6 GHz of ``div2_fmax``.

.. list-table:: The drawn cell
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - clkbuf.area_um2
     - 2486 µm² (73.3 µm by 33.9 µm)
     - ``signoff run signoff/clkbuf.toml``
   * - clkbuf.wiring_fF
     - 127.1 fF
     - ``signoff run signoff/clkbuf.toml``
   * - input capacitance of i_p and of i_n
     - 15.2 fF and 14.8 fF (schematic 14.1 fF and 13.9 fF)
     - small-signal AC at 2 GHz, differential drive about a 0.975 V common mode, tt, merged extraction
       at ``pre_layout=1``

Layout
------

The cell is one row of NMOS on a vss rail with ptap1 ties and one row of PMOS in a common NWell under a vdd
rail with ntap1 ties. The phase chains are mirror images about the centre of the row, slicers innermost and
the output pair's legs outermost, so b, c and clk of both phases run over the same lengths of Metal2 and
Metal3. Each leg of the output pair drives the other phase, so the clk_p and clk_n tracks both span the whole
row. Each slicer bias resistor stands at the outer end of its own chain, and its lower end drops onto that
phase's clk track. Each 8 µm MIM coupling capacitor sits over its own half. The tracks of a_p and a_n
therefore overlap for a few µm only. The Metal3 tracks above the rows are in the order a_p, u_n, u_p, a_n,
and u_p is carried over the whole span of u_n, which reaches the right-hand capacitor. Both pre-amplifier
outputs then carry the same wiring, because unequal wiring there skews the phases against each other. The
bias diode, tail, pre-amplifier pair and loads sit to the left. Each half of the pre-amplifier pair is drawn
as two 3 µm fingers in the order xpair_p, xpair_n, xpair_n, xpair_p, so the pair is common-centroid.

Running the checks
------------------

To check the drawn cell, you run ``signoff run signoff/clkbuf.toml``, which takes about three minutes on two
cores. The buffer testbench alone at one corner is
``signoff sim signoff/clkbuf.toml clkbuf --corner tt -j 2``, and ``--schematic`` runs it on the schematic.
You rebuild the layout with ``$PYTHON_EXE layout/clkbuf.py``, and ``make layout`` draws, extracts and merges
both drawn cells.
