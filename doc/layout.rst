Drawn cells
===========

The CML divide-by-two ``div2_cml`` and the core-clock buffer ``clkbuf`` are the two drawn cells of the IP.
Each is drawn by one KLayout script in ``layout/`` that places the kit's PCells (``nmos``, ``pmos``,
``rppd``, ``cmim``, ``ptap1``, ``ntap1`` and ``via_stack``) at explicit coordinates and draws every wire as a
rectangle. The scripts share only the drawing primitives of ``layout/kit.py`` (a PCell at a point, a box on a
layer, a via stack, a port label), and no router or generator is used. The coil of the oscillator stays a pi
model outside the drawn cells, and the oscillator itself is not drawn.

You build both cells, their extraction and the merged netlists with ``make layout``. The GDS files are
written to ``build/layout`` and are never committed. ``make layout-png`` draws the two pictures below from
the GDS.

.. list-table::
   :header-rows: 1

   * - Cell
     - Script
     - Area
     - Wiring capacitance
     - MOS fingers, merged devices
   * - ``div2_cml``
     - ``layout/div2_cml.py``
     - 2396.1 µm²
     - 122.4 fF
     - 89, 15
   * - ``clkbuf``
     - ``layout/clkbuf.py``
     - 2602.2 µm²
     - 129.4 fF
     - 70, 32

The area is ``CELL.area_um2`` and the wiring capacitance ``CELL.wiring_fF`` of ``signoff run`` on each cell's
own configuration (``signoff/div2_cml.toml`` and ``signoff/clkbuf.toml``). Both configurations judge DRC in
the kit's KLayout deck, LVS by Magic and netgen, and the cell's one row on its extracted netlist.

Placement
---------

The divider's master and slave latches are mirror images side by side. The track, hold and clock pairs are
interleaved rows of four fingers a device (outer, inner, inner, outer), and the hold row swaps which device
is outer, so both sides of each output see the same wiring. Each tail lies under its own latch as 20 fingers
on one gate bar with the bias diode between the two tails. The clock couplers stand at the two outer sides,
and the clock lines run on Metal4. The cross-over lines between the latches run over the loads at a 1.6 µm
pitch, because at 0.8 µm their coupling took the divider's highest frequency at ss_hot from 5.8 to 4.6 GHz in the per-finger netlist
(see Divider and core-clock buffer failures, section "Coupling between the drawn outputs"). Note that the
two tank inputs land at the outer edges of the couplers, about 67 µm apart, so the top level must route the
tank to both sides with equal lines.

The buffer is one NMOS row on a vss rail and one PMOS row in a common NWell under a vdd rail. Its two phase
chains are mirror images about the centre of the rows, and the pre-amplifier pair is common-centroid (p, n,
n, p). The Core-clock duty cycle note gives the buffer's circuit and what sets its duty cycle.

.. image:: div2_cml_layout.png
   :alt: Layout of the CML divide-by-two

.. image:: clkbuf_layout.png
   :alt: Layout of the core-clock buffer

Extraction
----------

``signoff extract`` gives Magic's flat netlist with capacitance only, one device a finger, each with
``ng=1``. ``layout/merge_fingers.py`` joins the fingers that share model, gate, bulk, length and
source-drain pair into one device with the summed width, the finger count as ``ng`` and the summed junction
areas and perimeters, and copies every capacitor unchanged. Each configuration names the merged netlist
with ``extracted = "build/layout/CELL.spice"``, so signoff matches it against the schematic and checks that
it holds Magic's capacitance. The benches then simulate the merged netlist, with every device at
``pre_layout=1`` (see Gate capacitance of the extraction below).

