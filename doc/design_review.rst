Design review
=============

The plan was reviewed before any design work by readers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it by hand and reported faults that they could
show. The table keeps each finding with its failing case, its severity, the fix that the plan now carries and
the test or run that covers it. The last column says whether that test exists in this repository yet.
R11 to R20 come from a second reading of the revised plan, in which R11 and R12 are the cases of the
issue "Cases from a second review of the plan".
R21 to R42 come from a third reading, of the calibrated loop, the drawn cells and the monitor as built,
and of the plan revised after it, in which R21, R22, R36, R37 and R41 concern the jitter figure and its
cancelling DAC. R43 to R58 come from a fourth reading, of CI's cost, the oscillator's
settling and the monitor. The rows below hold the findings that are answered so far.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Test exists
   * - R1
     - MASH 1-1 noise at 150 MHz is −100.6 dBc/Hz at 1.5 MHz and stays flat to the second pole. Integrated
       from 10 kHz to 30 MHz it is 2.5 ps at nominal gain, 3.9 ps at Kvco +50 % and 5.2 ps with Icp +25 % and
       wcs passives.
     - serious
     - A 4-bit pump-current code set at calibration from the measured Kvco holds the bandwidth at
       1.5 MHz ± 15 %. The filter is derived so that the MASH term stays at most 2.5 ps at the highest
       remaining gain.
     - ``noise.py`` prints the MASH term, crossover and margin for every band and corner; row ``jitter``
     - yes (the model bench's deterministic part carries the MASH term, R21)
   * - R2
     - C3 (2 pF) loads C2 (3 pF), so the margin tops out at 53°. With the R3C3 pole, the sampling delay and
       0.5 ns of divider delay it is 46.6° at 1.40 MHz, and 34° with 4.8 dB of peaking at the gain extremes.
     - moderate
     - The filter values are computed for PM ≥ 45° and peaking ≤ 3 dB after gain calibration.
     - ``lpf3`` bench prints crossover, margin and peaking from the kit devices; the model bench repeats it
       per band and corner
     - partly (``lpf3`` bench, schematic on fd219bc: 54.6°, 54.7° and 52.5° at tt, ss_hot and ff_cold for the
       filter and varactors, 52.5°, 52.7° and 50.4° with the pump's and the DAC's cells on cp_out, at the
       design gain; the drawn filter keeps 48.7° in the search at gains 0.75 to 1.25, and 42.6° at 0.45, ``step-gain-range``)
   * - R3
     - With a 2 % band step and a 4 % fine range, the residual, the count and the down-spread leave
       0.1–0.16 % for drift, while the varactor moves the band 0.9 % from −40 to 125 °C.
     - serious
     - Every band's fine range is at least 6 % (row ``osc_fine``), steps are at most 2.2 %, and the search aims
       at the spread's centre. A 4-bit bank is rejected because the specification fixes a 3-bit bank.
     - row ``osc_fine`` at every corner; row ``spread_lock``
     - yes
   * - R4
     - 4.30 GHz at tt less 5 % of cap_cmim at wcs is 4.085 GHz, and 3.70 GHz plus 5 % at bcs is 3.885 GHz,
       short of ratio 12.94 (3.863 GHz with spreading).
     - serious
     - The tt range is derived from the window's fitted corner lines with margin (about 3.62–4.40 GHz), and the
       ``vco`` bench prints the margin to both ratio ends.
     - rows ``osc_low`` and ``osc_high`` at every corner; ``margin_low_mhz`` and ``margin_high_mhz``
     - yes
   * - R5
     - A bias timer of 10 µs uses the whole lock-time row, and three 256-cycle windows with settling add up to
       17–18 µs.
     - serious
     - A bias ready flag, short windows for the upper search bits, and a budget per state that sums to 8.5 µs.
     - row ``lock_time`` with the time spent in each state; ``bias`` bench prints ``ready_us``
     - yes
   * - R6
     - A target 1.2 % above band 7 at half gain passes a search made at 0.57 V alone, vtune stalls at 0.85 V
       2000 ppm low, and a short count window still asserts lock.
     - serious
     - The chosen band is counted at 0.30 and 0.85 V, CLOSE has a timeout to ``cal_err``, and the lock
       detector tests accumulated phase to 100 ppm.
     - logic-bench case that must end in ``cal_err``; row ``loop_held``
     - yes
   * - R7
     - Counting div_clk reads 0 ppm in lock whatever the core clock does.
     - moderate
     - A TSPC ÷8 prescaler on a monitor tap, outside the loop, is counted against the sum of the MASH ratios.
     - model run with spreading on, comparing the monitor's reading with the core clock's edges
     - yes (logic bench, monitor cases with spreading on and with the prescaler 1/13 fast)
   * - R8
     - The pump's hold switch ties vtune to an input that no block drives, and an unbuffered rppd tap would
       take 2.3 µs to charge the filter.
     - moderate
     - The bias block supplies a buffered vset (0.30, 0.57, 0.85 V) that settles the filter within 0.2 µs.
       The buffer meets this into 70 pF (``vset_settle_us`` 0.12–0.15 µs), but C1 behind R1 needs
       0.55–0.83 µs to come within 5 mV (``hold_settle_ns`` of the ``pfd_cp`` bench), which the sequencer
       must allow for.
     - the loop decks have no outside source on vset and print ``vtune_release_v``; ``bias`` bench prints
       ``vset_settle_us``
     - yes
   * - R9
     - The plan's runs add up to 228 CPU-minutes, and the transistor loop is near 35 minutes a corner.
     - serious
     - 100 ns of the transistor loop is timed at ss_hot before it is relied on. Over 30 minutes a corner, the
       specification's two-run form replaces it, and ``.ci/run`` prints its time per stage.
     - the timing in the run-time note; ``.ci/run`` stage times
     - yes
   * - R10
     - In the transistor loop the logic draws nothing, so the modulator's power is missing from the power row.
     - moderate
     - Row ``logic_power`` takes the flow's report, and the goal ``whole_power_mw`` bounds the sum at 24 mW.
     - goal ``whole_power_mw``
     - yes (the goal reads 33.33 mW and is unmet, because the routed logic draws 23.73 mW)
   * - R11
     - Two gain windows of 0.55 µs count 137 cycles of a 250 MHz clock, so a 6 % fine range is 8 counts and
       Kvco can be off by 24 %. The beta multiplier's I·R moves about −22 % at −40 °C and +33 % at 125 °C.
       With the bandwidth 24 % high the MASH term is 3.25 ps, 3.6 ps in all against 3.5.
     - serious
     - The pump's reference is a fraction of vdd across an rppd matched to R1, so Icp·R1 holds over
       temperature and sheet. The gain check counts the Johnson prescaler's state every reference cycle,
       which resolves one core-clock period, and measures on the lock side of 0.57 V. ``noise.py`` judges
       jitter at the worst gain that calibration, the local slope and drift leave.
     - ``pfd_cp`` bench prints Icp at every code and Icp·R1 at −40 and 125 °C (row ``icp_r1_drift``);
       ``noise.py`` prints the worst gain factor; rows ``jitter`` and ``jitter_ratios``
     - yes
   * - R12
     - Calibrated at −40 °C, the part heats to 125 °C with band and code held, and the varactor's curve moves
       with the threshold. Every bench fitted, calibrated and ran at one corner, so nothing judged the drift.
     - serious
     - The ``drift`` bench holds band and vtune at each corner's process and supply at −40 and 125 °C. The
       model bench fits both temperatures at the run's own process and calibrates at one end and runs at
       the other, spreading on, both ways. The oscillator's bias now comes from a temperature-flat
       reference, because the beta multiplier's current moved the held oscillator by about 4 %.
     - row ``drift_room`` at every corner; rows ``drift_cold_hot`` and ``drift_hot_cold``
     - yes
   * - R13
     - The first loop's CI took 24 minutes and 89 core-minutes, and the plan's added benches and faults sum
       to about 275 core-minutes, past the 120-minute limit on two cores.
     - serious
     - A budget per bench that sums to 180 core-minutes with faults, the loop bench at most 10 minutes a
       corner, every sweep level in one run, and faults on short benches.
     - ``.ci/run`` prints wall and CPU time per stage; the run-time note keeps each bench's cost against
       its budget
     - yes (see the run-time note for the benches still over their budget)
   * - R14
     - The design window reads the band top 1.2–3.4 % high, and its chosen point passes only on margin.
     - moderate
     - The window's frequency lines within 1 % of the ``vco`` bench at every corner, with the extracted
       divider as the tank's load and the bank switches' parasitics.
     - the window bench prints ``line_error_pct`` at every corner, judged by the project's row
       ``window_lines`` (at most 1 %)
     - yes, 0.38, 0.36 and 0.47 % at tt, ss_hot and ff_cold (the window takes the divider's load from a simulation of its extracted netlist, and the main
       error was the cross-coupled pair's third harmonic, not the bank switches; see the window's failure
       note)
   * - R15
     - The buffer's slicer is self-biased at its own trip point, so its duty cycle moves when NMOS and PMOS
       move apart.
     - moderate
     - A duty cycle set by a differential crossing, with what sets it written in the documentation.
     - rows ``duty_low``, ``duty_high`` and ``buf_duty`` on the extraction, 20 samples at every corner
       (``buf_duty_corners`` holds the buffer's bar at the two extreme corners)
     - partly (``duty_low`` and ``duty_high`` pass on the extraction at ``pre_layout=1``, 49.18 to 50.26 %
       over every sign-off corner; ``buf_duty`` and ``buf_duty_corners`` pass, 0.50 to 0.77 points; without the
       slicer latch, which skipped half-periods at ss_hot on the slower reading, each output's mean follows
       its own slicer's trip point, so the buffer moves 4.1 points from fs to sf; an integrating loop on
       the mean of both phases cut that to 1.0 point on the schematic but, drawn, missed
       ``buf_duty_corners`` at ff_cold and alternated cycle to cycle behind the divider at ss_hot, so it
       was not kept; the slicers' larger coupling and swing let the buffer switch at ss_cold, and without
       mismatch its duty cycle runs from 47.85 % at fs_typ to 52.56 % at sf_hot; see the Core-clock duty
       cycle note and the buffer's failure note)
   * - R16
     - The gain check measured a chord, while the loop runs on the local slope, which ran from 349 to
       785 MHz/V in band 5 at tt, 1.3 times the chord at the lock point.
     - serious
     - The varactor is split into two sections with staggered gate bias, and the gain check measures on the
       lock side of 0.57 V.
     - ``vco`` bench prints the local Kvco over the window and the room each side of 0.57 V (rows
       ``kvco_spread`` and ``kvco_min``)
     - yes
   * - R17
     - The eight non-Johnson states of four flops form a cycle of their own, so a prescaler that starts
       there never reaches the sequence.
     - serious
     - The prescaler's feedback corrects itself, and ``fmon_count`` flags any sample that is not a Johnson
       code.
     - ``fmon`` bench from all 16 start states at the highest core clock (rows ``fmon_start`` to
       ``fmon_cin``); logic-bench case with the prescaler started outside the sequence
     - yes
   * - R18
     - Spreading turned off at the triangle's bottom freezes the clock 5,000 ppm low, while the lock detector
       and the monitor report lock and 0 ppm.
     - moderate
     - Turned off, the triangle completes its ramp to the programmed word and then holds it.
     - logic-bench cases turning spreading off at the bottom and mid-ramp; row ``spread_off``
     - yes
   * - R19
     - At ratios 12.94 and 13.67 the loop's deterministic jitter in a 5 µs window was several times that
       at 13.33. Over long records it is the white level of a one-core-period step there (R22), and 13.33
       carries more once its reset pattern has gone (R21).
     - serious
     - Jitter is judged at 12.94, 13.33 and 13.67, adding the deterministic part from the modulator's long
       record (R21) to ``noise.py``'s random part.
     - model bench prints both parts at the three ratios; row ``jitter_ratios``
     - yes
   * - R20
     - The bench's sliding span of eight periods saw up to 331 ppm of the modulator's pattern at the range's
       ends and called a locked loop unsettled.
     - moderate
     - The settling and lock-time criteria, and the lock detector's window, average over the row's
       64 periods.
     - loop and model benches; logic-bench lock cases at 12.94 and 13.67
     - yes
   * - R21
     - The deterministic part of ``jitter`` came from 750 reference cycles 2.5 to 7.5 µs after reset,
       while the word 0x555555 with LSB dither still repeats every three cycles, and read 0.001 ps. The
       modulator's own sequence over 2^25 cycles reads 2.77 ps at the design gain and 3.61 ps at the worst
       gain that calibration leaves.
     - serious
     - The deterministic part comes from ``rtl/mash2.sv``'s own sequence over 2^22 cycles from reset
       through the loop fitted at each corner, at both ends of the calibrated gain, with the least and the
       worst 1 ms window printed beside the whole record's figure, which the rows take.
     - model bench (``quantisation.py``, with tests against the closed form of white quantisation); rows
       ``jitter`` and ``jitter_ratios``
     - yes
   * - R22
     - 12.94 and 13.67 read 2.93 and 2.63 ps at the design gain, the white level of a one-core-period step,
       which no dither, pole or pump offset moves.
     - serious
     - A current DAC at the pump's output cancels the modulator's phase error each reference cycle from the
       second accumulator's step, 5 bits signed, with a unit of Icp/64 over a pulse of four core periods.
     - ``qnc`` bench (rows ``qnc_gain`` and ``qnc_halves`` over 20 samples at every corner); the model bench
       prints jitter with cancellation on and off at the three ratios
     - yes
   * - R23
     - Each phase passed four inverting stages at minimum length and was read alone. One ss_hot sample
       distorted 45 % to 42.68 % at the average node and read 42.70 %, −2.30 points.
     - serious
     - The phase is picked by gates at the input and a polarity stage after them drives one shared chain, so
       a phase reads (straight − inverted + 100) / 2. The chop leaves the phase gates and the input stage
       unchopped, and they threshold the tap's 30 to 60 ps edges, so the residual stays large (row
       ``chop_residual`` unmet, see the pending list).
     - row ``chop_residual`` and the spec's ``monitor_duty``, both from the ``monitor`` bench over 20
       samples at tt, ss_hot and ff_cold
     - yes
   * - R24
     - After the step 32 to 48 the average sat 1.45 codes high through the comparator's coupling and the tap
       0.45 codes low, +0.73 points with no detector error.
     - serious
     - PMOS followers between the comparator's crossbar and its first pair, which take the coupling from
       7 to 14 fF to below 0.0001 fF, and the search's waits (six cycles after a swap change, two before
       every trial of bits 4 to 0). Every step of the tree leaves at most 0.039 codes at ss_hot and every
       return to 32 at most 0.062 codes (corner tables of ``make monitor-parts`` on the circuits of ce5ac40,
       schematic, without mismatch).
     - the kick deck once a corner (``make monitor-parts``), whose table the ``monitor`` bench reads and
       refuses once a source changes; the whole-chain run at ss_hot (``make monitor-chain``)
     - yes
   * - R25
     - The bench's 1 kΩ source gave 16 ps edges against the buffer's 26 to 31 ps.
     - moderate
     - The detector deck drives the taps through copies of the buffer's tap inverters and their loads, from
       ramps whose edges match the phase driver's node at tt. The taps' own edges are 31 to 48 ps at tt
       and 43 to 64 ps at ss_hot over 20 samples.
     - the detector deck in every sample of the ``monitor`` bench, and the chain deck
     - yes
   * - R26
     - One run of the whole chain over eleven levels costs about six CPU-hours, so the row was never run.
     - serious
     - The ``monitor`` bench replays the search exactly on the detector and the string of each sample and
       on the trips and kicks of its corner, over 45 to 55 % in steps of 0.05 points on both phases.
     - spec row ``monitor_duty`` judged by ``signoff run`` in CI at three corners over 20 samples
     - yes
   * - R27
     - The lock detector judged its count only at the end of a 256-cycle run. With every band scaled by
       0.9945 the first run ended at −5 against ±4, so lock came 512 cycles after CLOSE, 9.39 µs from reset.
       A stopped oscillator dropped lock only after 341 cycles.
     - serious
     - A run fails in the cycle where its running count leaves the tolerance, and the next run starts at
       once. A prescaler state that stays still for two samples is flagged, which fails the run.
     - ``lock_det_tb`` (a count five off in a run's 25th cycle, a stopped clock); ``sscg_logic_tb`` and the
       logic bench with the core clock stopped in LOCK; logic-bench lock cases with the bands scaled by
       0.9940 and 0.9945
     - yes
   * - R28
     - One prescaler sample 1.8 ns stale inside band 2's count unwrapped as +8 (217 for 209). The
       finalists became bands 1 and 2, both below the target, and the search ended in band 2 while band 4
       counted 1276 against 1276.8. The model's reference passed no breakpoints, which makes such samples.
     - serious
     - Every model run forces a time point ahead of each reference edge. An advance at either end of the
       unwrap (10 or 17), which no oscillator of the loop reaches, is flagged, and a flagged window is
       counted again, up to three times. DECIDE walks on while both finalists lie more than a count on one
       side of the target and the target lies past the midpoint from the nearer to the next band, so a
       search whose counts were right never walks (a walk on any pair one count off cost 0.7 µs of lock
       at tt).
     - ``band_search_tb`` (one sample 1.8 ns stale in band 2's count, band 2 counted 7 % fast, lasting
       non-Johnson samples); ``fmon_count_tb`` (rates past the reach); the model bench's band at tt
     - yes
   * - R29
     - ``signoff extract`` writes every device with ``pre_layout=0``, which takes 9 of 29 nm from the overlap
       length in the kit's model, and the capacitance-only extraction gives back 0.2 to 0.3 fF. The merged
       extraction halved 6.0 GHz at ss_hot while the divider's schematic stopped at 5.8 GHz.
     - serious
     - The merge writes the netlist that every bench simulates with ``pre_layout=1``, the slower reading, and
       a copy at the tool's setting beside it. A pending row whose reason starts with ``tool:`` stands until
       the tool mends it.
     - ``div2`` and ``clkbuf`` benches of the drawn cells' configurations print both readings (the divider
       halves 4.8 GHz at ss_hot at ``pre_layout=1`` against 6.0 GHz at the tool's setting); the merge's tests
     - yes
   * - R30
     - The logic had 1,173 flip-flops, every one clocked every cycle, and in LOCK 783 of them did nothing.
       The flow's figure was 23.73 mW, so the goal ``whole_power_mw`` read 33.3 mW.
     - serious
     - Copies and widths are cut (one signed count in the frequency monitor, the band search's references
       taken from the word, the triangle's divider registers used in place, a combinational read mux). The
       band search, the triangle, the duty search, the monitor's divider and each configuration word are
       gated with the kit's ``sg13g2_lgcp_1``.
     - the flow bench's power at 0.2 input transitions a cycle and from the design's own activity in LOCK;
       goal ``whole_power_mw``
     - yes
   * - R31
     - A Johnson state that does not move unwraps to 16 counts a cycle at integer 13, so a stopped core clock
       read +200,000 ppm with the reading marked valid.
     - moderate
     - A stopped or non-Johnson prescaler makes the window invalid, and the FREQ_ERROR register then reads
       0x80000000 rather than a number.
     - ``sscg_logic_tb`` and the logic bench with the core clock stopped in LOCK
     - yes
   * - R32
     - At 1.14 V the oscillator's tail kept 67 mV against a saturation voltage of 164 mV and carried 2.36 mA,
       68 % of its mirror's current.
     - serious
     - The mirror ratio falls from 64 to 46 with a unit three times as wide, and the pair widens from 100 to
       115 µm, so the tail keeps its margin while the tank swings.
     - ``vco`` bench prints the tail's margin to saturation at every band and tune point; row
       ``tail_margin`` (at least 30 mV) at every corner
     - yes (74.2 mV at ss_hot; at rest, before the swing, the tail still sits about 40 mV inside triode at
       ss_hot)
   * - R33
     - At ss_hot and 100 µA the pump's up switch dropped 161 mV at 0.30 V, and at code 15 and 0.85 V the
       source kept 0.12 V, so only the replica loop held its current.
     - moderate
     - The source widens to 160 µm, which saturates at 0.17 V, the switches and their replicas to three
       times their width, and the detector's drivers grow to drive them. The replica node carries 16 pF.
     - ``pfd_cp`` prints the source's and the sinks' margin at code 15 at both window ends; rows
       ``pump_source_margin_low``, ``pump_source_margin_high``, ``pump_sink_margin_low`` and
       ``pump_sink_margin_high`` (at least 50 mV) at every corner
     - yes (63.0 mV and 64.1 mV at ss_hot, the least)
   * - R34
     - Both runs of the phase-step comparison hold the same fitted oscillator and dividers, so a 20 % error
       of the oscillator's fitted gain read only 5 to 7 %.
     - moderate
     - The ten-cycle transistor run is repeated on the fitted blocks from the same band, codes, vtune and
       reference edges, and the divider edges' corrections are compared. ``step_error_pct`` is named the
       detector-and-pump comparison.
     - ``loop`` bench prints ``oscillator_error_pct``; row ``loop_oscillator`` (at most 10 %) at every corner
     - yes (the row is unmet and listed)
   * - R35
     - The buffer's bias resistors were 10.9 kΩ against 21 kΩ in the text, the divider's tail runs in
       triode against its comment, div_clk in the loop deck lacked the logic's input and its wire, the
       route from the tank to the drawn divider had no estimate, and the buffer's picture was old.
     - moderate
     - Each value and comment is corrected. The loop deck loads div_clk with the flip-flop's D pin (1.5 fF)
       and 5 fF of wire, and the loop and window decks load the tank with a 46 µm route a side.
     - the loop and window benches with the added loads; the buffer's picture drawn again by
       ``make layout-png``
     - yes
   * - R36
     - A mismatch δ between the DAC's sourcing and sinking halves leaves (δ/2)·|φ| of unshaped error, up to
       0.23 ps for each 1 %, and a plain mirror unit differs by up to 25 % at vtune 0.85 V.
     - serious
     - The DAC is one-signed: it sources q + 16 units and sinks a fixed 16 during the same pulse, so a
       mismatch between the two is a static charge that the loop removes. The model folds the quantisation
       error by the fitted pump's own up/down ratio, which cancellation never removes.
     - ``qnc`` bench, positive and negative codes apart at 0.30, 0.57 and 0.85 V (row ``qnc_halves``); the
       model bench's record through the fitted pump
     - yes
   * - R37
     - The time-domain model cannot run the long record: 2^22 cycles are 28 ms of simulated time, at least
       22 CPU-minutes a ratio and corner.
     - serious
     - The linear loop carries the long record, and the model is compared with it edge by edge over at least
       4,096 cycles at 12.94 and 13.67.
     - the comparison is not built (pending list)
     - no
   * - R38
     - With the triangle's clock gated outside SPREAD, spreading turned off at the bottom would freeze the
       word 0.5 % low while the lock detector and the monitor read no error.
     - serious
     - The triangle's gate stays open while spreading is on or the triangle is not home, and the sequencer
       leaves SPREAD only once it is home.
     - ``sscg_logic_tb`` (spreading off at the bottom, the triangle's clock stopped once home); the logic
       bench's spreading case
     - yes
   * - R39
     - One level of the whole chain costs 14 to 33 CPU-minutes, more than the monitor bench's budget.
     - serious
     - Two runs, straight and inverted, each from the settled average that the part decks found and lasting
       one search. A search is 33 to 36 reference cycles with the waits, so each run lasts about 240 ns and
       costs about 10 CPU-minutes, and the pair runs outside CI.
     - ``make monitor-chain`` (bench and row ``monitor_chain`` in ``benches/monitor/monitor.toml``); its cost
       in the Run time note
     - yes
   * - R40
     - ``pre_layout=0`` also shortens the charge length by 20 nm (NMOS) and 30 nm (PMOS), so gate
       capacitance falls 21 to 37 % and every bench that holds a drawn cell ran light, with a skewed n/p
       balance.
     - serious
     - Every bench simulates the merged netlist at ``pre_layout=1``. On it the buffer skipped half-periods
       at ss_hot behind the divider, so its slicer latch was removed and a pair placed at its outputs.
     - ``div2``, ``clkbuf`` and ``duty`` benches on the slower reading; stretch rows ``div2_fmax_tool`` and
       ``buf_duty_tool`` print the tool's reading
     - yes
   * - R41
     - Nothing drove the DAC's pulse, and a word that left with its own period's p would reach the DAC after
       the edge that ends that period, a one-cycle slip that leaves 0.43 to 1.0 ps.
     - moderate
     - The divider gives ``qnc_clk``, four core periods from the edge that ends each period. The word of each
       divide value leaves on the falling reference edge after its p and is latched when the pulse starts.
     - ``mash2_tb`` (every word within a step of 16 times the phase error, and words a cycle early or late
       refused); rows ``qnc_pulse`` and ``qnc_pulses`` on the ``mmd`` bench; the model bench's record check;
       the ten-cycle transistor run and the settling run with the DAC in transistors
     - yes
   * - R42
     - The ``bias`` bench printed ``startup_ok`` and the ready timing with no row on them, and a start was
       judged against another code's level.
     - moderate
     - Each start holds its own preset code and is compared with that code's settled level.
     - rows ``bias_startup``, ``bias_start_vset``, ``bias_start_current``, ``bias_ready_time`` and
       ``bias_ready_margin`` at every corner
     - yes
   * - R46
     - The same clean-clone CI run took 139.8 and 233.5 core-minutes as the machine's load changed. On a
       later machine with two cores, 233.5 core-minutes is 117 minutes before the flow's serial route,
       against CI's limit of 120.
     - serious
     - CI is held to 120 core-minutes on a quiet machine, build and faults included, and each bench to its
       line of the architecture's Benches table. Every bench run prints its own CPU time (``cpu_s``), and
       ``make test`` books each bench at each corner from those lines.
     - the bench cost table that ``make test`` prints (``tests/costs.tcl``), and two clean-clone runs in the
       Run time note
     - yes
   * - R47
     - With Debian's ``python3`` first on the path, ``pip install matplotlib`` stops at
       "externally-managed-environment", so ``.ci/run`` failed before its first test.
     - minor
     - ``.ci/run`` installs ``python3-matplotlib`` with the other Debian packages and falls back to pip only
       for a Python that lacks it. It also puts ``/usr/local/bin`` ahead on the path, because with
       ``/usr/bin`` first Debian's Icarus 12 shadowed the machine image's Icarus 13 and failed to elaborate
       four RTL benches.
     - a clean-clone ``.ci/run`` with ``/usr/bin`` first on the path (Run time note)
     - yes
   * - R50
     - The model row's fault reran the 15-minute model bench at every corner, and the comparator's short
       fault bench had no line in the budget, so the table summed to 140 to 146 core-minutes.
     - serious
     - The model row's fault is aimed at the short ``step`` bench, the model's phase step alone, and the
       table holds the build and the 12 fault runs within 120 core-minutes.
     - the faults' costs in the bench cost table and the Run time note
     - yes

Review of a proposed detector input stage
-----------------------------------------

When the chopped detector's residual stayed above its row, a change to the plan was proposed: the phase
gates would put the tap on one input of a continuous-time differential stage and a vdd/2 reference on the
other, and pol would swap the two, so that the stage's threshold offset would be chopped too. One reader,
given only the requirements and the changed plan, hunted faults with failing cases and scratch transients
of an illustrative stage (no mismatch run). The change was not adopted, because D1 and D2 show that it
does not remove the error it was meant to remove. The findings that also bear on the kept detector are
marked in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - Id
     - Failing case
     - Severity
     - What it asks for
     - Bears on the kept design
   * - D1
     - The chop cancels an error that follows the stage's output polarity, not one tied to the tap's edge
       direction. With one input rail to rail and the other at vdd/2 the stage's delays after a rising
       and a falling tap differ (161 against 225 ps straight at ss_hot), and the reading was off by
       +11.4 points at ss_hot and +6.1 at ff_cold.
     - serious
     - a limit on the mean of the falling less the rising delay, and a fully symmetric stage
     - yes: the kept detector's residual without mismatch (−0.46, +1.07 and +0.19 points) is this term
   * - D2
     - At 1.14 V and 125 °C the crossing sits at 0.57 V, where an NMOS pair needs 0.58 V of gate-source
       voltage at 75 µA, leaving nothing for its tail.
     - serious
     - a stated common mode and tail headroom at ss_hot, or a level shift on both inputs
     - no (the kept detector has no pair; the same headroom failure is in the Duty monitor failures note)
   * - D3
     - A reference error moves the threshold alike in both polarities, which costs the sum of the inverse
       slopes, 0.021 to 0.026 points a mV, and a small rppd divider has about 6 mV of sigma.
     - moderate
     - a budget and a common-centroid divider on the buffer's own supply
     - no
   * - D4
     - The reference's kick differs with the polarity (6 mV against 0.7 mV peak to peak behind 10 kΩ and
       2 pF at ss_hot).
     - moderate
     - at least 10 pF at the reference, and the real reference in the part decks
     - no
   * - D5
     - The taps do not carry the same load in every sel and pol state (scratch tap duty 46.5 % selected
       against 50.6 % not selected at ss_hot with a weak driver).
     - moderate
     - the tap's duty cycle in every sel and pol state, within 0.1 point
     - yes: the kept detector moves the tap by up to 0.21 points with sel at ss_hot (pending)
   * - D6
     - No run starts a search after a sel or pol change, and the filter's ripple at the comparator's
       sampling instant is not chopped.
     - moderate
     - a run that starts at a pol change from the other polarity's settled state
     - yes (pending)
   * - D7
     - A continuous-time stage needs a bias and a power-down, and the detector has neither port.
     - minor
     - ib and en ports
     - no (the kept detector is static CMOS)
   * - D8
     - The chop cancels the comparator's offset only while swap is held the same in the straight and the
       inverted search.
     - minor
     - the swap rule in the plan
     - no: each polarity is searched with swap low and high, and the comparator's fault still fails the
       ``comp`` bench's ``comp_swap``
   * - D9
     - Compression of the shorter pulse acts as a gain error, about 0.1 point a point of duty cycle in the
       scratch stage at ss_hot.
     - minor
     - a limit on the difference of the errors at 45 % and 55 %
     - yes: at ss_hot the kept detector reads −0.87 points at 45 % and +1.07 at 55 % without mismatch

Review of the pump's trim and the filter's loads
------------------------------------------------

When the phase step missed its row on the transistor cells, the pump's trim was given a replica branch and a
dump holder of its own, and the filter was chosen again with the loads on cp_out. One reader, given only the
requirements and the changed plan, hunted faults with failing cases in AC and transient runs of the cells. P1
was fixed before the change landed, and P2 to P4 stand as open items.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - P1
     - The trim loop had 14.7° of margin at 7.3 MHz at ff_cold, code 15 and 0.30 V (21.1° at code 5), because
       the replica's second 160 µm source doubled the gate's capacitance against the 40 kΩ and 3 pF zero. A
       20 mV step of vtune overshot by 81 % on the replica node.
     - serious
     - A 4 pF Miller capacitor from the gate to the replica node sets the crossover by the amplifier alone:
       78 to 86° at 0.62 MHz at ff_cold and 81 to 88° at 0.19 MHz at ss_hot, codes 1, 5 and 15 at 0.30 and
       0.85 V.
     - double-injection AC runs, scratch (pump failure note)
   * - P2
     - The replica trims itself, not the main source and sinks, so their random mismatch is left. At tt and
       0.57 V over 20 samples the up/down mismatch has a σ of 2.5 % at code 1, 1.51 % at code 5 and 0.92 % at
       code 15, and 5 of 20 samples exceed 2 % at code 5, against σ 0.69 % and 1 of 20 with the old cell.
     - moderate
     - Not fixed. A slow trim from the dump holder's mean current needs a copy of its output stage matched far
       better than the mismatch it would measure, and four times the source's and the sinks' area changes
       every node that the pump's rows read.
     - 20-sample scratch run at tt, open item ``pump-mismatch-samples``
   * - P3
     - During a cycle slip the dump holder cannot source the sinks' current. With a 2 % frequency error at
       code 15 and ss_hot, the dump falls to 0.10 V at 0.30 V and to 0.43 V at 0.85 V, and the charge a
       nanosecond of the first cycles after the slip reads up to 260 µA against about 160.
     - moderate
     - Not fixed. With the sink reference on the replica's sink node the replica node stays within 1.0 mV of
       0.30 V and 2.4 mV of 0.85 V through the slip (29 mV at 0.30 V with the first form), so the trim no
       longer follows it.
     - scratch acquisition run at ss_hot, open item ``pump-holder-slip``
   * - P4
     - The filter search covers gains of 0.75 to 1.25, but calibration leaves 0.45 to 1.33, and at 0.45 with
       rppd at 0.89 and 2.4 pF of varactors the margin is 42.7° at 0.446 (40.6° with the old filter).
     - moderate
     - Not fixed. No candidate of the search keeps more than 43.1° over 0.45 to 1.33. The step bench runs at
       the planned code only.
     - ``model/filter.py``, open item ``step-gain-range``
   * - P5
     - The holder's tail has 0.12 V at 0.30 V at ss_hot (0.066 V at ff_cold), 46 to 50 mV below saturation,
       and its feed is in triode at 0.85 V at ss_hot.
     - minor
     - Not fixed. The holder still holds the dump within 3 mV of the replica node at both window ends.
     - operating points of the cell, scratch
