Logic flow
==========

The logic (``sscg_logic`` and every module in ``rtl/``) is placed and routed by the kit's stock OpenROAD
flow (ORFS, platform ihp-sg13g2) from one script. You run it from the project's root::

    tclsh flow/flow.tcl

The script runs the flow stage by stage, detailed routing on up to four threads and every other stage on one,
times the routed design again at the slow and fast corners, estimates its power at the typical corner,
simulates the routed netlist into LOCK for a second power figure, and prints the figures that the
specification's logic rows judge. Every figure is read from a report of the same run. A report that is missing
or cannot be read stops the script with a non-zero exit and no figure.

In sign-off the script runs as the command bench ``flow`` of the main configuration, at the typical corner
alone, and works in the bench's own folder. Outside sign-off it works in ``build/flow``. You can name
another folder with ``--work FOLDER``, and ``--reports FOLDER`` reads a finished run's reports again
without running anything. The script clears the folder's ``orfs`` and ``final`` trees before a run.
``SSCG_FLOW_THREADS`` in the environment sets the detailed router's thread count, for example to hold the
flow to the cores that you have been given.

Stages
------

The design configuration is ``flow/config.mk``. ORFS writes its results, logs and reports under the work
folder, never under ``$FLOW_HOME``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Value and reason
   * - ``SYNTH_HDL_FRONTEND``
     - ``slang``, because the RTL is SystemVerilog. Yosys has read_slang built in.
   * - ``DONT_USE_CELLS``
     - ``sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2``, the platform's list without the clock gate
       ``sg13g2_lgcp_1``, which the RTL places by hand. It is set with ``override`` because the platform
       appends to the list after the design's configuration is read.
   * - ``SLOW_LIB_FILES``, ``FAST_LIB_FILES``, ``TYP_LIB_FILES``
     - Copies of the kit's slow, fast and typical Liberty under ``orfs/lib`` of the work folder, which the
       script writes before synthesis with ``dont_use`` taken out of ``sg13g2_lgcp_1`` alone. Every other
       cell that the kit bars stays barred. The final sessions read the kit's own files.
   * - ``ABC_AREA``
     - 1, so that fewer cells shorten pin access and routing.
   * - ``CORNERS``
     - ``slow fast``, with the kit's slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty. The stock
       flow repairs one corner unless it is given both.
   * - ``SETUP_SLACK_MARGIN``, ``HOLD_SLACK_MARGIN``
     - 0.1 ns each, so that repair leaves room for the final timing's extracted parasitics.
   * - ``SETUP_MOVE_SEQUENCE``
     - ``unbuffer,sizeup,swap,clone,split``, the stock sequence without buffering. After global routing the
       resizer answered the frequency monitor's long paths with chains of 30 to 40 minimum-size buffers in
       series, 4 to 5 ns each (see Results).
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 45 % and 0.65. At 60 % and without padding, detailed routing took 53 CPU-minutes in five passes.
       At 35 % the die and the clock tree grow, and the logic drew 25.4 mW.
   * - ``CELL_PAD_IN_SITES_GLOBAL_PLACEMENT``, ``CELL_PAD_IN_SITES_DETAIL_PLACEMENT``
     - 1 and 2. With a free site on each side of every cell, neighbours never share an access pattern, so pin
       access takes half a minute rather than five. The second site in detailed placement leaves fewer
       Metal2 spacing violations after the router's second pass (see Routing variants).
   * - ``PLACE_PINS_ARGS``
     - ``-corner_avoidance 80``, which keeps the pins 80 µm from the die's corners. A ref_clk pin 60 µm from
       one sat next to the power grid on Metal3 and held a spacing violation through 15 routing passes.
   * - ``MAKE_TRACKS``
     - ``flow/make_tracks.tcl``: 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5, the cells' own grid.
       The platform's tracks miss it.
   * - ``FASTROUTE_TCL``
     - ``flow/fastroute.tcl``: layer adjustments of 0.85 on Metal2, 0.6 on Metal3 and 0.2 on Metal4 and
       Metal5. Every pin's via lands on Metal2, so the global router is kept off it and long wires go up.
       The router's passes then leave fewer Metal2 spacing violations and the route takes about a quarter
       less CPU than with 0.7 and 0.5 (see Routing variants).
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8 and 100 µm. Liberty's fanout limit of 8 binds the clock tree too. The tree builder treats each clock
       gate as a sink of ref_clk and builds a tree of its own for each gated clock net.
   * - ``CTS_BUF_LIST``
     - ``sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8``. Left free, the tree builder uses ``sg13g2_buf_16``
       alone, and that tree draws a third of the logic's power.
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1 and ``flow/post_cts.tcl``. The port budgets count from the built tree, so the SDC is sourced
       again after clock tree synthesis, and timing is repaired and the cells legalised after that.
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1 sg13g2_fill_2``, without the decap cells.
   * - ``DETAILED_ROUTE_ARGS``
     - ``-drc_report_iter_step 5 -verbose 1``, so the detailed router computes its own pin access. With
       ``-no_pin_access`` it reused global routing's access points, but the antenna diodes that it inserts
       after routing have none, and the second routing pass stopped on their guides (DRT-0218).
   * - ``SKIP_REPORT_METRICS``, ``RCX_RULES``
     - 1 and empty. The final sessions below extract and time the design and measure its power themselves,
       so the stock final report skips its own extraction and IR drop analysis, which took 13 s of its 21 s.

