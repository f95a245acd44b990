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
     - A CML pair with a 0.5 mA tail and 1.5 kΩ rppd loads turns i_p and i_n into u_p and u_n. It passes
       only the difference, so the divider's common-mode ripple does not reach the slicers.
   * - Slicers
     - u_n and u_p are coupled through 150 fF (10 µm MIM) into two inverters (6.8 µm NMOS at L = 0.18 µm,
       12 µm PMOS). A 7.3 kΩ rppd from each phase's output (clk_p or clk_n) to its slicer's input sets the
       input's DC level. Nothing joins the two slicers.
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

The slicers work with little overdrive at the slow corners, and ss_cold (ss, 1.14 V, −40 °C) leaves the
least. With the former 100 fF capacitors and 1.2 kΩ loads, the slicer inputs swung 0.30 V there, the slicer
outputs rose too slowly, the stages left c_p and c_n short of the rails, and the drivers could not turn the
output pair over, so the buffer skipped half-periods. The coupling capacitors and the pre-amplifier loads are
sized for that corner, and in a scratch run behind the divider the buffer still switched at ss_cold with both
supplies at 1.12 V. For the same reason no regenerative pair may sit at the slicer or stage outputs (see
Core-clock buffer failures, sections "Slower gate reading at ss_hot" and "Half-periods skipped at ss_cold").
The output pair aligns the phases, which halved the phase skew at ss_hot in earlier runs, but a wider pair
stalls some mismatch samples at ss_cold.

The bias resistor and the coupling capacitor set the time constant of the DC loop. With the 150 fF capacitor
the resistor is 7.3 kΩ, so the loop settles before the ``clkbuf`` testbench measures at 3 ns. A shorter
resistor settles faster, but in scratch runs at ss_hot the settled duty cycle rose by about 0.13 points from
10.9 kΩ to 6 kΩ.

Moving NMOS against PMOS
------------------------

The table gives the nominal duty cycle of the ``duty`` testbench (divider and buffer, both extracted and
merged at ``pre_layout=1``) at every corner of the sign-off set and of the scratch corner configuration, which
is not part of sign-off. Each figure is the least and greatest of both phases over four cycles, from
``signoff sim benches/corners/corners.toml duty --corner C --samples 0`` at commit 3c92da9.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature
     - Duty cycle
     - Power
   * - tt
     - tt, 1.20 V, 27 °C
     - 49.85 %
     - 3.00 mW
   * - ss_hot
     - ss, 1.14 V, 125 °C
     - 49.59 % to 49.61 %
     - 2.65 mW
   * - ff_cold
     - ff, 1.26 V, −40 °C
     - 49.85 % to 49.86 %
     - 3.50 mW
   * - ss_cold
     - ss, 1.14 V, −40 °C
     - 48.79 % to 48.81 %
     - 2.45 mW
   * - ff_hot
     - ff, 1.26 V, 125 °C
     - 50.67 % to 50.68 %
     - 4.00 mW
   * - tt_cold
     - tt, 1.26 V, −40 °C
     - 49.83 % to 49.84 %
     - 3.26 mW
   * - tt_hot
     - tt, 1.14 V, 125 °C
     - 50.30 % to 50.31 %
     - 2.83 mW
   * - sf_typ
     - sf, 1.20 V, 27 °C
     - 51.78 % to 51.82 %
     - 3.01 mW
   * - sf_hot
     - sf, 1.14 V, 125 °C
     - 52.51 % to 52.56 %
     - 2.85 mW
   * - sf_cold
     - sf, 1.14 V, −40 °C
     - 51.93 % to 51.98 %
     - 2.59 mW
   * - fs_typ
     - fs, 1.20 V, 27 °C
     - 47.85 % to 47.89 %
     - 2.99 mW
   * - fs_hot
     - fs, 1.14 V, 125 °C
     - 48.01 % to 48.04 %
     - 2.82 mW
   * - fs_cold
     - fs, 1.14 V, −40 °C
     - 47.91 % to 47.94 %
     - 2.59 mW

From fs_typ to sf_typ the core clock moves by 3.9 points, and sf_hot, fs_typ and fs_cold lie outside 48 % to 52 %
without mismatch. The loop holds each output's mean at its own slicer's trip point, and that trip point follows
the n/p ratio. A replica inverter's trip point mixed into the slicer bias with half or two thirds of the weight
narrowed the span by only about 0.35 points, and a bias taken from the replica alone lets each slicer's own
mismatch through in full. The n/p dependence of the buffer is therefore not removed (design review, finding R15).

