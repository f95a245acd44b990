motive-spread datasheet
=======================

motive-spread generates a 2 GHz core clock in two phases from a 150 MHz reference on IHP SG13G2 at 1.2 V.
A pn-complementary LC oscillator at 4 GHz is divided by two in CML and buffered to CMOS. A type-II
third-order charge-pump loop of 1.5 MHz bandwidth locks it at the fractional ratio 13 + 1/3 through a
multi-modulus divider, whose word a MASH 1-1 modulator sets every reference cycle. The same modulator
spreads the clock 0.5 % down at 32 kHz when you ask for it.

Logic clocked by the reference brings the part up from reset with no register write. It starts the bias,
presets the tune voltage, searches the oscillator bands, measures the oscillator's gain and sets the pump
current from it, closes the loop and detects lock and loss of lock. It then runs the spreading triangle on
request and measures the core-clock frequency continuously. Every count it makes comes from the monitor
prescaler ``fmon_div``, a self-correcting Johnson divide-by-8 on the core clock whose four outputs the
logic samples at each reference edge. You reach the logic through an APB-style register block in the
reference domain.

A duty-cycle monitor reads the duty cycle of each core-clock phase on request. A detector averages the
selected phase to D × vdd, a clocked comparator with an offset swap compares the average with a tap of a
64-tap rppd string from 40 to 60 % of vdd, and a successive-approximation search in the logic sets the tap.

The CML divider and the core-clock buffer are drawn, and every bench that holds them simulates their
extracted netlist (capacitance only, parallel fingers merged, see the Drawn cells note). The other circuits
are schematics, simulated with the junction areas that the kit's device models compute and estimated wire
loads. The loop-level figures are from the fitted model, with the whole logic co-simulated, or from the
loop bench's two-run form. That form consists of ten reference cycles with every block in transistors,
started in lock, and a settling run in the model's deck with the bias, detector, pump and filter in
transistors. Every figure names its bench and says which of these it comes from.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - tt
     - typical
     - 1.20 V
     - 27 °C
     - typical
   * - ss_hot
     - slow
     - 1.14 V
     - 125 °C
     - wcs (high R and C)
   * - ff_cold
     - fast
     - 1.26 V
     - −40 °C
     - bcs (low R and C)

Pins
----

The IP consists of the analog top (``analog/sscg_analog.spice``), which holds the loop top
(``analog/pll.spice``) and the duty-cycle monitor, and the logic top (``rtl/sscg_logic.sv``). The logic
drives every control input of the analog top and reads ready, div_clk, the prescaler state and the
comparator back. ref_clk feeds both. Digital pins are CMOS at vdd.

Analog top
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Width
     - Function
   * - vdd, vss
     - supply
     - 1, 1
     - 1.2 V supply and ground
   * - ref_clk
     - in
     - 1
     - 150 MHz CMOS reference
   * - en
     - in
     - 1
     - bias enable, high to run
   * - ready
     - out
     - 1
     - high once every bias output current has settled
   * - vsel1, vsel0
     - in
     - 2
     - preset level under hold: 00 gives 0.30 V, 10 gives 0.85 V, 01 and 11 give 0.57 V (fractions of vdd)
   * - hold
     - in
     - 1
     - high parks both pump currents and ties the filter to the preset level
   * - band2..band0
     - in
     - 3
     - oscillator bank code, 0 is the lowest frequency
   * - icp3..icp0
     - in
     - 4
     - pump current, 12.5 µA a step (100 µA at code 8)
   * - p2..p0
     - in
     - 3
     - divider word N − 8, taken while div_clk is low
   * - clk_p, clk_n
     - out
     - 2
     - 2 GHz core clock, two phases, 100 fF each
   * - div_clk
     - out
     - 1
     - divided clock to the detector and the logic
   * - fm3..fm0
     - out
     - 4
     - prescaler state, Johnson code
   * - mon_sel
     - in
     - 1
     - monitor phase, low for clk_p and high for clk_n
   * - mon_swap
     - in
     - 1
     - exchanges the comparator's inputs, and inverts its decision back
   * - mon_code5..mon_code0
     - in
     - 6
     - reference string tap, 40 % + code × 20 %/63 of vdd
   * - cmp_clk
     - in
     - 1
     - comparator clock, high evaluates
   * - cmp_out
     - out
     - 1
     - high when the selected phase's average lies above the tap

The loop top also brings out the monitor taps mon_p and mon_n, the tune node vtune and the comparator's
bias ib_mon, which the analog top connects inside. Benches probe vtune there.