Constraints
-----------

The SDC is ``flow/sscg.sdc``. It constrains ref_clk at 150 MHz (6.666 ns) with 0.2 ns of setup and
0.05 ns of hold uncertainty, derates every cell and net by 5 % early and late, drives each input from a
``sg13g2_buf_4`` and loads each output with 10 fF. Port delays count from the mean clock arrival at the
registers once the tree is built (``at_mean_arrival`` of the sign-off SDC helpers), and from the ideal
edge before it.

.. list-table::
   :header-rows: 1
   :widths: 28 30 42

   * - Ports
     - Constraint
     - Reason
   * - psel, penable, pwrite, paddr, pwdata
     - input delay 2.0 ns max, 0.1 ns min
     - register bus from a master clocked by ref_clk
   * - fm[3:0]
     - 0.4 ns max delay to the synchroniser, no hold check
     - the prescaler's Johnson state moves every 0.5 ns, so all four bits must be sampled within one state
   * - div_clk
     - 0.5 ns max delay, no hold check
     - the path shifts the lock detector's phase window
   * - cmp_out, ready, rst_n
     - 2.0 ns max delay, no hold check
     - asynchronous, each ends on a synchroniser
   * - prdata, lock, cal_err, irq
     - output delay 2.0 ns max, 0 min
     - read by the bus master
   * - en, vsel, hold, band, icp, mon_sel, mon_swap, mon_code, cmp_clk
     - output delay 2.0 ns max, 0 min
     - controls of the analog blocks
   * - p[2:0]
     - output delay 1.5 ns max, 0 min
     - launched on the falling edge and loaded by the MMD at the next rising edge, so it has half a
       period less the MMD's setup

The read mux from the bus to prdata is combinational, and its paths from psel, pwrite and paddr carry a
two-cycle multicycle for setup (and one for hold), because the master holds those inputs from the setup
cycle through the access cycle and takes prdata at the end of the access cycle.

The asynchronous inputs carry a zero input delay on the ideal edge, and ``set_max_delay
-ignore_clock_latency`` bounds their paths. Their hold checks are false paths.

Final timing and power
----------------------

After ORFS has written ``6_final.odb``, ``flow/timing.tcl`` runs in three OpenROAD sessions, one for each
corner, with only that corner's Liberty loaded. Each session extracts the routed design with the platform's
OpenRCX rules and scales the result by the corner's RC factor, reads the SPEF, sources the SDC with the tree
built, and reads the SPEF again because a load set after it is timed wrongly until then. A fourth session,
``flow/lock_power.tcl``, reads the typical session's SPEF and the simulated activity in LOCK (see below).

.. list-table::
   :header-rows: 1

   * - Session
     - Liberty
     - RC factor
     - Reports
   * - slow
     - sg13g2_stdcell_slow_1p08V_125C
     - 1.11
     - worst path of every group, setup and hold; the gating checks of every clock gate; check_setup; the
       SDC as written back
   * - fast
     - sg13g2_stdcell_fast_1p32V_m40C
     - 0.89
     - the same
   * - typ
     - sg13g2_stdcell_typ_1p20V_25C
     - 1.0
     - the same, power at the assumed input activity, and the cells' delays as SDF
   * - typ, in LOCK
     - sg13g2_stdcell_typ_1p20V_25C
     - 1.0
     - power from the simulated activity, and how many pins the VCD annotated

