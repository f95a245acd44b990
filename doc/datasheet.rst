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

The IP consists of the analog loop top (``analog/pll.spice``) and the logic top (``rtl/sscg_logic.sv``).
The logic drives every control input of the loop top and reads ready, div_clk and the prescaler state
back. ref_clk feeds both.

Loop top
~~~~~~~~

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
   * - mon_p, mon_n
     - out
     - 2
     - monitor taps of both phases, mon_p clocks the prescaler and mon_n carries an equal load
   * - vtune
     - out
     - 1
     - oscillator tune node, for observation
   * - fm3..fm0
     - out
     - 4
     - prescaler state, Johnson code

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
     - monitor comparator, read in ``STATUS.COMPARATOR``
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
     - duty monitor controls, held at 0, 0, 32 and 0 until the duty search is added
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
     - 0x0000_0000
     - PPM [31:0], signed
   * - 0x34
     - MONITOR
     - read-write, [23:16] read-only
     - 0x0000_000D
     - WINDOW [4:0] (a write restarts the window), LOCK_DIFFERENCE [23:16], signed
   * - 0x38
     - DUTY_CONTROL
     - reserved
     - 0x0000_0000
     - reads 0, ignores writes
   * - 0x3C
     - DUTY_RESULT
     - reserved
     - 0x0000_0000
     - reads 0, ignores writes

Performance
-----------

Every figure comes from the sign-off run of commit 2d2d67a in a clean clone (``.ci/run``), from the bench
that the row names. The divider's and buffer's figures, and every figure of a bench that holds them, come
from their merged extraction. A dash marks a corner at which the row is not judged. Rows marked stretch are
printed and gate nothing. That run ended in SIGNOFF OPEN, and every row that it failed is listed in
``signoff/pending`` with its reason.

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
     - 0.9092
     - —
     - —
     - ``clkbuf`` bench of ``signoff/clkbuf.toml``
     - extracted buffer
   * - ``buf_duty_corners`` buffer duty error at the extreme corners (points)
     - ≤ 1.0
     - —
     - 1.034
     - 0.9124
     - ``clkbuf`` bench of ``signoff/clkbuf.toml``
     - extracted buffer, unmet at ss_hot
   * - ``duty_low`` least duty cycle, 20 samples (%)
     - ≥ 48
     - 48.78
     - 48.86
     - 48.81
     - ``duty`` bench
     - extracted divider and buffer
   * - ``duty_high`` greatest duty cycle, 20 samples (%)
     - ≤ 52
     - 50.93
     - 51.41
     - 50.53
     - ``duty`` bench
     - extracted divider and buffer
   * - ``phase_skew`` (stretch) worst skew, 20 samples (ps)
     - ≤ 5
     - 4.212
     - 5.428
     - 3.34
     - ``duty`` bench
     - extracted divider and buffer, unmet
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
     - 9.543
     - —
     - —
     - ``loop`` bench, ten-cycle run
     - every block in transistors, divider and buffer extracted
   * - ``loop_lock_tt`` frequency error (ppm)
     - ≤ 100
     - -3.538
     - —
     - —
     - ``loop`` bench, settling run
     - model deck on the extracted blocks' fits, with transistor bias, detector, pump and filter
   * - ``loop_lock`` frequency error (ppm)
     - ≤ 100
     - -3.538
     - 0.858
     - 1.03
     - ``loop`` bench, settling run
     - model deck on the extracted blocks' fits, with transistor bias, detector, pump and filter
   * - ``loop_vtune`` tune voltage at lock (V)
     - 0.30–0.85
     - 0.5511
     - 0.5265
     - 0.54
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
     - 1.435
     - 2.298
     - 3.838
     - ``loop`` bench, settling run against the model's run
     - model
   * - ``lock_time`` reset to 100 ppm, band search included (µs)
     - ≤ 10
     - 6.82
     - 6.88
     - 6.227
     - ``model`` bench
     - model
   * - ``spread_depth`` down-spread depth (%)
     - 0.45–0.55
     - 0.5009
     - 0.5011
     - 0.5009
     - ``model`` bench
     - model
   * - ``spread_rate`` spreading rate (kHz)
     - 31–33
     - 31.96
     - 31.95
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
     - -3.582
     - -4.169
     - -3.19
     - ``model`` bench
     - model
   * - ``spread_top`` spreading triangle's top against the word (ppm)
     - −1000 to 1000
     - 7.184
     - 8.374
     - 7.087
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
     - 0.4917
     - 1.011
     - 0.4429
     - ``model`` bench
     - model, estimate
   * - ``jitter_ratios`` worst jitter of ratios 12.94, 13.33, 13.67 (ps rms)
     - ≤ 3.5
     - 4.046
     - 4.775
     - 3.786
     - ``model`` bench
     - model, estimate
   * - ``ref_spur`` (stretch) reference spur (dBc)
     - ≤ −45
     - -80.52
     - -78.08
     - -81.87
     - ``model`` bench
     - model
   * - ``vco_pn`` (stretch) phase noise at 1 MHz from 4 GHz (dBc/Hz)
     - ≤ −108
     - -108.8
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
     - 132.0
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
     - CML pre-amplifier with a 0.5 mA tail and 1.2 kΩ loads, AC-coupled slicers self-biased through
       21 kΩ and joined by a weak latch, stages and 19 µm drivers for 100 fF a phase with a cross-coupled
       pair between the phases, drawn in 2602.2 µm² with 127.7 fF of wiring
     - worst duty cycle 0.91 points from 50 % over 20 samples at tt, 2.74 to 2.77 mW with its loads (``clkbuf`` bench of
       ``signoff/clkbuf.toml``, extracted)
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
   * - Logic (``sscg_logic``)
     - synthesised later
     - every module under one top, elaborated in Yosys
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
     - 127.7 fF