Results
-------

Each figure below covers both phases over 20 mismatch samples with fixed seeds, on the merged extraction
at commit 3c92da9. The judged figure is simulated at ``pre_layout=1``. The tool's figure is the same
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
     - 0.59 points (sample 19)
     - 0.66 points (sample 16)
     - 1.0 points
     - 2.97 to 3.01 mW
   * - ss_hot
     - 0.77 points (sample 19)
     - 1.01 points (sample 9)
     - 1.0 points
     - 2.65 to 2.68 mW
   * - ff_cold
     - 0.50 points (sample 19)
     - 0.51 points (sample 9)
     - 1.0 points
     - 3.43 to 3.47 mW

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
     - 49.41 % to 50.21 %
     - 5.12 ps (sample 6)
     - 2.97 to 3.05 mW
   * - ss_hot
     - 49.18 % to 49.91 %
     - 6.03 ps (sample 6)
     - 2.62 to 2.68 mW
   * - ff_cold
     - 49.46 % to 50.26 %
     - 4.12 ps (sample 6)
     - 3.46 to 3.55 mW
   * - ss_cold
     - 48.34 % to 49.22 %
     - 9.03 ps (sample 6)
     - 2.40 to 2.53 mW

These come from ``signoff sim signoff/sscg.toml duty`` at each sign-off corner and from
``signoff sim benches/corners/corners.toml duty --corner ss_cold`` (commit 3c92da9), with the same
models, netlists and samples that the duty rows (48 % to 52 %) and the stretch row ``phase_skew`` (5 ps)
judge. The stretch row is missed at tt and ss_hot, each by one sample. Behind this buffer the divider still
halves 4.8 GHz at ss_hot (``signoff sim signoff/div2_cml.toml div2 --corner ss_hot``, 6 GHz on the tool's
reading), against the 4.6 GHz of ``div2_fmax``.

.. list-table:: The drawn cell
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - clkbuf.area_um2
     - 2641 µm² (73.6 µm by 35.9 µm)
     - ``signoff run signoff/clkbuf.toml``
   * - clkbuf.wiring_fF
     - 131.3 fF
     - ``signoff run signoff/clkbuf.toml``
   * - input capacitance of i_p and of i_n
     - 14.3 fF and 13.8 fF
     - small-signal AC at 2 GHz, differential drive about a 0.975 V common mode, tt, merged extraction
       at ``pre_layout=1``

Layout
------

The cell is one row of NMOS on a vss rail with ptap1 ties and one row of PMOS in a common NWell under a vdd
rail with ntap1 ties. The phase chains are mirror images about the centre of the row, slicers innermost and
the output pair's legs outermost, so b, c and clk of both phases run over the same lengths of Metal2 and
Metal3. Each leg of the output pair drives the other phase, so the clk_p and clk_n tracks both span the whole
row. Each slicer bias resistor stands at the outer end of its own chain, and its lower end drops onto that
phase's clk track. Each 10 µm MIM coupling capacitor sits over its own half. The tracks of a_p and a_n
therefore overlap for a few µm only. The Metal3 tracks above the rows are in the order a_p, u_n, u_p, a_n,
and u_p is carried over the whole span of u_n, which reaches the right-hand capacitor. Both pre-amplifier
outputs then carry the same wiring, because unequal wiring there skews the phases against each other. The
bias diode, tail, pre-amplifier pair and loads sit to the left. Each half of the pre-amplifier pair is drawn
as two 3 µm fingers in the order xpair_p, xpair_n, xpair_n, xpair_p, so the pair is common-centroid.

Running the checks
------------------

To check the drawn cell, you run ``signoff run signoff/clkbuf.toml``, which takes about a minute on the
machine's cores (6 minutes of CPU). The buffer testbench alone at one corner is
``signoff sim signoff/clkbuf.toml clkbuf --corner tt -j 2``, and ``--schematic`` runs it on the schematic.
You rebuild the layout with ``$PYTHON_EXE layout/clkbuf.py``, and ``make layout`` draws, extracts and merges
both drawn cells.