The derate figure is the smallest of the early and late, cell and net derates in the SDC that OpenSTA
writes back from each session, so it is the derate that the timing used. Route violations are the detailed
router's last count, checked against the entries of its final DRC report.

Clock gates
^^^^^^^^^^^

A clock gate is every instance of a Liberty cell that has ``clock_gating_integrated_cell``, so each session
finds them in its own Liberty and lists them. OpenSTA times the enable (``GATE``) of ``sg13g2_lgcp_1``
against the rising edge of its clock from the Liberty's ``setup_rising`` and ``hold_rising`` arcs, and
reports it as a clock gating-check end-point. Each session reports the worst path to each enable, setup and
hold. The gating figures are the worst slack at the slow and the fast corner, and ``clock_gates`` is the
number of gates in the routed design. The reading fails when a listed gate has no check, when a path does
not end at a gating check, or when the sessions list other gates. A design with no gate prints
``clock_gates = 0`` and no gating figure.

Setup checks
^^^^^^^^^^^^

Each session writes check_setup's warnings between a title and a closing line, so that a clean check still
reads as a whole report. Every class that OpenSTA reports is printed as a figure at each corner, with 0 for
a class that the report does not name.

.. list-table::
   :header-rows: 1

   * - Figure
     - check_setup warning
   * - ``unclocked_pins``
     - unclocked register/latch pins, the clock pins of registers that no clock reaches
   * - ``multiple_clock_pins``
     - register/latch pins with multiple clocks
   * - ``unconstrained_endpoints``
     - unconstrained endpoints
   * - ``combinational_loops``
     - combinational loops
   * - ``unconnected_generated_clocks``
     - generated clocks not connected to a clock source
   * - ``missing_input_delays``
     - input ports missing set_input_delay
   * - ``missing_output_delays``
     - output ports missing set_output_delay

A warning of another wording, a count that disagrees with the pins listed under it, or a report without its
closing line fails the reading.

Power
^^^^^

``power_mw`` is OpenSTA's total at 150 MHz, with every input but the clock toggling 0.2 times a reference
cycle and the activity propagated through the logic. It is an estimate, because no simulated activity is
read. Note that two inputs move faster than the assumed activity. Each bit of fm toggles 3.33 times a
reference cycle (two edges in eight Johnson states of 0.5 ns), and div_clk toggles twice.

``power_lock_mw`` comes from the design's own activity in LOCK. ``flow/activity.tcl`` simulates
``6_final.v`` of the same run in Icarus Verilog with the kit's cell models and the typical session's cell
delays, from reset through calibration into LOCK with the registers at their reset values, so spreading is
off. The testbench, ``flow/activity_tb.sv``, is driven by the behavioural loop of the RTL bench
(``tests/rtl/analog_model.sv``), not by the ngspice logic bench, because benches share no results. It
checks the state over the register bus, waits 500 cycles, and dumps the ports of every cell over a window of
3,000 reference cycles, in which lock must hold. The LOCK session reads that VCD with ``read_vcd`` and
reports power. It fails unless the VCD annotates every pin.

Note that the simulation needs delays, because a zero-delay netlist races through the clock tree. Icarus
takes an SDF's unconditional ``IOPATH`` delays alone and splits an instance name at every dot, even an
escaped one, so the script gives the escaped instances plain names in its copy of the netlist and its SDF,
keeps each cell's unconditional delays, and gives the VCD's scopes their routed names back. Wire delays
are left out of the simulation, not out of the power.

OpenSTA adds each flip-flop's clock-pin ``internal_power`` group that has no ``when`` condition on top of
its state-dependent groups (8.04 µW against 3.25 µW for one held ``sg13g2_dfrbpq_1`` at 150 MHz), so every
power figure here is an upper bound.

Results
-------