.. image:: div2_cml_layout.png
   :alt: Layout of the CML divide-by-two

.. image:: clkbuf_layout.png
   :alt: Layout of the core-clock buffer

Known limitations
-----------------

- The jitter at the ends of the ratio range misses 3.5 ps (``jitter_ratios``: 4.05, 4.78 and 3.79 ps at
  tt, ss_hot and ff_cold). At 12.94 and 13.67 the MASH 1-1 idles in tones, about 4 ps of deterministic
  jitter in the model's time-domain run, while the random part is 0.4 to 0.6 ps. At 13.33 the jitter is
  0.44 to 1.01 ps, the most at ss_hot, where the model's run also shows 0.86 ps of deterministic jitter.
- With the divider's extraction as the tank's load, the local tuning gain falls to 434.1 MHz/V at
  ss_hot and 433.5 MHz/V at ff_cold (``kvco_min``, 440 MHz/V), and its spread from the band mean
  reaches 25.86 % at ss_hot (``kvco_spread``, 25 %).
- The duty-cycle monitor is not built. The detector, comparator, R-string and duty search are missing, so
  the ``monitor_duty`` row has no figure, mon_sel, mon_swap, mon_code and cmp_clk are held, and
  DUTY_CONTROL and DUTY_RESULT are reserved.
- The logic has not been through the OpenROAD flow, so its slack, route and power rows (``flow_*``,
  ``logic_power`` and the whole-power goal) have no figure.
- Only the divider and the buffer are drawn. The oscillator, the multi-modulus divider, the detector, pump,
  filter, bias and prescaler are simulated as schematics, and there is no top-level layout. The divider's
  two tank inputs lie about 67 µm apart, so the top level must route the tank to both with equal lines.
- The buffer's duty cycle still moves with n/p skew, by 1.29 points from fs to sf (49.35 to 50.64 %,
  nominal, extracted), because its slicers rest at their own trip point (see the Core-clock duty cycle note).
- The buffer misses its own duty bar at ss_hot on 2 of 20 samples (1.03 points against 1.0, row
  ``buf_duty_corners`` of ``signoff/clkbuf.toml``). The locked row at tt passes.
- The step comparison of the model with the transistors holds the fitted oscillator and dividers in both
  runs. It reads 1.44, 2.30 and 3.84 % at tt, ss_hot and ff_cold against 20 %.
- The stretch row ``phase_skew`` is unmet (5.43 ps at ss_hot against 5 ps).
- One of the four planted faults (the fault in a monitor circuit) is not built.