Logic top
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Width
     - Function
   * - ref_clk
     - in
     - 1
     - 150 MHz reference, the only clock
   * - rst_n
     - in
     - 1
     - reset, active low, asserted asynchronously and released through a synchroniser
   * - ready
     - in
     - 1
     - bias settled, through two flops
   * - fm
     - in
     - 4
     - prescaler state, asynchronous, sampled through two flops
   * - div_clk
     - in
     - 1
     - divider output, for the lock detector's phase check
   * - cmp_out
     - in
     - 1
     - monitor comparator, asynchronous, sampled through two flops
   * - psel, penable, pwrite
     - in
     - 1, 1, 1
     - register bus control
   * - paddr
     - in
     - 6
     - register byte address
   * - pwdata
     - in
     - 32
     - register write data
   * - en
     - out
     - 1
     - bias enable
   * - vsel
     - out
     - 2
     - preset level
   * - hold
     - out
     - 1
     - pump hold
   * - band
     - out
     - 3
     - oscillator bank code
   * - icp
     - out
     - 4
     - pump code
   * - p
     - out
     - 3
     - divider word N − 8, launched on the falling reference edge
   * - mon_sel, mon_swap, mon_code, cmp_clk
     - out
     - 1, 1, 6, 1
     - duty monitor controls, at 0, 0, 32 and 0 while no reading runs
   * - prdata
     - out
     - 32
     - register read data
   * - lock
     - out
     - 1
     - loop locked, in LOCK and SPREAD only
   * - cal_err
     - out
     - 1
     - calibration failed (FAULT)
   * - irq
     - out
     - 1
     - interrupt, any enabled flag set

Start-up
--------

From reset the part comes up enabled at the ratio 13 + 1/3 (2.000 GHz), dither on and spreading off, and
runs the states below. ``STATUS.STATE`` shows the present one. The times are at the reset values of the
registers. A reference cycle is 6.667 ns.

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - What happens
     - Time at reset values
   * - 0
     - OFF
     - bias off
     - 1 cycle
   * - 1
     - BIAS
     - bias on, wait for ready
     - ready's delay plus 3 cycles, FAULT after 150 cycles (1.0 µs)
   * - 2
     - VCO
     - hold at 0.57 V, the oscillator starts and C1 charges
     - 135 cycles (0.90 µs)
   * - 3
     - CAL
     - band search, then the gain and reach counts that set the pump code
     - 562 cycles (3.75 µs)
   * - 4
     - SETTLE
     - hold at 0.57 V with the calibrated band and code
     - 135 cycles (0.90 µs)
   * - 5
     - CLOSE
     - hold released, wait for the lock detector
     - settling plus one clean run of 256 cycles, FAULT after 1200 cycles (8.0 µs)
   * - 6
     - LOCK
     - lock follows the detector
     - until ``CONTROL.SPREAD`` is set
   * - 7
     - SPREAD
     - the triangle runs on the word
     - until spreading is cleared and the word is back at the top
   * - 8
     - FAULT
     - cal_err high, hold at 0.57 V, cause in ``STATUS.CAUSE``
     - until a recalibration request or ENABLE is cleared

Hold is released 833 cycles (5.55 µs) plus the BIAS time after reset. The lock-time row measures the
whole sequence, to within 100 ppm of the target, in the model. Recalibration never starts by itself. You
must not request it while the cores run on the clock, because it opens the loop.

Register map
------------

Registers are 32 bits at word addresses, with no wait state and no error response. Unused bits read 0.
Read data follows the address combinationally while psel is high and pwrite low.
The fields, the calibration, the lock detector and the frequency monitor are described in full in
*motive-spread logic and registers*.

.. list-table::
   :header-rows: 1

   * - Offset
     - Register
     - Access
     - Reset
     - Fields
   * - 0x00
     - CONTROL
     - read-write
     - 0x0000_8411
     - ENABLE [0], RECAL [1] (write 1, reads 0), SPREAD [2], MANUAL [3], DITHER [4], MANUAL_BAND [10:8],
       MANUAL_ICP [15:12]
   * - 0x04
     - RATIO
     - read-write
     - 0x0D55_5555
     - FRACTION [23:0], INTEGER [27:24]
   * - 0x08
     - SPREAD_DEPTH
     - read-write
     - 0x0011_1111
     - DEPTH [23:0], in 2\ :sup:`−24` of a ratio unit
   * - 0x0C
     - SPREAD_PERIOD
     - read-write
     - 0x0000_1250
     - period in reference cycles [15:0], bit 0 always 0
   * - 0x10
     - STATUS
     - read-only
     - 0x0000_0000
     - STATE [3:0], LOCK [4], CAL_ERR [5], SPREADING [6], FREQ_VALID [7], COMPARATOR [8], CAUSE [21:16]
   * - 0x14
     - IRQ_FLAGS
     - write 1 to clear
     - 0x0000_0000
     - LOSS_OF_LOCK [0], CAL_ERR [1], NON_JOHNSON [2], LOCKED [3]
   * - 0x18
     - IRQ_ENABLE
     - read-write
     - 0x0000_0007
     - one enable per flag [3:0]
   * - 0x1C
     - CODES
     - read-only
     - 0x0000_8484
     - CAL_BAND [2:0], CAL_ICP [7:4], BAND [10:8], ICP [15:12]
   * - 0x20
     - TIMING
     - read-write
     - 0x8686_2408
     - BAND_SETTLE [7:0], LEVEL_SETTLE [15:8], VCO_WAIT [23:16], RETURN_WAIT [31:24]
   * - 0x24
     - TIMEOUT
     - read-write
     - 0x04B0_0096
     - BIAS_TIMEOUT [7:0], CLOSE_TIMEOUT [31:16] (0 waits for ever)
   * - 0x28
     - SEARCH_COUNT
     - read-only
     - 0x0000_0000
     - CHOSEN [11:0], OTHER [27:16]
   * - 0x2C
     - REACH_COUNT
     - read-only
     - 0x0000_0000
     - LOCK_SIDE [11:0], FAR_SIDE [27:16], HIGH_SIDE [31]
   * - 0x30
     - FREQ_ERROR
     - read-only
     - 0x8000_0000
     - PPM [31:0], signed, 0x8000_0000 while no valid window is held
   * - 0x34
     - MONITOR
     - read-write, [23:16] read-only
     - 0x0000_000D
     - WINDOW [4:0] (a write restarts the window), LOCK_DIFFERENCE [23:16], signed
   * - 0x38
     - DUTY_CONTROL
     - read-write, bit 0 reads 0
     - 0x0002_0A00
     - START [0] (write 1), SETTLE_PHASE [15:8], SETTLE_SWAP [19:16]
   * - 0x3C
     - DUTY_RESULT
     - read-only
     - 0x0000_0000
     - DUTY_P [6:0], DUTY_N [14:8], BUSY [16], VALID [17]