The figures below come from the ``flow`` bench of commit 4bb491a, run by ``signoff sim signoff/sscg.toml flow
--corner tt -j 1`` with ``SSCG_FLOW_THREADS=1``, so every stage ran on one thread. The RTL has 13 clock gates.
Timing and both power figures are from the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 44

   * - Figure
     - Value
     - Limit
     - Worst path or note
   * - ``setup_slack_slow_ns``
     - 0.212
     - ≥ 0
     - div_clk to lock_detector.div_meta (0.5 ns bound)
   * - ``hold_slack_slow_ns``
     - 0.1698
     - ≥ 0
     - pwdata[28] to registers.timing_word.value[28]
   * - ``setup_slack_fast_ns``
     - 0.283
     - ≥ 0
     - fm[2] to its synchroniser (0.4 ns bound)
   * - ``hold_slack_fast_ns``
     - 0.0822
     - ≥ 0
     - sequencer.vsel[1] to the output vsel[1]
   * - ``derate_pct``
     - 5
     - ≥ 5
     - read back from the SDC that each session wrote
   * - ``route_violations``
     - 0
     - ≤ 0
     - 1,290, 90, 69 and 0 after the four passes, with one antenna diode from global routing
   * - ``power_mw``
     - 12.55
     - ≤ 24
     - 5.32 mW in the flip-flops, 4.49 mW in the gates and 2.74 mW in the clock network
   * - ``power_lock_mw``
     - 5.36
     - no row
     - 2.79 mW in the flip-flops, 0.62 mW in the gates and 1.94 mW in the clock network
   * - ``clock_gates``
     - 13
     - ≥ 13
     - one ``sg13g2_lgcp_1`` for each gated block and configuration word
   * - ``gating_setup_slack_slow_ns``
     - 1.6948
     - ≥ 0
     - paddr[0] to the gate of registers.timeout_word
   * - ``gating_hold_slack_slow_ns``
     - 0.8368
     - ≥ 0
     - registers.duty_start to the gate of duty_search
   * - ``gating_setup_slack_fast_ns``
     - 3.4189
     - ≥ 0
     - the same path as at slow
   * - ``gating_hold_slack_fast_ns``
     - 0.315
     - ≥ 0
     - the same path as at slow
   * - check_setup counts at slow, fast and typ
     - 0
     - ≤ 0 at slow and fast
     - all seven classes at all three corners (typ is printed and judges nothing)