The merge is made for two reasons. The kit's MOS models take the finger count as a parameter and divide
the outer fringe capacitance by it (``cfrw``), so a drawn multi-finger device is modelled as the kit means
only when its fingers are one device with ``ng`` set, as in the schematic. Simulated finger by finger, each
finger carries the whole fringe. A 4-finger ``sg13_lv_nmos`` of 8 µm by 0.18 µm at 0.7 V on the gate and
0.6 V on the drain gives a gate capacitance of 13.6 fF as four fingers, 11.3 fF merged and 14.6 fF on the
schematic (which also takes the kit's pre-layout overlap). Every finger is also a PSP instance of its own,
so the per-finger divider made the ``vco`` testbench take 375 s at tt against 150 s merged and 143 s with
the schematic (scratch runs at tt, before the merge was committed, on the divider as now drawn).
The gate capacitances above come from a scratch deck of the three forms side by side at tt.

The merge changes the figures that the fringe sets. With the per-finger netlist the drawn divider halved up
to 4.8 GHz at ss_hot and loaded each tank node with 33.9 fF, against 6.0 GHz or more (the top of the
sweep) and 30.0 fF merged (``div2`` bench of ``signoff/div2_cml.toml``, its own runs with each netlist,
both at the tool's ``pre_layout=0``). The ``vco`` testbench at tt (the same scratch runs) read
its lowest and highest frequency 0.07 % and 0.09 % higher merged (3.6921 and 4.3245 GHz against 3.6896 and
4.3206 GHz). The figures in the divider's and buffer's failure notes come from the per-finger netlist,
because they were taken before the merge.

The merge also changes the mismatch. The kit draws one length and one width deviation a device, so a
merged device varies as one piece, as the schematic's multi-finger devices do, where the per-finger
netlist draws one a finger. The buffer's worst duty-cycle sample at ss_hot was 0.87 points from 50 % per
finger and 1.03 points merged, both at ``pre_layout=0``.

Gate capacitance of the extraction
----------------------------------

``signoff extract`` writes every device with ``pre_layout=0``. The kit's MOS model then shortens the
overlap length by 9 nm (NMOS) and 8.85 nm (PMOS) and the charge length by 20 nm and 30 nm, because a full
extraction is expected to give that capacitance back from the drawn geometry. Magic's capacitance-only
extraction gives back only a few tenths of a femtofarad of gate-drain coupling, so the gates are left
21 % to 26 % (NMOS) and 30 % to 37 % (PMOS) lighter than the devices are (design review, finding R40). On
that reading the drawn cells run faster than their schematics, and the buffer's n/p balance moves.

The merge therefore writes two netlists of each cell from the same merged devices:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Subcircuit
     - ``pre_layout``
     - Simulated by
   * - ``build/layout/CELL.spice``
     - ``CELL``
     - 1
     - every testbench, and every judged row
   * - ``build/layout/CELL_tool.spice``
     - ``CELL_tool``
     - as the tool wrote it (0)
     - the second circuit of the ``div2`` and ``clkbuf`` testbenches

At ``pre_layout=1`` the model's full overlap is counted together with Magic's gate-drain coupling, so this
reading is slightly heavier than the devices and is the slower bound. The ``pre_layout=0`` reading is the
lighter one, and the devices lie between the two. The merge stops with an error if a
device carries no ``pre_layout`` or a value other than 0 or 1, and the tool's own output in
``build/extracted`` is never edited.

The ``div2`` and ``clkbuf`` testbenches of the two cells' own configurations hold a second divider and
buffer built from the ``_tool`` netlists, driven by the same sources, and print ``div2.f_max_tool_ghz`` and
``clkbuf.duty_error_tool_pt`` beside the judged figures. The stretch rows ``div2_fmax_tool`` and
``buf_duty_tool`` show them in the table and gate nothing. Note that the second buffer draws its own
mismatch, so its samples are not those of a run of the ``_tool`` netlist alone. The two circuits in one
deck take about 2.7 times the CPU time of the judged circuit alone (43.0 s against 16.2 s for the ``div2``
testbench at tt).

.. list-table:: Both readings, merged extraction, commit 4bca250
   :header-rows: 1

   * - Figure
     - Bar
     - tt
     - ss_hot
     - ff_cold
   * - ``div2.f_max_ghz``, ``pre_layout=1``
     - ≥ 4.6 GHz
     - 6.0 GHz
     - 4.8 GHz
     - 6.0 GHz
   * - ``div2.f_max_tool_ghz``, ``pre_layout=0``
     - printed
     - 6.0 GHz
     - 6.0 GHz
     - 6.0 GHz
   * - ``clkbuf.duty_error_pt``, ``pre_layout=1``
     - ≤ 1.0 points
     - 0.65 points
     - 2.08 points (7 of 20 samples over)
     - 0.69 points
   * - ``clkbuf.duty_error_tool_pt``, ``pre_layout=0``
     - printed
     - 0.56 points
     - 0.77 points
     - 0.47 points
   * - ``duty.duty_min_pct`` to ``duty_max_pct``, ``pre_layout=1``
     - 48 % to 52 %
     - 49.31 % to 50.16 %
     - no value (every sample)
     - 49.17 % to 49.97 %
   * - the same, ``pre_layout=0``
     - printed
     - 49.42 % to 50.29 %
     - 49.50 % to 50.31 %
     - 49.39 % to 50.14 %
   * - ``duty.phase_skew_ps``, ``pre_layout=1``
     - ≤ 5 ps
     - 3.62 ps
     - no value (every sample)
     - 2.79 ps
   * - the same, ``pre_layout=0``
     - printed
     - 2.98 ps
     - 3.86 ps
     - 2.30 ps

The divider figures come from ``signoff sim signoff/div2_cml.toml div2`` and the buffer figures from
``signoff sim signoff/clkbuf.toml clkbuf`` with 20 mismatch samples. The ``duty`` figures come from
``signoff sim signoff/sscg.toml duty`` with 20 samples. Its ``pre_layout=0`` figures come from the same
command with ``-D div2_cml_netlist=`` and ``-D clkbuf_netlist=`` set to copies of the ``_tool`` netlists
under the cells' own names, and they equal those taken before the merged netlist moved to ``pre_layout=1``.
The sweep's top level is 6.0 GHz, so 6.0 GHz means that every level divided.

The slower reading costs the divider its margin at ss_hot. At 4.8 GHz it swings 0.480 V against 0.716 V on
the lighter reading, and at 5.0 GHz 0.370 V, under the sweep's 0.4 V. With the buffer alone left at
``pre_layout=0`` (a scratch run of the same bench) the divider swings 0.518 V at 4.8 GHz and reaches
5.0 GHz, so about 0.2 GHz of the loss comes from the heavier buffer input.

The buffer misses its bar at ss_hot on the slower reading. Its duty cycle moves down by 1.0 points on
average (49.18 % against 50.20 % over both phases and 20 samples) and spreads wider (standard deviation
0.35 against 0.20 points). Behind the drawn divider in the ``duty`` testbench it no longer follows the
divider at ss_hot. The divider's outputs cross every 0.25 ns while the buffer's output crosses every
0.75 ns, so it switches on every third half-period and no duty cycle is measured. A scratch run of
sample 1 with each cell swapped to its ``pre_layout=0`` netlist in turn places the fault in the buffer,
which follows the divider when it alone is on the lighter reading. Both misses stand in the Layout flow
failures note.

Layout fault
------------

The planted fault ``fault-layout`` (``tests/faults/div2_cml_missing_via.patch``) leaves out the Via2 that
joins each tail's drain strap to its Metal3 column. Both tails are then cut from their latches, and the
divider's LVS must fail. It is listed in ``signoff/div2_cml.toml``, whose fault run redraws the GDS in a
copy of the project.