Performance
-----------

Every figure comes from the sign-off run of commit 349bde2 in a clean clone (``.ci/run``), from the bench
that the row names. The divider's and buffer's figures, and every figure of a bench that holds them, come
from their merged extraction. A dash marks a corner at which the row is not judged. Rows marked stretch are
printed and gate nothing. That run ended in SIGNOFF OPEN for ``signoff/sscg.toml`` and in SIGNOFF PASS for
the two drawn cells' configurations, and every row that it failed is listed in ``signoff/pending`` with its
reason.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Run
     - Source
   * - ``osc_low`` lowest frequency (GHz)
     - ≤ 3.90
     - 3.692
     - 3.731
     - 3.634
     - ``vco`` bench
     - schematic oscillator, extracted divider
   * - ``osc_high`` highest frequency (GHz)
     - ≥ 4.10
     - 4.325
     - 4.429
     - 4.198
     - ``vco`` bench
     - schematic oscillator, extracted divider
   * - ``band_overlap`` least overlap (MHz)
     - ≥ 1
     - 284.2
     - 286.2
     - 276.5
     - ``vco`` bench
     - schematic oscillator, extracted divider
   * - ``osc_fine`` least fine range (%)
     - ≥ 6
     - 8.182
     - 8.274
     - 7.97
     - ``vco`` bench
     - schematic oscillator, extracted divider
   * - ``tail_current`` oscillator tail (mA)
     - ≤ 4.0
     - 3.294
     - 3.059
     - 3.541
     - ``vco`` bench
     - schematic oscillator, extracted divider
   * - ``kvco_spread`` local gain from its band mean (%)
     - ≤ 25
     - 17.72
     - 25.86
     - 20.96
     - ``vco`` bench
     - schematic oscillator, extracted divider, unmet at ss_hot
   * - ``kvco_min`` least local gain (MHz/V)
     - ≥ 440
     - 471.2
     - 434.1
     - 433.5
     - ``vco`` bench
     - schematic oscillator, extracted divider, unmet at ss_hot and ff_cold
   * - ``startup_gain`` start-up loop gain
     - ≥ 3
     - —
     - 3.105
     - —
     - ``vco_startup`` bench
     - schematic oscillator, extracted divider
   * - ``drift_room`` room past the spread's ends, −40 to 125 °C (%)
     - ≥ 0.1
     - 2.253
     - 2.032
     - 1.829
     - ``drift`` bench
     - schematic oscillator, extracted divider
   * - ``window_grid`` grid points
     - ≥ 16
     - 16
     - 16
     - 16
     - ``window`` bench
     - schematic oscillator, extracted divider
   * - ``window_lines`` window lines against the committed point (%)
     - ≤ 1
     - 0.38
     - 0.36
     - 0.47
     - ``window`` bench
     - schematic oscillator, extracted divider
   * - ``window_disagree`` (stretch) disagreements
     - ≤ 0
     - 0
     - 0
     - 0
     - ``window`` bench
     - schematic oscillator, extracted divider
   * - ``div2_fmax`` highest frequency the drawn divider halves (GHz)
     - ≥ 4.6
     - ≥ 6.0
     - ≥ 6.0
     - ≥ 6.0
     - ``div2`` bench of ``signoff/div2_cml.toml``
     - extracted divider and buffer
   * - ``buf_duty`` buffer duty error, 20 samples (points)
     - ≤ 1.0
     - 0.4671
     - —
     - —
     - ``clkbuf`` bench of ``signoff/clkbuf.toml``
     - extracted buffer
   * - ``buf_duty_corners`` buffer duty error at the extreme corners (points)
     - ≤ 1.0
     - —
     - 0.5722
     - 0.5402
     - ``clkbuf`` bench of ``signoff/clkbuf.toml``
     - extracted buffer
   * - ``duty_low`` least duty cycle, 20 samples (%)
     - ≥ 48
     - 49.42
     - 49.5
     - 49.39
     - ``duty`` bench
     - extracted divider and buffer
   * - ``duty_high`` greatest duty cycle, 20 samples (%)
     - ≤ 52
     - 50.29
     - 50.31
     - 50.14
     - ``duty`` bench
     - extracted divider and buffer
   * - ``phase_skew`` (stretch) worst skew, 20 samples (ps)
     - ≤ 5
     - 2.979
     - 3.856
     - 2.297
     - ``duty`` bench
     - extracted divider and buffer
   * - ``pump_current`` pump current at code 8 (µA)
     - 95–105
     - 99.68
     - —
     - —
     - ``pfd_cp`` bench
     - schematic
   * - ``vset_ripple`` preset voltage ripple with the pump's switches open (mV)
     - ≤ 5
     - 0.09946
     - 0.3248
     - 0.1078
     - ``bias`` bench
     - schematic
   * - ``pump_mismatch`` up and down mismatch (%)
     - ≤ 2
     - 1.121
     - 0.8481
     - 1.301
     - ``pfd_cp`` bench
     - schematic
   * - ``icp_r1_drift`` Icp·R1 from −40 to 125 °C (%)
     - ≤ 3
     - 0.2864
     - 0.1478
     - 0.5821
     - ``pfd_cp`` bench
     - schematic
   * - ``pfd_reset`` detector reset pulse (ps)
     - ≥ 120
     - 313.2
     - 438.0
     - 225.0
     - ``pfd_cp`` bench
     - schematic
   * - ``fmon_start`` prescaler start states
     - ≥ 16
     - 16
     - 16
     - 16
     - ``fmon`` bench
     - schematic
   * - ``fmon_reach`` starts that reach the sequence
     - ≥ 16
     - 16
     - 16
     - 16
     - ``fmon`` bench
     - schematic
   * - ``fmon_steps`` clocks to reach the sequence
     - ≤ 5
     - 5
     - 5
     - 5
     - ``fmon`` bench
     - schematic
   * - ``fmon_sequence`` sequence errors
     - ≤ 0
     - 0
     - 0
     - 0
     - ``fmon`` bench
     - schematic
   * - ``fmon_path`` path errors before the sequence
     - ≤ 0
     - 0
     - 0
     - 0
     - ``fmon`` bench
     - schematic
   * - ``fmon_clock`` bench clock (GHz)
     - ≥ 2.25
     - 2.4
     - 2.4
     - 2.4
     - ``fmon`` bench
     - schematic
   * - ``fmon_glitch`` drift of a steady output (mV)
     - ≤ 60
     - 6.223
     - 5.691
     - 9.759
     - ``fmon`` bench
     - schematic
   * - ``fmon_power`` prescaler power (µW)
     - ≤ 500
     - 381.7
     - 322.7
     - 437.8
     - ``fmon`` bench
     - schematic
   * - ``fmon_cin`` clock input load (fF)
     - ≤ 8
     - 4.936
     - 4.618
     - 5.413
     - ``fmon`` bench
     - schematic
   * - ``loop_count`` divider periods counted wrong
     - ≤ 0
     - 0
     - 0
     - 0
     - ``loop`` bench, ten-cycle run
     - every block in transistors, divider and buffer extracted
   * - ``loop_periods`` divider periods checked
     - ≥ 9
     - 10
     - 10
     - 10
     - ``loop`` bench, ten-cycle run
     - every block in transistors, divider and buffer extracted
   * - ``loop_correction`` correction of the right sign
     - ≥ 1
     - 1
     - 1
     - 1
     - ``loop`` bench, ten-cycle run
     - every block in transistors, divider and buffer extracted
   * - ``power`` whole loop (mW)
     - ≤ 24
     - 9.595
     - —
     - —
     - ``loop`` bench, ten-cycle run
     - every block in transistors, divider and buffer extracted
   * - ``loop_lock_tt`` frequency error (ppm)
     - ≤ 100
     - 4.259
     - —
     - —
     - ``loop`` bench, settling run
     - model deck on the extracted blocks' fits, with transistor bias, detector, pump and filter
   * - ``loop_lock`` frequency error (ppm)
     - ≤ 100
     - 4.259
     - 0.427
     - 7.931
     - ``loop`` bench, settling run
     - model deck on the extracted blocks' fits, with transistor bias, detector, pump and filter
   * - ``loop_vtune`` tune voltage at lock (V)
     - 0.30–0.85
     - 0.5511
     - 0.5265
     - 0.5399
     - ``loop`` bench, settling run
     - model deck on the extracted blocks' fits, with transistor bias, detector, pump and filter
   * - ``loop_held`` lock detector held
     - ≥ 1
     - 1
     - 1
     - 1
     - ``loop`` bench, settling run
     - model deck on the extracted blocks' fits, with transistor bias, detector, pump and filter
   * - ``model_match`` phase-step response, model against the settling run (%)
     - ≤ 20
     - 1.727
     - 2.298
     - 4.123
     - ``loop`` bench, settling run against the model's run
     - model
   * - ``lock_time`` reset to 100 ppm, band search included (µs)
     - ≤ 10
     - 7.307
     - 6.993
     - 6.227
     - ``model`` bench
     - model
   * - ``spread_depth`` down-spread depth (%)
     - 0.45–0.55
     - 0.5012
     - 0.5013
     - 0.5008
     - ``model`` bench
     - model
   * - ``spread_rate`` spreading rate (kHz)
     - 31–33
     - 31.94
     - 31.94
     - 31.96
     - ``model`` bench
     - model
   * - ``spread_lock`` lock drops over a spreading period
     - ≤ 0
     - 0
     - 0
     - 0
     - ``model`` bench
     - model
   * - ``spread_off`` error after spreading is turned off (ppm)
     - −100 to 100
     - -5.767
     - 0.825
     - -4.287
     - ``model`` bench
     - model
   * - ``spread_top`` spreading triangle's top against the word (ppm)
     - −1000 to 1000
     - 9.216
     - 10.41
     - 6.294
     - ``model`` bench
     - model
   * - ``model_cal_err`` cal_err from reset through spreading
     - 0
     - 0
     - 0
     - 0
     - ``model`` bench
     - model
   * - ``drift_cold_hot`` lock held, calibrated at −40 °C and run at 125 °C
     - ≥ 1
     - 1
     - 1
     - 1
     - ``model`` bench
     - model
   * - ``drift_hot_cold`` lock held, calibrated at 125 °C and run at −40 °C
     - ≥ 1
     - 1
     - 1
     - 1
     - ``model`` bench
     - model
   * - ``jitter`` integrated jitter, 10 kHz to 30 MHz (ps rms)
     - ≤ 3.5
     - 0.5064
     - 0.6481
     - 0.4499
     - ``model`` bench
     - model, estimate
   * - ``jitter_ratios`` worst jitter of ratios 12.94, 13.33, 13.67 (ps rms)
     - ≤ 3.5
     - 4.082
     - 4.982
     - 4.004
     - ``model`` bench
     - model, estimate
   * - ``ref_spur`` (stretch) reference spur (dBc)
     - ≤ −45
     - -75.97
     - -78.08
     - -81.46
     - ``model`` bench
     - model
   * - ``vco_pn`` (stretch) phase noise at 1 MHz from 4 GHz (dBc/Hz)
     - ≤ −108
     - -111.5
     - —
     - —
     - ``model`` bench
     - model, estimate
   * - ``logic_bench`` failed checks
     - ≤ 0
     - 0
     - —
     - —
     - ``logic`` bench
     - RTL in the model fitted at tt
   * - ``logic_checks`` checks made
     - ≥ 20
     - 143
     - —
     - —
     - ``logic`` bench
     - RTL in the model fitted at tt
   * - ``logic_cal_fail`` impossible calibration flagged
     - ≥ 1
     - 1
     - —
     - —
     - ``logic`` bench
     - RTL in the model fitted at tt
   * - ``reset_unknowns`` outputs unknown after reset
     - ≤ 0
     - 0
     - —
     - —
     - ``reset`` bench
     - RTL in Icarus
   * - ``reset_outputs`` output bits checked
     - ≥ 1
     - 58
     - —
     - —
     - ``reset`` bench
     - RTL in Icarus
   * - ``flow_setup_slow`` setup slack, slow corner, 5 % derate (ns)
     - ≥ 0
     - 0.109
     - —
     - —
     - ``flow`` bench
     - routed logic, OpenSTA on the kit's Liberty
   * - ``flow_hold_slow`` hold slack, slow corner (ns)
     - ≥ 0
     - 0.1969
     - —
     - —
     - ``flow`` bench
     - routed logic, OpenSTA on the kit's Liberty
   * - ``flow_setup_fast`` setup slack, fast corner (ns)
     - ≥ 0
     - 0.2822
     - —
     - —
     - ``flow`` bench
     - routed logic, OpenSTA on the kit's Liberty
   * - ``flow_hold_fast`` hold slack, fast corner (ns)
     - ≥ 0
     - 0.0973
     - —
     - —
     - ``flow`` bench
     - routed logic, OpenSTA on the kit's Liberty
   * - ``flow_derate`` derate that the final timing used (%)
     - ≥ 5
     - 5
     - —
     - —
     - ``flow`` bench
     - routed logic, OpenSTA on the kit's Liberty
   * - ``flow_route`` detailed-route violations
     - ≤ 0
     - 0
     - —
     - —
     - ``flow`` bench
     - routed logic, OpenSTA on the kit's Liberty
   * - ``logic_power`` routed logic power at typical (mW)
     - ≤ 24
     - 23.73
     - —
     - —
     - ``flow`` bench
     - routed logic, OpenSTA on the kit's Liberty
   * - ``whole_power_mw`` (goal) loop and logic power (mW)
     - ≤ 24
     - 33.33
     - —
     - —
     - ``power`` plus ``logic_power``
     - as those two rows, unmet
   * - ``comp_swap`` comparator offset after the swap, 5 samples (mV)
     - ±0.5
     - -0.0393
     - —
     - —
     - ``comp`` bench
     - schematic, judged at tt
   * - ``monitor_duty`` monitor reading error, 45 to 55 %, 20 samples (points)
     - ≤ 1.0
     - not run
     - not run
     - not run
     - ``monitor`` bench, outside CI (see Open items)
     - schematic