The design has 8,590 cells after synthesis, 897 of them flip-flops (``sg13g2_dfrbpq_1``) and 13 of them clock
gates, and 8,919 cells besides the fill on a die of 531 µm square when it is routed, 279 of them clock
buffers and 578 of them repair buffers (the run's synthesis and final reports). In LOCK the gates stay shut
except those of the blocks that run there, and the logic draws 5.36 mW. With the loop's 9.12 mW at tt
(``loop`` bench of the clean-clone CI run of commit d2bd32e, schematic) the goal ``whole_power_mw``, which
adds ``power_mw`` to it, reads 21.67 mW against 24.

A run of the same commit outside sign-off with the former routing settings (0.7 and 0.5 on Metal2 and
Metal3, one free site in detailed placement), on one thread beside the run above, read 0.2119, 0.1663,
0.2827 and 0.0821 ns for the four slacks, 12.50 mW and 5.19 mW, and 1.769, 0.8158, 3.4432 and 0.3082 ns for
the gating checks.

Every timing row is met. The worst setup paths at both corners are now the bounded input paths of div_clk and
fm, not the band search. On this RTL the band search's decision takes one comparison (commit e819c14), and
the register bus has two cycles from psel, pwrite and paddr through the combinational read mux to prdata
(commit 88ed2fc).

Earlier runs
^^^^^^^^^^^^

Before those two changes the slow corner missed setup on the band search. One run of ``tclsh flow/flow.tcl
--work build/run8`` outside sign-off, on two threads (``taskset -c 0,1``), on commit 3bf4b6d read
−0.8931 ns at slow on search.trial_count[1] to search.other_count[11], with 9.70 mW at the assumed activity
and 5.30 mW in LOCK. With the stock repair, which buffers, global routing's estimate is about 0.7 ns slower
than the placement estimate on the long paths, and the repair after global routing answers with chains of 30
to 40 ``rebuffer`` cells of minimum size in series, each chain 4 to 5 ns. The runs below tried other settings
up to global routing, and two were routed and extracted, all with the former layer adjustments of 0.5 and
0.35 on Metal2 and Metal3. None of them closed setup.

.. list-table::
   :header-rows: 1

   * - RTL
     - Setting
     - Worst setup slack after repair at global routing
   * - d413b71
     - stock repair, with buffering
     - −0.06 ns, and −0.29 ns at slow when extracted, through a chain of 33 buffers
   * - d413b71
     - no buffering in setup repair (``SETUP_MOVE_SEQUENCE`` without ``buffer``)
     - −0.31 ns
   * - d413b71
     - setup margin 0.2 or 0.3 ns
     - −0.13 or −0.09 ns
   * - d413b71
     - setup margin 0.5 or 0.8 ns after the clock tree alone
     - −0.61 or −0.58 ns
   * - d413b71
     - 55 % utilisation, density 0.75
     - −0.31 ns
   * - 597e465
     - stock repair, with buffering
     - −1.91 ns
   * - 597e465
     - no buffering in setup repair
     - −1.58 ns, on the band search (search.trial_count to search.final_count, about 50 gates)
   * - 597e465
     - ``TNS_END_PERCENT`` 0
     - −1.49 ns
   * - 9691d16
     - stock repair, with buffering, routed and extracted
     - −1.74 ns at slow, through 38 buffers in series (4.79 ns); 38 minutes of detailed route with three
       antenna diodes
   * - 9691d16
     - no buffering, routed and extracted
     - −0.81 ns at slow, on the band search (search.trial_count[0] to search.trial_count[10]); 28 minutes
       of detailed route and no antenna diode

Without buffering the worst path was the band search's own logic, so the configuration repairs setup without
buffers. The flow's settings alone did not close the slow corner, and it closed with the two RTL and SDC
changes named above.

Run time
--------

The flow bench of the run above took 12.4 minutes of wall time and 747 s of CPU by its own count
(``cpu_s``), beside one other flow run on a machine of eight cores. The wall times are those that the bench
printed, and the CPU times of ORFS's stages come from its own logs of each step.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time
     - CPU time
   * - synthesis
     - 13 s
     - 10 s
   * - floorplan
     - 10 s
     - 4 s
   * - placement
     - 36 s
     - 29 s
   * - clock tree and repair
     - 22 s
     - 20 s
   * - global route and repair
     - 55 s
     - 53 s
   * - detailed route and filler cells
     - 520 s
     - 516 s
   * - metal fill, merge and final report
     - 33 s
     - 26 s
   * - final sessions, slow, fast and typical
     - 24 s
     - 
   * - simulation into LOCK
     - 22 s
     - 
   * - power in LOCK
     - 7 s
     - 

ORFS's steps took 659 s of CPU, 515 s of it in detailed routing, and the final sessions, the simulation and
the script's own work took the other 88 s. With the final report's extraction left out (commit 43814de), the
same bench on a lighter load took 720 s of CPU and 11.9 minutes of wall time, 8 s of it in the final report,
and printed every figure the same. The router's four passes took 184, 190, 97 and 4 s and left
1,290, 90, 69 and 0 violations. Its first three passes rip up and reroute every net whatever the violations,
so three full passes are the least that it can take unless the first or second comes out clean.

Threads
^^^^^^^

.. list-table::
   :header-rows: 1

   * - Run
     - Placement
     - Global route and repair
     - Detailed route
     - Wall time
   * - one thread, the run above
     - 29 s
     - 53 s
     - 515 s
     - 12.4 min
   * - two threads for every stage
     - 44 s
     - 70 s
     - 507 s
     - 7.8 min
   * - four threads for every stage, clean-clone CI run of d2bd32e, former settings
     - 159 s
     - 117 s
     - 907 s
     - 12.7 min

The CPU times are ORFS's own, and the run on two threads ran alone, outside sign-off, with the same result to
the last digit. The detailed router spent about the same CPU on two threads as on one, while the placer and
the repair spent half and a third more, so the script gives the router up to four threads and every other
stage one. On two threads the route took 266 s of wall time against 520 s on one.

Routing variants
^^^^^^^^^^^^^^^^

The runs below are of the flow on the RTL of commit 4bb491a outside sign-off, each on one thread, with the
settings above except where the table says otherwise. Two runs ran at a time, and the machine's load changed
between pairs by up to 30 % of a run's CPU, so only runs of one pair compare exactly. Every finished run met
every row.

.. list-table::
   :header-rows: 1

   * - Layer adjustments, Metal2, Metal3, Metal4 and 5
     - Padding, detailed placement
     - Other
     - Violations after each pass
     - Detailed route
     - Flow (``cpu_s``)
     - ``power_mw``
   * - 0.7, 0.5, 0.2
     - 1
     -
     - 1,432, 224, 137, 0
     - 908 s, 684 s
     - 1,276 s, 908 s
     - 12.50
   * - 0.85, 0.6, 0.2
     - 1
     -
     - 1,271, 99, 74, 0
     - 646 s
     - 1,004 s
     - 12.46
   * - 0.9, 0.7, 0.3
     - 1
     -
     - 1,248, 138, 85, 0
     - 628 s
     - 1,002 s
     - 12.62
   * - 0.85, 0.6, 0.2
     - 2
     -
     - 1,290, 90, 69, 0
     - 602 s, 515 s
     - 957 s, 747 s
     - 12.55
   * - 0.85, 0.6, 0.2
     - 2
     - padding 2 in global placement
     - 1,255, 114, 91, 0
     - 443 s
     - 730 s
     - 12.19
   * - 0.85, 0.6, 0.2
     - 2
     - 40 % utilisation, density 0.60
     - 1,544, 107, 58, 0
     - 430 s
     - 712 s
     - 12.55
   * - 0.7, 0.5, 0.2
     - 1
     - density 0.55
     - 1,343, 281 after two passes, then stopped
     - 
     - 
     - 

The first and fourth rows were run twice, the second time as the pair of the run above, which gives their
second figures. The last two routed rows ran as a pair on a quieter machine, and their violations after the
second pass were no fewer than with two sites of padding alone, so neither was taken. The lower density left
more violations after each pass.

Earlier run times
^^^^^^^^^^^^^^^^^

The clean-clone CI run of commit d2bd32e, with the former routing settings and every stage on four threads,
took 12.7 minutes of wall time beside the other benches. ORFS's steps took 1,267 s of CPU, 907 s of it in
detailed routing, whose four passes left 1,476, 227, 163 and 0 violations.

The run of commit 3bf4b6d above took 23.6 minutes of wall time on two threads, 992 s of it (1,900
CPU-seconds) in detailed routing, antenna repair and a second route. Its first three passes took 3.0, 3.2
and 2.0 minutes, a Metal3 spacing violation between ref_clk's pin and VDD at the die's edge held until the
19th pass, and the antenna repair then added three diodes and the router ran its passes again over the whole
design to connect them. On one thread, with buffering and the former layer adjustments, the flow on the RTL
of 9691d16 took 48.7 minutes, 38 of them in detailed routing.

The floorplan and routing settings were chosen from the runs below, each of the whole flow on one core,
before the RTL had clock gates. The first is the earlier configuration, on an earlier state of the RTL
(9,239 cells) and with a tree of ``sg13g2_buf_16``. The others share one RTL of 9,216 cells and the buffer
list above.

.. list-table::
   :header-rows: 1

   * - Utilisation, density
     - Padding
     - Layer adjustment
     - Pin access
     - Detailed route
     - Whole flow
     - Power
   * - 60 %, 0.72
     - none
     - 0.3 on each
     - 297 s
     - 53 min, five passes
     - about 64 min
     - 26.03 mW
   * - 40 %, 0.55
     - none
     - 0.5, 0.35, 0.2
     - 304 s
     - 29 min, five passes
     - 41.3 min
     - 23.46 mW
   * - 35 %, 0.45
     - 1 site
     - 0.5, 0.35, 0.2
     - 29 s
     - 16 min, five passes
     - 22.9 min
     - 25.36 mW
   * - 45 %, 0.65
     - 1 site
     - 0.5, 0.35, 0.2
     - 33 s
     - 21 min, five passes
     - 27.4 min
     - 23.74 mW
   * - 50 %, 0.70
     - 1 site
     - 0.5, 0.35, 0.2
     - 33 s
     - 23 min, five passes
     - 29.7 min
     - 23.52 mW

Every run met the timing and route rows. The 35 % run is the fastest, but its die of 639 µm needs a tree of
377 buffers, so it failed the power row. The 45 % run was the fastest that met it. At 50 % the router needs
longer again. The 35 % and 45 % runs had no tracks on the top metals. Left out at 40 % as well, those tracks
made the first routing pass no faster, so the configuration keeps them.

Tests
-----

The report readers are in ``flow/reports.tcl``, the Liberty helpers in ``flow/liberty.tcl`` and the
simulation's renaming in ``flow/activity.tcl``. Their tests run with the project's Python tests::

    python3 -m unittest discover -s tests -p 'test_*.py' -v

You can run the flow's alone with ``python3 -m unittest discover -s tests/flow -v``. The cases in
``tests/cases/flow`` check that a known slack, gating slack, check_setup count, gate list, power and
annotation read back exactly, that the worse of two unequal slacks or gating checks is taken in either order,
and that a missing, empty, garbled or miscounted report fails, in each reader and in the script. Further
tests check that the lifted Liberty loses the clock gate's ``dont_use`` alone, at every corner of the kit,
that the design bars every cell the platform bars except ``sg13g2_lgcp_1``, and that the simulation's
netlist, SDF and VCD keep the routed design's nets and instance names.