Duty-cycle monitor
------------------

You read the duty cycle of both core-clock phases by writing 1 to ``DUTY_CONTROL.START`` and waiting for
``DUTY_RESULT.VALID``, 120 reference cycles (0.80 µs) later at the reset values. Each phase's reading S is
the sum of its straight and swapped 6-bit codes, and the duty cycle is D = 40 % + (S + 1) × 10 %/63, in
steps of 0.159 points. The comparator's offset cancels in the sum: the ``comp`` bench leaves at most
0.04 mV of it after the swap over 5 mismatch samples at tt, against a string step of 3.8 mV. The monitor
only listens to the clock, so you can read it at any time.

The monitor's accuracy row ``monitor_duty`` has not been judged. One run of the monitor bench with the
eleven levels from 45 to 55 % costs about 6 CPU-hours, because every step of the 2 GHz transient evaluates
the string's 252 selection transistors, so the 60 runs of the row cannot run in CI. Without mismatch, one
level (45 and 55 %) reads within 0.40 points at tt, ss_hot and ff_cold. The detector's own pulse-width
mismatch reaches −1.73 to +1.31 points over 20 samples at ss_hot (scratch transients of the detector at
2 GHz), so the row is unmet as the detector stands. The Duty-cycle monitor note has the error budget.

Logic flow
----------

The logic goes through the kit's stock OpenROAD flow by ``flow/flow.tcl``, which the ``flow`` bench runs.
The final timing loads one Liberty corner at a time, slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C),
with a 5 % early and late derate, and the power comes from the typical Liberty at 150 MHz with 0.2
transitions a reference cycle on every input but the clock. The Logic flow note gives the constraints and
settings.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cells after synthesis
     - 9,239, of which 1,173 flip-flops
   * - utilisation
     - 45 %
   * - setup and hold slack, slow corner
     - see ``flow_setup_slow`` and ``flow_hold_slow``
   * - setup and hold slack, fast corner
     - see ``flow_setup_fast`` and ``flow_hold_fast``
   * - routed power at typical
     - see ``logic_power``

Power
-----

The table gives the supply power of each block at tt from its own bench, and the loop's total from the
ten-cycle transistor run, which holds every loop block, the duty detector on the monitor taps and the
comparator's bias.

.. list-table::
   :header-rows: 1

   * - Block
     - Power at tt
     - Run and source
   * - whole loop in transistors, with the duty detector and the comparator's bias
     - 9.60 mW
     - ``loop`` bench, ten-cycle run, divider and buffer extracted (row ``power``)
   * - oscillator, 3.29 mA of tail current
     - 3.95 mW
     - ``vco`` bench, schematic oscillator with the divider's extraction on the tank
   * - core-clock buffer with 100 fF a phase
     - 2.61 mW
     - ``clkbuf`` bench of ``signoff/clkbuf.toml``, extracted
   * - CML divider at 4 GHz
     - 1.15 mW
     - ``div2`` bench of ``signoff/div2_cml.toml``, extracted
   * - phase detector and pump
     - 1.63 mW
     - ``pfd_cp`` bench, schematic
   * - bias
     - 0.69 mW
     - ``bias`` bench, schematic, with every output into a copy of its receiver
   * - prescaler at 2.25 GHz
     - 0.38 mW
     - ``fmon`` bench, schematic
   * - reference string
     - 0.12 mW
     - operating point of the string alone, schematic, not in the loop's figure
   * - comparator's pre-amplifier
     - 0.02 mW besides its 50 µA bias
     - the comparator's design note, schematic, not in the loop's figure
   * - logic, routed
     - 23.73 mW
     - ``flow`` bench, typical Liberty at 150 MHz, 0.2 transitions a cycle on the inputs (row ``logic_power``)
   * - loop and logic
     - 33.33 mW
     - goal ``whole_power_mw``, unmet against 24 mW

The block benches run each block at its own bench's conditions, so their sum differs from the loop's
figure. The logic's power is mostly the clock: 9.2 mW in the flip-flops' clock pins, with every input held,
and the tree.

Jitter and phase noise
----------------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter
and the phase noise are estimates. The model bench builds them in ``noise.py`` from ``.noise`` runs of
each source at the loop's bias point, the oscillator's impulse sensitivity from 20 charge kicks in one
transient, and each source's transfer through the loop at the worst gain that calibration leaves (Icp·Kvco
at 1.340 of its design value at tt). The deterministic part comes from the model's noiseless time-domain
run with the modulator co-simulated. The table gives each source's integrated jitter from 10 kHz to
30 MHz at the ratio 13 + 1/3 and tt, from the model bench in the sign-off run of commit 349bde2. That run's
search locked in band 2 at 0.42 V (see Open items), and the sources were read there.

.. list-table::
   :header-rows: 1

   * - Source
     - Jitter (ps rms)
   * - filter resistors
     - 0.223
   * - pump current
     - 0.201
   * - reference
     - 0.160
   * - pump offset pair
     - 0.139
   * - oscillator (pair, tail and tank)
     - 0.138
   * - varactor gate resistors, high section
     - 0.054
   * - varactor gate resistors, low section
     - 0.052
   * - varactor gate tap divider
     - 0.028
   * - tail filter
     - 0.023
   * - bias
     - 0.007
   * - bias reference
     - 0.003
   * - random, root sum of squares
     - 0.402
   * - deterministic, modulator and spurs (model run, band 4)
     - 0.309
   * - in all (row ``jitter``)
     - 0.506

The oscillator's own phase noise at 1 MHz from 4.04 GHz is −113.0 dBc/Hz from its pair, tail and tank,
−120.5 and −120.9 dBc/Hz from the gate resistors of its two varactor sections, −126.4 dBc/Hz from the gate
tap divider and −127.7 dBc/Hz from the tail filter, −111.5 dBc/Hz in all (stretch row ``vco_pn``). The
reference spur on vtune is 81.3 µV at 150 MHz, −76.0 dBc at the oscillator and −82.0 dBc at the core clock
(stretch row ``ref_spur``). The plot comes from ``make phase-noise``, a run of the model bench at tt outside
CI before the buffer's last change, with the search in band 4. It shows each random source's phase noise at
the core clock in closed loop, without the modulator's quantisation.

.. image:: phase_noise_tt.png
   :alt: Closed-loop phase noise of the core clock by source at tt

At the ratios 12.94 and 13.67 the MASH 1-1 idles in tones, and the model's noiseless run shows about 4 ps of
deterministic jitter at tt. That sets the unmet row ``jitter_ratios`` (see Open items).

Plots
-----

The tuning curves come from ``make tuning`` (the ``vco`` bench at 12 tune points a band at tt, schematic
oscillator with the divider's extraction on the tank), run before this issue on the same oscillator and
divider. The lock from reset comes from ``make loop`` run on the blocks as they now stand (the model at tt,
logic co-simulated, lock in 6.76 µs), with the band and the sequencer's state against time.

.. image:: tuning_tt.png
   :alt: Oscillator frequency against vtune for the eight bands at tt

.. image:: lock_tt.png
   :alt: Lock from reset at tt, vtune, band and state against time

Blocks
------

Transistor counts are the MOS instance lines of each subcircuit and its children, with an m factor counted
once. The figures are from each block's own bench at tt on its schematic, where a run of the present
circuit has left a log.

.. list-table::
   :header-rows: 1

   * - Block
     - Transistors
     - Sizes
     - Figures at tt (bench)
   * - Bias (``bias``)
     - 97
     - beta multiplier with K = 4 and a 2 µm by 2 µm NMOS unit, output reference forced across rppd near
       the NMOS zero-temperature-coefficient point, pump reference across two rppd of R1's 2 µm width,
       class-AB vset buffer
     - ready 0.330 µs after en, ib_vco 55.7 µA, ib_div 50.3 µA, ib_buf 51.1 µA, ib_cp 50.2 µA, ib_vco moves
       ±0.29 % from −40 to 125 °C, vset 0.303, 0.572 and 0.851 V, the filter node under hold settles to
       5 mV within 0.51 µs of each preset step, 0.63 mW on and 10 nW off (``bias``)
   * - Oscillator (``vco``)
     - 21
     - NMOS pair wn = 100 µm, PMOS pair 200 µm, varactor wvar = 364 µm per side in two staggered
       sections of L = 0.22 µm, tail mirror 64 to 1 from ib_vco, bank unit cap_cmim of 5.36 µm by 6.7 µm in
       steps of 1, 2 and 4, coil 1.5 nH with Q = 10
     - band 0 at 0.85 V runs at 3.692 GHz and band 7 at 0.30 V at 4.325 GHz, peak swing 0.50 to 0.54 V
       over the 56 points, with the divider's extraction as the tank's load (``vco``). After a calibration
       at one temperature end, at least 2.25 % of tuning room is left past the spread at the other
       (``drift``).
   * - CML divide-by-two (``div2_cml``)
     - 15 (89 fingers drawn)
     - two latches with rppd loads of about 950 Ω, tails of 80 µm by 0.5 µm at 12 times the bias diode,
       clock coupled through 120 fF cap_cmim and rebiased, drawn in 2396.1 µm² with 122.4 fF of wiring
     - halves up to 6.0 GHz (the top of its sweep) at every corner from 0.25 V of swing, loaded by the
       buffer (``div2`` bench of ``signoff/div2_cml.toml``, extracted)
   * - Core-clock buffer (``clkbuf``)
     - 32 (70 fingers drawn)
     - CML pre-amplifier with a 0.5 mA tail and 1.2 kΩ loads, AC-coupled slicers biased through 10.9 kΩ from
       their own phase's output and joined by a weak latch, stages and 19 µm drivers for 100 fF a phase with
       a cross-coupled pair between the phases, drawn in 2602.2 µm² with 129.4 fF of wiring
     - worst duty cycle 0.47 points from 50 % over 20 samples at tt, 2.59 to 2.62 mW with its loads
       (``clkbuf`` bench of ``signoff/clkbuf.toml``, extracted)
   * - Multi-modulus divider (``mmd``)
     - 92
     - three TSPC divide-by-2/3 cells for ratios 8 to 15, output retimed by the core clock, p held while
       div_clk is high
     -
   * - Phase-frequency detector (``pfd``)
     - 38
     - two dynamic flops, reset delay of two inverters at L = 0.18 µm
     -
   * - Charge pump (``cp``)
     - 51
     - binary sinks of 6 µm by 1 µm units (12.5 µA each), source of 40 µm by 0.3 µm trimmed by a replica
       amplifier, 8 pF replica node, preset gates to vset
     -
   * - Loop filter (``lpf3``)
     - 0
     - R1 5.67 kΩ, C1 60 pF (eight cap_cmim), C2 0.3 pF, R3 1.96 kΩ, C3 4.0 pF
     -
   * - Monitor prescaler (``fmon_div``)
     - 64
     - four TSPC flops with self-correcting feedback, clock buffer with a 1.6 µm and 0.8 µm input
     -
   * - Duty detector (``duty_det``)
     - 20
     - an inverter of 0.69 µm and 1.29 µm on each tap, a clocked inverter per phase selected by sel, a stage
       and a driver of 2.14 µm and 3.55 µm, three rppd and cap_cmim sections of 50 kΩ and 15 fF
     - 3.96 fF on each tap whatever sel is; average within 0.23 points of the duty cycle at 45 % without
       mismatch (scratch transient of the detector at 2 GHz, schematic)
   * - Comparator (``comp``)
     - 54
     - transmission-gate crossbar of 1 µm switches, pre-amplifier of a 12 µm by 0.3 µm NMOS pair at 10 µA
       with 40 kΩ loads and a second stage, StrongARM latch, output latch, output selection by swap
     - offset after the swap within ±0.04 mV over 5 samples, decision in 0.57 ns for a quarter step
       (``comp`` bench, schematic)
   * - Reference string (``rstring``)
     - 276
     - 63 rppd units of 38.6 Ω (22 µm by 3 µm) between two ends of 126 units, a binary tree of 63
       transmission-gate selections, code buffers
     - 98.6 µA through the string, taps within ±0.006 steps of their place without mismatch (operating
       point of the string alone, schematic)
   * - Logic (``sscg_logic``)
     - standard cells
     - every module under one top, through the kit's stock OpenROAD flow (see Logic flow)
     -

Drawn cells
-----------

The CML divider and the core-clock buffer are drawn from the kit's PCells. Both pass DRC in the kit's
KLayout deck and LVS by Magic and netgen in their own configurations, ``signoff/div2_cml.toml`` and
``signoff/clkbuf.toml``. The Drawn cells note describes their placement, the extraction and the finger
merge.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Wiring capacitance
   * - ``div2_cml``
     - 2396.1 µm²
     - 122.4 fF
   * - ``clkbuf``
     - 2602.2 µm²
     - 129.4 fF

.. image:: div2_cml_layout.png
   :alt: Layout of the CML divide-by-two

.. image:: clkbuf_layout.png
   :alt: Layout of the core-clock buffer

Open items
----------

Every item below stands in ``signoff/pending`` with its reason, and sign-off prints it as open. None is
signed off.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Item
     - Best figure
     - State
   * - ``whole_power_mw`` (goal), loop and logic power
     - 33.33 mW against 24
     - The routed logic draws 23.73 mW, most of it in the 1,173 flip-flops' clock pins and the clock tree.
       Gating the clock of the idle blocks is not built.
   * - ``monitor_duty``, monitor reading error
     - 0.40 points without mismatch, one level
     - Not run in CI, because one run of the monitor bench costs about 6 CPU-hours. The detector's own
       pulse-width mismatch reaches 1.73 points at ss_hot, so the row is unmet as the detector stands.
   * - ``jitter_ratios``, jitter at 12.94 and 13.67
     - 4.08, 4.98 and 4.00 ps against 3.5
     - The MASH 1-1 idles in tones at fractions near an integer. Three attempts are recorded in the noise
       failure note.
   * - ``kvco_min`` and ``kvco_spread``, local oscillator gain
     - 434.1 and 433.5 MHz/V against 440, 25.86 % against 25
     - Three attempts are recorded in the oscillator failure note. Larger varactor coupling capacitors met
       both rows but slowed the model's lock, so the logic bench failed, and they were taken back. The low
       slope lies in band 0 below every frequency the loop locks to.
   * - buffer duty cycle against n/p skew
     - 2.0 points from fs to sf
     - The slicers now take their bias from the clock outputs, which cut the mismatch at ss_hot from 1.03 to
       0.57 points and moved more of the n/p dependence into the drivers. Review finding R15 is partly met.
   * - band choice of the model at tt
     - band 2 where band 4 lies nearest
     - Band 4 reads within about one count of the target at 0.57 V, and the buffer's new extraction tips the
       search's first decision. Every model row holds.
   * - analog top
     - not simulated whole
     - The ten-cycle transistor run holds the loop top, the detector and the comparator's bias, and leaves out
       the string and the comparator, whose standing power (0.12 and 0.08 mW at tt) is not in ``power``.
   * - noise budget
     - estimates
     - The pump's offset pair adds 0.17 ps at offset 0, the tail filter's term may read about 4 dB low, and
       the oscillator's noise is characterised in one band and reused at the other ratios.
   * - preset buffer at enable with hold low
     - about 1 µs of ringing
     - The sequencer closes hold before this can matter, and no bench judges it.
   * - model against transistors
     - 1.73, 2.30 and 4.12 % against 20
     - The phase-step comparison holds the fitted oscillator and dividers in both runs.
   * - run time
     - 172.9 core-minutes, 40.0 minutes
     - See the Run time note. The loop, model, oscillator, window, block and flow benches run over their
       shares of the budget.

Other limits you should know:

- Only the divider and the buffer are drawn. The other circuits are simulated as schematics with
  estimated wire loads, and there is no top-level layout. The divider's two tank inputs lie about 67 µm
  apart, so the top level must route the tank to both with equal lines.
- The logic's power assumes 0.2 transitions a reference cycle on every input but the clock. At the real
  rates of fm (3.33 a cycle) and div_clk (2) the routed logic draws 23.99 mW.
