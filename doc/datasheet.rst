motive-spread datasheet
=======================

motive-spread generates a 2 GHz core clock in two phases from a 150 MHz reference on IHP SG13G2 at 1.2 V.
A pn-complementary LC oscillator at 4 GHz is divided by two in CML and buffered to CMOS. A type-II
third-order charge-pump loop of 1.5 MHz bandwidth locks it at the fractional ratio 13 + 1/3 through a
multi-modulus divider, whose word a MASH 1-1 modulator sets every reference cycle. The same modulator
spreads the clock 0.5 % down at 32 kHz when you ask for it. A current DAC beside the charge pump cancels the
modulator's phase error in the same reference cycle: the logic gives it the step of the modulator's second
accumulator as a 5-bit word, and the divider gives it a pulse of four core-clock periods.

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
extracted netlist (capacitance only, parallel fingers merged, see the Drawn cells note). That netlist
carries the kit's ``pre_layout=1``, which gives the slower of the two gate readings. The tool's own
``pre_layout=0`` reading is printed beside it as a stretch row. The other circuits are schematics,
simulated with the junction areas that the kit's device models compute and estimated wire loads. The
loop-level figures are from the fitted model, with the whole logic co-simulated, or from the loop bench's
two-run form. That form consists of ten reference cycles with every block in transistors, the cancelling
DAC among them, started in lock and repeated on the fitted blocks, and a settling run in the model's deck
with the bias, detector, pump and filter in transistors beside the fitted DAC. Every figure names its bench and says which of these it comes from.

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
   * - qnc4..qnc0
     - in
     - 5
     - cancelling word, two's complement from −15 to +15, latched by the DAC when the divider's pulse starts
   * - qnc_en
     - in
     - 1
     - high lets the cancelling DAC put its charge into the filter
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
   * - mon_pol
     - in
     - 1
     - detector polarity, low straight, high inverted (the average is 1 − D)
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
   * - mon_sel, mon_pol, mon_swap, mon_code, cmp_clk
     - out
     - 1, 1, 1, 6, 1
     - duty monitor controls, at 0, 0, 0, 32 and 0 while no reading runs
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
   * - qnc
     - out
     - 5
     - cancelling word, two's complement from −15 to +15 in 1/16 of a core-clock period, launched on the
       falling reference edge after the p of the same divide value and held until the next one
   * - qnc_en
     - out
     - 1
     - cancelling DAC enable, ``CONTROL.QNC`` through a flop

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
     - Model at tt (µs)
   * - 0
     - OFF
     - bias off
     - 1 cycle
     - —
   * - 1
     - BIAS
     - bias on, wait for ready
     - ready's delay plus 3 cycles, FAULT after 150 cycles (1.0 µs)
     - 0.387
   * - 2
     - VCO
     - hold at 0.57 V, the oscillator starts and C1 charges
     - 135 cycles (0.90 µs)
     - 0.893
   * - 3
     - CAL
     - band search, then the gain and reach counts that set the pump code
     - 562 cycles (3.75 µs)
     - 3.747
   * - 4
     - SETTLE
     - hold at 0.57 V with the calibrated band and code
     - 135 cycles (0.90 µs)
     - 0.907
   * - 5
     - CLOSE
     - hold released, wait for the lock detector
     - settling plus one clean run of 256 cycles, FAULT after 1200 cycles (8.0 µs)
     - 1.933
   * - 6
     - LOCK
     - lock follows the detector
     - until ``CONTROL.SPREAD`` is set
     - —
   * - 7
     - SPREAD
     - the triangle runs on the word
     - until spreading is cleared and the word is back at the top
     - —
   * - 8
     - FAULT
     - cal_err high, hold at 0.57 V, cause in ``STATUS.CAUSE``
     - until a recalibration request or ENABLE is cleared
     - —

Keep ENABLE low for at least 15 µs before you set it again. The oscillator's tail filter is bypassed only from a
timer that needs that long to reset, and an earlier enable runs the calibration while the tail current is still
settling.

Hold is released 833 cycles (5.55 µs) plus the BIAS time after reset. The lock-time row measures the
whole sequence, to within 100 ppm of the target, in the model. Recalibration never starts by itself. You
must not request it while the cores run on the clock, because it opens the loop.

The last column gives the time that the model bench's run from reset at tt spent in each state in the CI
run of ce5ac40 (fitted blocks, logic co-simulated). That run came within 100 ppm of the target 7.027 µs
after reset (row ``lock_time``), before the lock detector's clean run ended CLOSE.

Register map
------------

Registers are 32 bits at word addresses, with no wait state and no error response. Unused bits read 0.
Read data follows the address combinationally while psel is high and pwrite low. The read mux is timed as a
two-cycle path from psel, pwrite and paddr, so you must hold them from the setup cycle through the access
cycle and take prdata at the end of the access cycle, as an APB master does.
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
     - 0x0000_8431
     - ENABLE [0], RECAL [1] (write 1, reads 0), SPREAD [2], MANUAL [3], DITHER [4], QNC [5],
       MANUAL_BAND [10:8], MANUAL_ICP [15:12]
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
     - PPM [31:0], signed, 0x8000_0000 while no valid window is held or the prescaler is stopped or
       outside its Johnson sequence
   * - 0x34
     - MONITOR
     - read-write, [23:16] read-only
     - 0x0000_000D
     - WINDOW [4:0] (a write restarts the window), LOCK_DIFFERENCE [23:16], signed
   * - 0x38
     - DUTY_CONTROL
     - read-write, bit 0 reads 0
     - 0x2806_0A20
     - START [0] (write 1), STEP_BITS [3:1], SETTLE_STEP [7:4], SETTLE_PHASE [15:8], SETTLE_SWAP [19:16],
       SETTLE_POL [31:24]
   * - 0x3C
     - DUTY_RESULT
     - read-only
     - 0x0000_0000
     - DUTY_P [7:0], DUTY_N [15:8], two's complement, D = 50 % + 5 % × value / 63; BUSY [16], VALID [17]

Performance
-----------

Every figure comes from the clean-clone CI run of commit fd219bc (``.ci/run``), from the bench that the row
names. The divider's and buffer's figures, and every figure of a bench that holds them, come from their
merged extraction at ``pre_layout=1`` unless the row says otherwise. A dash marks a corner at which the row
is not judged, ≥ 6.0 marks a divider that halves the top of its bench's sweep, and a row of mismatch
samples gives the worst sample at each corner. Rows marked stretch are
printed and gate nothing. That run ended in SIGNOFF PASS for the two drawn cells' configurations and in
SIGNOFF OPEN for ``signoff/sscg.toml``. The rows ``monitor_duty``, ``chop_residual`` and ``loop_oscillator``
failed, and each is listed in ``signoff/pending`` with its reason (see Open items). All three deliberate
faults were caught. The figures of the benches that hold neither the pump, the filter nor a fitted block are
the same as in the runs since edf67d3.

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
     - 3.647
     - 3.671
     - 3.604
     - ``vco`` bench
     - schematic oscillator, extracted divider
   * - ``osc_high`` highest frequency (GHz)
     - ≥ 4.10
     - 4.284
     - 4.35
     - 4.188
     - ``vco`` bench
     - schematic oscillator, extracted divider
   * - ``band_overlap`` least band overlap (MHz)
     - ≥ 1
     - 305.7
     - 294.6
     - 309
     - ``vco`` bench
     - schematic oscillator, extracted divider
   * - ``osc_fine`` least fine range (%)
     - ≥ 6
     - 8.808
     - 8.594
     - 8.868
     - ``vco`` bench
     - schematic oscillator, extracted divider
   * - ``tail_current`` oscillator tail (mA)
     - ≤ 4.0
     - 2.522
     - 2.424
     - 2.651
     - ``vco`` bench
     - schematic oscillator, extracted divider
   * - ``tail_margin`` tail's Vsd above its Vsd,sat (mV)
     - ≥ 30
     - 181.9
     - 74.18
     - 294
     - ``vco`` bench
     - schematic oscillator, extracted divider
   * - ``kvco_min`` least local Kvco (MHz/V)
     - ≥ 440
     - 486.5
     - 452.6
     - 459.3
     - ``vco`` bench
     - schematic oscillator, extracted divider
   * - ``kvco_spread`` local Kvco from its band mean (%)
     - ≤ 25
     - 22.95
     - 24.49
     - 24.49
     - ``vco`` bench
     - schematic oscillator, extracted divider
   * - ``startup_gain`` start-up loop gain
     - ≥ 3
     - —
     - 3.052
     - —
     - ``vco_startup`` bench
     - schematic oscillator, extracted divider
   * - ``drift_room`` tuning room after −40 ↔ 125 °C (%)
     - ≥ 0.1
     - 2.405
     - 2.011
     - 1.053
     - ``drift`` bench
     - schematic oscillator, extracted divider
   * - ``window_grid`` window grid points
     - ≥ 16
     - 16
     - 16
     - 16
     - ``window`` bench
     - schematic oscillator, extracted divider
   * - ``window_lines`` window lines against the committed point (%)
     - ≤ 1
     - 0.66
     - 0.55
     - 0.62
     - ``window`` bench
     - schematic oscillator, extracted divider
   * - ``window_disagree`` (stretch) window disagreements
     - ≤ 0
     - 0
     - 0
     - 0
     - ``window`` bench
     - schematic oscillator, extracted divider
   * - ``div2_fmax`` highest frequency the drawn divider halves (GHz)
     - ≥ 4.6
     - ≥ 6.0
     - 4.8
     - ≥ 6.0
     - ``div2`` bench, ``signoff/div2_cml.toml``
     - extracted divider and buffer, pre_layout=1
   * - ``div2_fmax_tool`` (stretch) the same on the tool's reading (GHz)
     - ≥ 4.6
     - ≥ 6.0
     - ≥ 6.0
     - ≥ 6.0
     - ``div2`` bench, ``signoff/div2_cml.toml``
     - extracted divider and buffer, pre_layout=0
   * - ``buf_duty`` buffer's worst duty error, 20 samples (points)
     - ≤ 1
     - 0.5903
     - —
     - —
     - ``clkbuf`` bench, ``signoff/clkbuf.toml``
     - extracted buffer, pre_layout=1
   * - ``buf_duty_corners`` the same at the extreme corners (points)
     - ≤ 1
     - —
     - 0.7687
     - 0.4947
     - ``clkbuf`` bench, ``signoff/clkbuf.toml``
     - extracted buffer, pre_layout=1
   * - ``buf_duty_tool`` (stretch) the same on the tool's reading (points)
     - ≤ 1
     - 0.665
     - 1.012
     - 0.5072
     - ``clkbuf`` bench, ``signoff/clkbuf.toml``
     - extracted buffer, pre_layout=0, missed at ss_hot
   * - ``duty_low`` least duty cycle, 20 samples (%)
     - ≥ 48
     - 49.41
     - 49.18
     - 49.45
     - ``duty`` bench
     - extracted divider and buffer
   * - ``duty_high`` greatest duty cycle, 20 samples (%)
     - ≤ 52
     - 50.21
     - 49.91
     - 50.26
     - ``duty`` bench
     - extracted divider and buffer
   * - ``phase_skew`` (stretch) worst phase skew, 20 samples (ps)
     - ≤ 5
     - 5.119
     - 6.034
     - 4.115
     - ``duty`` bench
     - extracted divider and buffer, missed at tt and ss_hot
   * - ``pump_current`` pump current at code 8 (µA)
     - 95–105
     - 99.39
     - —
     - —
     - ``pfd_cp`` bench
     - schematic
   * - ``pump_mismatch`` pump up/down mismatch (%)
     - ≤ 2
     - 0.7307
     - 0.914
     - 0.6271
     - ``pfd_cp`` bench
     - schematic
   * - ``icp_r1_drift`` Icp·R1 drift over temperature (%)
     - ≤ 3
     - 0.207
     - 0.05813
     - 0.5831
     - ``pfd_cp`` bench
     - schematic
   * - ``pfd_reset`` detector reset pulse (ps)
     - ≥ 120
     - 362.4
     - 508.2
     - 260.7
     - ``pfd_cp`` bench
     - schematic
   * - ``pump_source_margin_low`` source above saturation, code 15 at 0.30 V (mV)
     - ≥ 50
     - 343.8
     - 258.4
     - 434.6
     - ``pfd_cp`` bench
     - schematic
   * - ``pump_source_margin_high`` source above saturation, code 15 at 0.85 V (mV)
     - ≥ 50
     - 155.1
     - 64.66
     - 238.4
     - ``pfd_cp`` bench
     - schematic
   * - ``pump_sink_margin_low`` sinks above saturation, code 15 at 0.30 V (mV)
     - ≥ 50
     - 110.6
     - 61.57
     - 139.3
     - ``pfd_cp`` bench
     - schematic
   * - ``pump_sink_margin_high`` sinks above saturation, code 15 at 0.85 V (mV)
     - ≥ 50
     - 350.8
     - 260.4
     - 437.8
     - ``pfd_cp`` bench
     - schematic
   * - ``qnc_gain`` cancelling DAC's step against Icp·T/16, 20 samples (%)
     - ≤ 5
     - 4.231
     - 4.367
     - 4.592
     - ``qnc`` bench
     - schematic, cp_out held
   * - ``qnc_halves`` its positive against its negative words, 20 samples (%)
     - ≤ 2
     - 1.823
     - 1.843
     - 1.818
     - ``qnc`` bench
     - schematic, cp_out held
   * - ``qnc_pulse`` cancelling pulse against four core periods (ps)
     - ≤ 25
     - 2.244
     - 7.417
     - 3.461
     - ``mmd`` bench
     - schematic
   * - ``qnc_pulses`` cancelling pulses checked over every divide value
     - ≥ 12
     - 18
     - 18
     - 19
     - ``mmd`` bench
     - schematic
   * - ``vset_ripple`` vset ripple with the pump open (mV)
     - ≤ 5
     - 0.03946
     - 0.09741
     - 0.1621
     - ``bias`` bench
     - schematic
   * - ``bias_startup`` bias starts that end ready
     - ≥ 1
     - 1
     - 1
     - 1
     - ``bias`` bench
     - schematic
   * - ``bias_start_vset`` vset from its settled level at a start's end (mV)
     - ≤ 5
     - 0.2683
     - 0.4992
     - 0.3656
     - ``bias`` bench
     - schematic
   * - ``bias_start_current`` output currents from settled at a start's end (%)
     - ≤ 1
     - 0.0007788
     - 0.0006403
     - 0.001309
     - ``bias`` bench
     - schematic
   * - ``bias_ready_time`` enable to ready (µs)
     - ≤ 0.98
     - 0.3891
     - 0.4298
     - 0.3423
     - ``bias`` bench
     - schematic
   * - ``bias_ready_margin`` ready after the currents settle (µs)
     - ≥ 0
     - 0.106
     - 0.089
     - 0.092
     - ``bias`` bench
     - schematic
   * - ``fmon_start`` prescaler start states
     - ≥ 16
     - 16
     - 16
     - 16
     - ``fmon`` bench
     - schematic
   * - ``fmon_reach`` prescaler starts reaching the sequence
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
   * - ``fmon_clock`` prescaler bench clock (GHz)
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
   * - ``fmon_cin`` prescaler clock input load (fF)
     - ≤ 8
     - 4.936
     - 4.618
     - 5.413
     - ``fmon`` bench
     - schematic
   * - ``comp_swap`` comparator offset left after the swap, 5 samples (mV)
     - ±0.5
     - −0.09748
     - —
     - —
     - ``comp`` bench
     - schematic
   * - ``loop_count`` divider counts wrong, ten cycles
     - ≤ 0
     - 0
     - 0
     - 0
     - ``loop`` bench, ten-cycle run
     - every block in transistors, divider and buffer extracted
   * - ``loop_periods`` divider periods checked, ten cycles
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
   * - ``power`` whole loop power (mW)
     - ≤ 24
     - 10.1
     - —
     - —
     - ``loop`` bench, ten-cycle run
     - every block in transistors, divider and buffer extracted
   * - ``loop_oscillator`` fitted oscillator against transistors, ten cycles (%)
     - ≤ 10
     - 189.9
     - 182.5
     - 37.36
     - ``loop`` bench, ten-cycle run repeated on the fitted blocks
     - transistor run (schematic oscillator, extracted divider and buffer) against the fitted blocks, unmet
   * - ``loop_lock_tt`` frequency error at lock, typical (ppm)
     - ≤ 100
     - 2.27
     - —
     - —
     - ``loop`` bench, settling run
     - model deck: fits of the extracted divider and buffer, transistor bias, detector, pump, filter
   * - ``loop_lock`` frequency error at lock (ppm)
     - ≤ 100
     - 2.27
     - −15.98
     - 17.83
     - ``loop`` bench, settling run
     - model deck: fits of the extracted divider and buffer, transistor bias, detector, pump, filter
   * - ``loop_held`` lock detector held
     - ≥ 1
     - 1
     - 1
     - 1
     - ``loop`` bench, settling run
     - as above, logic co-simulated
   * - ``loop_vtune`` vtune at lock (V)
     - 0.30–0.85
     - 0.5653
     - 0.5853
     - 0.5151
     - ``loop`` bench, settling run
     - as above
   * - ``model_match`` detector-and-pump comparison, phase step (%)
     - ≤ 20
     - 2.31
     - 5.927
     - 13.38
     - ``loop`` bench
     - model against the settling run
   * - ``step_overshoot`` phase-error swing past zero after a 0.5 ns step (%)
     - ≤ 33.6
     - 27.14
     - 25.06
     - 28.84
     - ``step`` bench
     - model fitted to the blocks, divider and buffer extracted
   * - ``lock_time`` lock time from reset (µs)
     - ≤ 10
     - 6.833
     - 7.387
     - 6.453
     - ``model`` bench
     - model fitted to the blocks, divider and buffer extracted
   * - ``spread_depth`` spread depth (%)
     - 0.45–0.55
     - 0.5013
     - 0.5016
     - 0.501
     - ``model`` bench
     - model fitted to the blocks, divider and buffer extracted
   * - ``spread_rate`` spread rate (kHz)
     - 31–33
     - 31.95
     - 31.93
     - 31.96
     - ``model`` bench
     - model fitted to the blocks, divider and buffer extracted
   * - ``spread_lock`` lock drops while spreading
     - ≤ 0
     - 0
     - 0
     - 0
     - ``model`` bench
     - model fitted to the blocks, divider and buffer extracted
   * - ``spread_off`` error after spreading off (ppm)
     - ±100
     - −0.711
     - −1.046
     - 2.071
     - ``model`` bench
     - model fitted to the blocks, divider and buffer extracted
   * - ``spread_top`` spreading triangle's top against the word (ppm)
     - ±1000
     - 9.926
     - 12.26
     - 7.51
     - ``model`` bench
     - model fitted to the blocks, divider and buffer extracted
   * - ``model_cal_err`` cal_err from reset through spreading
     - ≤ 0
     - 0
     - 0
     - 0
     - ``model`` bench
     - model fitted to the blocks, divider and buffer extracted
   * - ``drift_cold_hot`` lock held, calibrated cold, run hot
     - ≥ 1
     - 1
     - 1
     - 1
     - ``model`` bench
     - model fitted to the blocks, divider and buffer extracted
   * - ``drift_hot_cold`` lock held, calibrated hot, run cold
     - ≥ 1
     - 1
     - 1
     - 1
     - ``model`` bench
     - model fitted to the blocks, divider and buffer extracted
   * - ``jitter`` jitter at 13.33, 10 kHz–30 MHz (ps)
     - ≤ 3.5
     - 1.317
     - 1.267
     - 1.306
     - ``model`` bench
     - rtl/mash2.sv's record through the fitted loop, cancellation on, and noise.py estimate
   * - ``jitter_ratios`` worst jitter of 12.94, 13.33, 13.67 (ps)
     - ≤ 3.5
     - 1.317
     - 1.267
     - 1.315
     - ``model`` bench
     - rtl/mash2.sv's record through the fitted loop, cancellation on, and noise.py estimate
   * - ``ref_spur`` (stretch) reference spur (dBc)
     - ≤ −45
     - −74.53
     - −71.75
     - −75.11
     - ``model`` bench
     - noise.py estimate
   * - ``vco_pn`` (stretch) oscillator noise at 1 MHz (dBc/Hz)
     - ≤ −108
     - −110.3
     - —
     - —
     - ``model`` bench
     - noise.py estimate
   * - ``logic_bench`` logic bench failed checks
     - ≤ 0
     - 0
     - —
     - —
     - ``logic`` bench
     - RTL in the model fitted at tt
   * - ``logic_checks`` logic bench checks made
     - ≥ 20
     - 185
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
   * - ``reset_unknowns`` unknown outputs after reset
     - ≤ 0
     - 0
     - —
     - —
     - ``reset`` bench
     - RTL, Icarus
   * - ``reset_outputs`` output bits checked
     - ≥ 1
     - 65
     - —
     - —
     - ``reset`` bench
     - RTL, Icarus
   * - ``flow_setup_slow`` setup slack, slow corner (ns)
     - ≥ 0
     - 0.1931
     - —
     - —
     - ``flow`` bench
     - routed logic, OpenSTA
   * - ``flow_hold_slow`` hold slack, slow corner (ns)
     - ≥ 0
     - 0.175
     - —
     - —
     - ``flow`` bench
     - routed logic, OpenSTA
   * - ``flow_setup_fast`` setup slack, fast corner (ns)
     - ≥ 0
     - 0.2841
     - —
     - —
     - ``flow`` bench
     - routed logic, OpenSTA
   * - ``flow_hold_fast`` hold slack, fast corner (ns)
     - ≥ 0
     - 0.09
     - —
     - —
     - ``flow`` bench
     - routed logic, OpenSTA
   * - ``flow_derate`` derate the timing used (%)
     - ≥ 5
     - 5
     - —
     - —
     - ``flow`` bench
     - routed logic, OpenSTA
   * - ``flow_route`` detailed-route violations
     - ≤ 0
     - 0
     - —
     - —
     - ``flow`` bench
     - routed logic
   * - ``flow_clock_gates`` clock gates in the routed logic
     - ≥ 13
     - 13
     - —
     - —
     - ``flow`` bench
     - routed logic
   * - ``flow_gating_setup_slow`` clock-gating setup slack, slow corner (ns)
     - ≥ 0
     - 1.65
     - —
     - —
     - ``flow`` bench
     - routed logic, OpenSTA
   * - ``flow_gating_hold_slow`` clock-gating hold slack, slow corner (ns)
     - ≥ 0
     - 0.9361
     - —
     - —
     - ``flow`` bench
     - routed logic, OpenSTA
   * - ``flow_gating_setup_fast`` clock-gating setup slack, fast corner (ns)
     - ≥ 0
     - 3.408
     - —
     - —
     - ``flow`` bench
     - routed logic, OpenSTA
   * - ``flow_gating_hold_fast`` clock-gating hold slack, fast corner (ns)
     - ≥ 0
     - 0.3499
     - —
     - —
     - ``flow`` bench
     - routed logic, OpenSTA
   * - check_setup warnings, seven classes at slow and fast (14 rows, see Logic flow)
     - 0
     - 0
     - —
     - —
     - ``flow`` bench
     - routed logic, OpenSTA
   * - ``logic_power`` routed logic power (mW)
     - ≤ 24
     - 12.25
     - —
     - —
     - ``flow`` bench
     - routed logic, typical Liberty, 0.2 transitions a cycle
   * - ``whole_power_mw`` (goal) loop and logic power (mW)
     - ≤ 24
     - 22.35
     - —
     - —
     - ``power`` plus ``logic_power``
     - as the two rows
   * - ``monitor_duty`` monitor's duty reading error, 20 samples (points)
     - ≤ 1
     - 1.558
     - 2.708
     - 0.9
     - ``monitor`` bench, the search replayed on each sample's detector and string
     - schematic, trips and kicks from the corner tables
   * - ``chop_residual`` detector's chop residual, 20 samples (points)
     - ≤ 0.4
     - 1.441
     - —
     - —
     - ``monitor`` bench, detector deck
     - schematic

Two stretch rows missed in that run, which gates nothing. ``phase_skew`` read 5.119 ps at tt and 6.034 ps at
ss_hot against 5, and ``buf_duty_tool``, the buffer on the tool's ``pre_layout=0`` reading, read
1.012 points at ss_hot against 1. The goal ``whole_power_mw`` is the sum of the rows ``power`` and
``logic_power``, 10.10 and 12.25 mW, and was met at 22.35 mW.

Duty-cycle monitor
------------------

You read the duty cycle of both core-clock phases by writing 1 to ``DUTY_CONTROL.START`` (``0x2806_0A21``
at the reset waits) and waiting for ``DUTY_RESULT.VALID``, 396 reference cycles (2.64 µs) later. A phase is
searched four times, straight and inverted (``mon_pol``), each with the comparator's inputs straight and
swapped, and its reading is the signed sum of the straight codes less the inverted ones. The duty cycle is
D = 50 % + 5 % × DUTY_P / 63 (and the same for DUTY_N), in steps of 0.079 points. The chop cancels the
comparator's offset and every pulse-width error of the detector after its polarity stage. The monitor only
listens to the clock, so you can read it at any time.

The accuracy row ``monitor_duty`` is judged by the ``monitor`` bench, which replays the search exactly on
each sample's detector and string and on its corner's comparator trips and code-step kicks, over 45 to 55 %
in steps of 0.05 points on both phases. It is unmet: the detector's phase gates and input stage are not
chopped and threshold the tap's 30 to 60 ps edges, so their mismatch reaches the reading (row
``chop_residual``). The Duty-cycle monitor note has the error budget, and the pending list gives the
figures.

Logic flow
----------

The logic goes through the kit's stock OpenROAD flow by ``flow/flow.tcl``, which the ``flow`` bench runs.
The band search, the spreading triangle, the duty search, the frequency monitor's divider and each
configuration word are clocked through a kit clock gate (``sg13g2_lgcp_1``) placed in the RTL, so their
flip-flops take no clock while their block is idle. The final timing loads one Liberty corner at a time,
slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C), with a 5 % early and late derate, and times each gate's
enable against its clock as a clock-gating check. The read mux from the bus to prdata is a two-cycle path.
The power comes from the typical Liberty at 150 MHz in two ways. ``power_mw`` assumes 0.2 transitions a
reference cycle on every input but the clock, and ``power_lock_mw`` takes the routed netlist's own
activity in LOCK from a gate-level simulation. The Logic flow note gives the constraints and settings.

The figures below come from the ``flow`` bench in the CI run of fd219bc (routed and extracted logic). The
cell counts are Yosys's statistics after synthesis in the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cells after synthesis
     - 8,721, of which 917 flip-flops and 13 clock gates
   * - clock gates in the routed logic (``flow_clock_gates``)
     - 13
   * - core utilisation (flow setting)
     - 45 %
   * - setup and hold slack, slow corner
     - 0.1931 and 0.175 ns
   * - setup and hold slack, fast corner
     - 0.2841 and 0.09 ns
   * - clock-gating setup and hold slack, slow corner
     - 1.650 and 0.9361 ns
   * - clock-gating setup and hold slack, fast corner
     - 3.408 and 0.3499 ns
   * - detailed-route violations
     - 0
   * - power at 0.2 input transitions a cycle (``logic_power``)
     - 12.25 mW
   * - power from the activity in LOCK (``power_lock_mw``, no row)
     - 5.32 mW

Each final session also counts check_setup's warnings by class, and the fourteen rows below judge the slow
and fast sessions. Every count must be 0.

.. list-table::
   :header-rows: 1

   * - check_setup warning
     - Slow corner row
     - Fast corner row
     - Count, slow and fast
   * - unclocked register/latch pins
     - ``flow_unclocked_pins_slow``
     - ``flow_unclocked_pins_fast``
     - 0 and 0
   * - register/latch pins with multiple clocks
     - ``flow_multiple_clock_pins_slow``
     - ``flow_multiple_clock_pins_fast``
     - 0 and 0
   * - unconstrained endpoints
     - ``flow_unconstrained_endpoints_slow``
     - ``flow_unconstrained_endpoints_fast``
     - 0 and 0
   * - combinational loops
     - ``flow_combinational_loops_slow``
     - ``flow_combinational_loops_fast``
     - 0 and 0
   * - generated clocks not connected to a clock source
     - ``flow_unconnected_generated_clocks_slow``
     - ``flow_unconnected_generated_clocks_fast``
     - 0 and 0
   * - input ports missing set_input_delay
     - ``flow_missing_input_delays_slow``
     - ``flow_missing_input_delays_fast``
     - 0 and 0
   * - output ports missing set_output_delay
     - ``flow_missing_output_delays_slow``
     - ``flow_missing_output_delays_fast``
     - 0 and 0

Power
-----

The table gives the supply power of each block at tt from its own bench, the loop's total from the
ten-cycle transistor run at tt, which holds the IP's top whole (every loop block, the cancelling DAC among
them, and the monitor's detector, string and comparator), and the logic's from the ``flow`` bench. Every
figure from a bench comes from the CI run of fd219bc unless the row names another run.

.. list-table::
   :header-rows: 1

   * - Block
     - Power at tt
     - Run and source
   * - whole IP top in transistors, loop and monitor
     - 10.10 mW
     - ``loop`` bench, ten-cycle run, divider and buffer extracted (row ``power``)
   * - oscillator, 2.52 mA of tail current
     - 3.03 mW
     - the tail current of the ``vco`` bench times the 1.2 V supply, schematic oscillator with the
       divider's extraction on the tank (the bench prints no power)
   * - core-clock buffer with 100 fF a phase
     - 2.97 to 3.01 mW
     - ``clkbuf`` bench of ``signoff/clkbuf.toml``, 20 mismatch samples, extracted
   * - CML divider at 4 GHz
     - 1.14 mW
     - ``div2`` bench of ``signoff/div2_cml.toml``, extracted
   * - phase detector and pump
     - 0.44 mW
     - ``pfd_cp`` bench, schematic
   * - cancelling DAC
     - 0.33 mW
     - ``qnc`` bench without mismatch, schematic (``signoff sim`` at tt on fbcbff8)
   * - bias
     - 0.72 mW
     - ``bias`` bench, schematic, with every output into a copy of its receiver
   * - prescaler at 2.4 GHz
     - 0.38 mW
     - ``fmon`` bench, schematic (row ``fmon_power``)
   * - reference string
     - 0.12 mW
     - operating point of the string alone, schematic, inside the IP top's figure
   * - comparator's pre-amplifier and followers
     - 0.05 to 0.06 mW besides its 50 µA bias
     - 45 to 53 µA besides ib (Monitor comparator note), schematic, inside the IP top's figure
   * - logic, routed, 0.2 transitions a cycle on the inputs
     - 12.25 mW
     - ``flow`` bench, typical Liberty at 150 MHz (row ``logic_power``)
   * - logic, routed, its own activity in LOCK
     - 5.32 mW
     - ``flow`` bench, typical Liberty at 150 MHz, gate-level simulation into LOCK (no row)
   * - loop and logic
     - 22.35 mW
     - goal ``whole_power_mw``, the rows ``power`` and ``logic_power`` added, against 24 mW

The block benches run each block at its own bench's conditions, so their sum differs from the loop's
figure. OpenSTA adds each flip-flop's unconditional clock-pin power on top of its state-dependent power,
so both logic figures are upper bounds (Logic flow note, Power).

Loop response
-------------

The loop crosses over near 1.5 MHz at the design gain (Icp 100 µA, Kvco 500 MHz/V at the oscillator). Beside
C2, cp_out carries the pump's idle output (0.39 pF at 1.5 MHz) and the cancelling DAC's 50 kΩ and 1 pF sense
filter (0.87 pF and 4 µS). The ``lpf3`` bench reads the filter with a copy of the varactors at 0.57 V, alone
and with the pump's and the DAC's cells on cp_out, and the ``step`` bench's 0.5 ns phase step reads the
swing past zero, whose row ``step_overshoot`` stands for 45° of margin. ``make step-cells`` runs the same
step on the transistor bias, detector, pump and cancelling DAC, with the fitted oscillator and dividers
(row ``step_overshoot_cells`` of ``benches/step/step_cells.toml``, outside CI).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - crossover, filter and varactors alone (MHz)
     - 1.520
     - 1.634
     - 1.417
   * - phase margin, filter and varactors alone (°)
     - 54.6
     - 54.7
     - 52.5
   * - crossover with the pump and the DAC on cp_out (MHz)
     - 1.457
     - 1.553
     - 1.368
   * - phase margin with the pump and the DAC on cp_out (°)
     - 52.5
     - 52.7
     - 50.4
   * - phase step on the model, swing past zero (%)
     - 27.14
     - 25.06
     - 28.84
   * - phase step on the transistor cells, swing past zero (%)
     - 25.90
     - 24.54
     - 26.83

The ``lpf3`` figures come from ``signoff sim`` of the schematic at each corner on fd219bc, the model's step
from the CI run of fd219bc (fitted blocks, divider and buffer extracted) and the transistor step from ``make
step-cells`` on fd219bc (schematic bias, detector, pump, DAC and filter, fitted oscillator and dividers). The step runs at the band and pump
code that the fit plans for each corner (code 5 at every corner), with the pump's trim on its replica
branch. At the ends of the gain that calibration leaves the margin moves: the model's step with the pump at
half the planned code's current swings 33.90, 32.40 and 35.14 % at tt, ss_hot and ff_cold, past the row
at tt and ff_cold (scratch runs, open item ``step-gain-range``).

Jitter and phase noise
----------------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter
and the phase noise are estimates. The model bench builds them in ``noise.py`` from ``.noise`` runs of
each source at the loop's bias point, the oscillator's impulse sensitivity from 20 charge kicks in one
transient, and each source's transfer through the loop. The cancelling DAC's noise during its pulse is
sampled as the pump's is.

The deterministic part comes from the modulator's own record: ``rtl/mash2.sv``, compiled by Verilator, runs
2^22 reference cycles (28 ms) from reset at the ratio, and the divider's phase error with the cancelling
word beside it goes through the loop that ``noise.py`` builds from the filter's simulated transimpedance
at the lock point. Each side of the pump carries its current in the filter's load, and the DAC the charge
that its cell adds to the pump's train in the same load (the pump's load fit). The bench integrates from
10 kHz to 30 MHz at both ends of the gain that calibration leaves (Icp·Kvco at 0.507 to 1.331 of its design
value at tt, and 0.445 to 1.169 once scaled by the pump's mean current in the filter's load, 0.878 of its
held current), adds the random part at the same gain, and keeps the end that gives more. It prints the
least and the worst 1 ms window beside the whole record's figure, and the same figures with cancellation
off.

The table gives each source at the ratio 13 + 1/3 and tt, at gain 0.445, the end that the row takes
there, from the model bench in the CI run of fd219bc. The search locked in band 5 at 0.565 V.

.. list-table::
   :header-rows: 1

   * - Source
     - Jitter (ps rms)
   * - cancelling DAC during its pulse
     - 0.882
   * - pump current
     - 0.598
   * - filter resistors
     - 0.524
   * - pump offset pair
     - 0.376
   * - oscillator (pair, tail and tank)
     - 0.223
   * - reference
     - 0.135
   * - varactor gate resistors, high section
     - 0.131
   * - tail filter
     - 0.130
   * - varactor gate resistors, low section
     - 0.094
   * - varactor gate tap divider
     - 0.085
   * - cancelling DAC between pulses
     - 0.058
   * - bias
     - 0.031
   * - bias reference
     - 0.014
   * - random, root sum of squares
     - 1.294
   * - modulator, cancelled, whole record (1 ms windows 0.146 to 0.848)
     - 0.243
   * - in all (row ``jitter``)
     - 1.317
   * - modulator with cancellation off, for comparison (1 ms windows 1.357 to 3.514)
     - 2.017

.. list-table::
   :header-rows: 1

   * - Figure (ps rms)
     - tt
     - ss_hot
     - ff_cold
   * - gain end that the row takes
     - 0.445
     - 0.495
     - 0.392
   * - ``jitter`` at 13.33
     - 1.317
     - 1.267
     - 1.306
   * - its modulator part, cancelled
     - 0.243
     - 0.382
     - 0.141
   * - its random part
     - 1.294
     - 1.208
     - 1.298
   * - ``jitter_ratios``, worst of 12.94, 13.33 and 13.67
     - 1.317
     - 1.267
     - 1.315
   * - ``jitter`` with cancellation off, at the same end
     - 2.397
     - 2.695
     - 2.104

At the high end of the gain (1.169, 1.126 and 1.160) the modulator's part reads 0.639, 0.913 and 0.375 ps
cancelled and 5.79, 5.96 and 5.36 ps with cancellation off, at 13.33. The cancelled part is the fold of the
modulator's error by the pump's up/down mismatch (ratio 0.978 at tt in the filter's load), which cancellation
does not remove, and the DAC's step against the pump's in the same load: 0.949, 0.890 and 1.002 at tt, ss_hot
and ff_cold, so at ss_hot 11 % of the modulator's error is left. At the low end of the gain the random terms
grow as the pump current that the gain stands for falls, and set the row at every corner. The modulator's
part, at both ends of the gain, takes the DAC's charge a step from one pass of the pump's load train, and a
second pass of the same train read that step 14 to 19 % lower at tt and ss_hot with the cell before the
pump's replica branch (scratch runs, open item ``qnc-train-repeat``), so the cancelled figures above are not
a bound.

The oscillator's own phase noise at 1 MHz is −110.3 dBc/Hz in all (stretch row ``vco_pn``). The reference
spur is −74.5 dBc at the oscillator (stretch row ``ref_spur``), from the pump's ripple at lock, without
the DAC's pulse. The plot comes from ``make phase-noise``, a run of the model bench at tt outside CI on
commit fd219bc, at the end of the gain that the row takes (0.445). It shows each random source's phase
noise at the core clock in closed loop, without the modulator's quantisation.

.. image:: phase_noise_tt.png
   :alt: Closed-loop phase noise of the core clock by source at tt

Plots
-----

The plots were drawn outside CI, the tuning curves on commit 354afbe, whose oscillator is the one of the
CI run, and the lock from reset on commit fd219bc. The tuning curves come from ``make tuning`` (the ``vco``
bench at 12 tune points a band at tt, schematic oscillator with the divider's extraction on the tank). The
lock from reset comes from ``make loop`` (the model at tt, logic co-simulated), with vtune, the band and the
sequencer's state against time. Note that the tuning
curves come from the ``vco`` bench's short runs, which read 1 to 2 % above the settled oscillator (see Open
items, ``vco-bench-settling``).

.. image:: tuning_tt.png
   :alt: Oscillator frequency against vtune for the eight bands at tt

.. image:: lock_tt.png
   :alt: Lock from reset at tt, vtune, band and state against time

Blocks
------

Transistor counts are the MOS instance lines of each subcircuit and its children, with an m factor counted
once. The figures are from each block's own bench at tt in the CI run of ce5ac40, on its schematic unless
the row says otherwise. Figures from another run name it.

.. list-table::
   :header-rows: 1

   * - Block
     - Transistors
     - Sizes
     - Figures at tt (bench)
   * - Bias (``bias``)
     - 99
     - beta multiplier with K = 4 and a 2 µm by 2 µm NMOS unit, output reference forced across rppd near
       the NMOS zero-temperature-coefficient point, pump reference across two rppd of R1's 2 µm width,
       class-AB vset buffer, ready held by a 1 pF node for about 110 ns after the settling detectors
       release, the buffer's pull-down gate tied to its bias until ready
     - ready 0.389 µs after en and 0.105 µs after every output current is within 1 % of its settled
       value, ib_vco 55.7 µA, ib_div 50.3 µA, ib_buf 51.1 µA, ib_cp 50.2 µA, ib_mon 51.0 µA, ib_vco moves
       ±0.29 % from −40 to 125 °C, vset 0.303, 0.572 and 0.851 V, the filter node under hold settles to
       5 mV within 0.52 µs of each preset step, 0.72 mW on and 10 nW off (``bias``)
   * - Oscillator (``vco``)
     - 21
     - NMOS pair wn = 115 µm, PMOS pair 230 µm, tail mirror 46 to 1 of 192 µm units from ib_vco,
       varactor wvar = 364 µm per side in two staggered sections of L = 0.21 µm, coupled through 5.2 pF
       (low section) and 4.9 pF (high section) with 2.6 and 3.75 kΩ gate resistors, the high section's
       gates on a 0.154 V tap, bank unit cap_cmim of 5.36 µm by 6.7 µm in steps of 1, 2 and 4, coil 1.5 nH
       with Q = 10
     - band 0 at 0.85 V runs at 3.647 GHz and band 7 at 0.30 V at 4.284 GHz, peak swing 0.43 to 0.47 V
       over the 56 points, 2.52 mA of tail current with its Vsd at least 181.9 mV above Vsd,sat (cycle mean),
       with the divider's extraction as the tank's load (``vco``). After a calibration at one temperature
       end, at least 2.40 % of tuning room is left past the spread at the other (``drift``).
   * - CML divide-by-two (``div2_cml``)
     - 15 (89 fingers drawn)
     - two latches with rppd loads of about 950 Ω, tails of 80 µm by 0.5 µm at 12 times the bias diode,
       clock coupled through 120 fF cap_cmim and rebiased, drawn in 2396.1 µm² with 122.4 fF of wiring
     - halves up to 6.0 GHz (the top of its sweep) at tt and ff_cold and up to 4.8 GHz at ss_hot, loaded by
       the buffer, 1.14 mW at tt (``div2`` bench of ``signoff/div2_cml.toml``, extracted at ``pre_layout=1``).
       On the tool's ``pre_layout=0`` reading it halves 6.0 GHz at every corner.
   * - Core-clock buffer (``clkbuf``)
     - 28 (68 fingers drawn)
     - CML pre-amplifier with a 0.5 mA tail and 1.5 kΩ loads (0.75 V swing), slicers AC-coupled through
       about 150 fF and biased through 7.3 kΩ from their own phase's output, slicer NMOS 6.8 µm, no latch
       between the slicers, stages and 19 µm drivers for 100 fF a phase, a 4 µm and 8 µm pair between
       clk_p and clk_n, drawn in 2641.2 µm² with 131.3 fF of wiring
     - worst duty cycle 0.59 points from 50 % over 20 samples at tt, 2.97 to 3.01 mW with its loads
       (``clkbuf`` bench of ``signoff/clkbuf.toml``, extracted at ``pre_layout=1``)
   * - Multi-modulus divider (``mmd``)
     - 110
     - three TSPC divide-by-2/3 cells for ratios 8 to 15, output retimed by the core clock, p held while
       div_clk is high; a pulse flop on the core clock sets qnc_clk with the retimed edge and the first
       cell's end-of-cycle pulse ends it on the fourth core-clock edge, through a 3 µm and 1.5 µm buffer
     - qnc_clk's high time within 2.2 ps of four core periods over every divide value, 8.6 ps after
       div_clk, div_clk 172.6 ps after the core clock, 0.18 mW (``mmd``, ``signoff sim`` at tt on 70774da)
   * - Phase-frequency detector (``pfd``)
     - 38
     - two dynamic flops, the up flop's output inverter 2 µm and 3 µm and the down flop's 6 µm and 0.8 µm
       (PMOS and NMOS), so that each steering pair makes before it breaks, reset delay of two inverters at
       L = 0.18 µm
     - reset pulse 362 ps (``pfd_cp``)
   * - Charge pump (``cp``)
     - 91
     - binary sinks of 6 µm by 1 µm units (12.5 µA each), source of 160 µm by 0.3 µm, up switch 18 µm, down
       switch 9 µm, hold devices 48 µm and 24 µm, and preset gates to vset. The steered-off currents go to a
       16 pF dump, which a folded amplifier with a common-source output and a feed of 50 to 75 µA holds at
       the replica node. The source's gate is set by an amplifier that holds a replica branch (a copy of the
       source, the switches held on and the selected sinks, 16 pF) at vtune seen through 2 MΩ and 2 pF,
       with 4 pF of Miller compensation.
     - 99.39 µA at code 8, up and down currents within 0.7307 %, source and sinks at least 110.6 mV
       above saturation at code 15 over the tune window, 0.44 mW with the detector (``pfd_cp`` in the CI
       run of fd219bc)
   * - Cancelling DAC (``qnc_dac``)
     - 173
     - one-signed: q + 16 binary units of Icp/64 sourced and a fixed 16 sunk during the 2 ns pulse, the
       unit copied from ib_qnc (10 µA, a fifth of the pump's reference) through the same code bits as the
       pump, units of 8 µm by 2 µm, a steering pair of 1 µm by 0.26 µm for each unit, break-before-make
       steering latch, word latched while qnc_clk is low, dump held at cp_out by a folded amplifier through
       a 50 kΩ and 1 pF sense filter
     - 3.13 fC a step at code 8 and 0.57 V with cp_out held, gain within 1.16 % and halves within 0.52 %
       of each other over 0.30 to 0.85 V without mismatch, 0.33 mW, about 0.85 pF on cp_out at the
       loop's crossover (``qnc`` without mismatch, ``signoff sim`` at tt on fbcbff8, and a scratch AC run
       of the cell between pulses)
   * - Loop filter (``lpf3``)
     - 0
     - R1 5.51 kΩ, C1 60 pF (eight cap_cmim), C2 0.3 pF, R3 2.09 kΩ, C3 2.0 pF
     - crossover 1.457 MHz with 52.5° of margin at the design gain with the pump's and the DAC's cells on
       cp_out, 1.520 MHz and 54.6° without them (``lpf3``, ``signoff sim`` at tt on fd219bc)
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
     - offset after the swap within ±0.04 mV over 5 samples, decision in 0.57 to 0.59 ns for a quarter
       step (``comp`` bench, schematic)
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
``signoff/clkbuf.toml``. The areas and wiring capacitance below come from those configurations in the CI
run of ce5ac40. The Drawn cells note describes their placement, the extraction and the finger merge.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Wiring capacitance
   * - ``div2_cml``
     - 2396.1 µm²
     - 122.4 fF
   * - ``clkbuf``
     - 2641.2 µm²
     - 131.3 fF

.. image:: div2_cml_layout.png
   :alt: Layout of the CML divide-by-two

.. image:: clkbuf_layout.png
   :alt: Layout of the core-clock buffer

Open items
----------

Every item below stands in ``signoff/pending`` with its reason, and sign-off prints it as open. None is
signed off. The first three are rows of the specification or of the project that the CI run of fd219bc left
unmet. The others are findings that no row judges, or a limit of the tools.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Item
     - Best figure
     - State
   * - ``sscg:spec:monitor_duty``, monitor reading error
     - 1.558, 2.708 and 0.900 points at tt, ss_hot and ff_cold over 20 samples, against 1
     - The ``monitor`` bench replays the search exactly on each sample's detector and string, with the
       comparator's trips and the code steps' kicks from one run a corner. The detector's phase gates and
       input stage threshold the tap's own 30 to 60 ps edges before the chop, so their mismatch reaches the
       reading. Three attempts are recorded in the Duty monitor failures note, and a differential input
       stage was reviewed and not built (D1 to D9 in the Design review note).
   * - ``sscg:spec:chop_residual``, the detector's chop residual
     - 1.441 points at tt over 20 samples, against 0.4
     - The same cause as ``monitor_duty``. The row is judged at tt, the corner that a sampled row without
       its own corner list takes.
   * - ``sscg:spec:loop_oscillator``, fitted oscillator against transistors
     - 189.9, 182.5 and 37.36 % at tt, ss_hot and ff_cold against 10
     - The ten-cycle run's divider corrections on the fitted blocks differ from the transistor run's. At tt the
       fitted oscillator, held at the transistor run's vtune, runs about 6,600 ppm from the transistor's. With
       vtune held, the transistor oscillator still drifts by about 0.17 MHz a nanosecond 10 to 25 ns after
       the release, because the varactors' gates relax behind their coupling capacitors and gate resistors
       for tens of nanoseconds after any change of swing. The fitted oscillator has no such pole on its
       tuning input. With the oscillator before the tail repair the figure read 2.6 % at tt (Loop failure
       note).
   * - ``qnc-loop-gain``, the DAC's gain in the loop
     - 0.949, 0.890 and 1.002 of the pump's step in the filter's load at tt, ss_hot and ff_cold
     - The DAC's charge a step falls when cp_out moves with its own pulse: the charge its cell adds to the
       pump's train in the filter's load is 0.8332 of the pump's held step at tt, where the ``qnc`` bench,
       which holds cp_out, reads 3.13 fC against the train's 2.598. The model takes the figures against the
       pump's step in the same load, so at ss_hot 11 % of the modulator's error is left. Before the pump's
       replica branch the part that the cell adds followed the cycle's phase error (correlation −0.75 at tt),
       a share of the pump's charge that neither the model nor the settling run carries (cancelling DAC
       failure note).
   * - ``qnc-train-repeat``, the DAC's charge in a repeated train
     - step 2.344 against 2.741 fC at tt over the train's second pass
     - The pump's load train run twice over with the same lags and words repeats the pump's charge within
       0.82 fC rms a cycle at tt, but the DAC's part only within 9.7 fC, and its step reads 14 to 19 % lower
       over the second pass at tt and ss_hot (scratch runs on the pump before its replica branch, not
       repeated since). The DAC's charge carries a history that 60 cycles do not settle, so the model's DAC
       gain, from the first pass, is not shown at a settled level.
   * - ``qnc-step-control``, the DAC bench's accuracy
     - ``qnc_halves`` 1.92 % converged at tt sample 19 against 1.82 % on the bench
     - The bench's step control reads the DAC's figures up to 0.3 points from converged runs, and a
       converged bench would cost about 45 core-minutes for its 60 runs.
   * - ``settling-dac``, the settling run's DAC
     - the fitted DAC in the settling run
     - The DAC's cell took the settling run from about 170 s to over 1000 s of CPU at tt, so the settling
       run holds the fitted DAC. The ten-cycle transistor run holds the cell with cancellation on.
   * - ``noise-load-gain``, noise.py's calibrated gain
     - 0.878, 0.862 and 0.853 of the held current in the filter's load at tt, ss_hot and ff_cold
     - The model bench scales noise.py's calibrated gain range by the pump's mean current in the filter's
       load before its jitter figures and the phase noise by source that ``make phase-noise`` plots.
       noise.py's own worst gain, the crossovers and gain errors it prints, and noise.py run alone take the
       held current.
   * - ``pump-mismatch-samples``, the pump's random mismatch
     - σ 2.5, 1.51 and 0.92 % at codes 1, 5 and 15 at tt over 20 samples, 5 of 20 over 2 % at code 5
     - The trim holds its own replica branch, so the random mismatch between that branch and the main source
       and sinks is not trimmed. The cell before the replica branch gave σ 0.69 % at code 5. The row
       ``pump_mismatch`` is judged without samples (P2 in the Design review note).
   * - ``pump-holder-slip``, the dump holder in a cycle slip
     - the dump at 0.10 V at 0.30 V, code 15 and ss_hot, with a 2 % frequency error
     - The holder cannot source the sinks' current through long one-sided pulses, and the charge a
       nanosecond of the first cycles after the slip reads up to 260 µA against about 160. The replica node
       stays within 2.4 mV, so the trim does not follow it. No model or lock run carries the holder's limit.
   * - ``step-gain-range``, the phase step at the gain's ends
     - 33.90, 32.40 and 35.14 % at half the planned code's current at tt, ss_hot and ff_cold
     - The step bench runs at the planned band and pump code, while calibration leaves Icp·Kvco at 0.45 to
       1.33 of its design value. At 0.45 the filter keeps 42.6° of margin with the loads in the filter
       search, and no candidate of the search keeps more than 43.1°. At 1.33 times the planned code's current
       the step reads 25.20, 23.61 and 26.61 % (scratch runs of the step bench, P4 in the Design review note).
   * - ``jitter-model-check``, the long record against the time-domain model
     - not built
     - The long record's linear loop is not compared edge by edge with the model's noiseless runs at 12.94
       and 13.67.
   * - ``vco-two-states``, the oscillator's tail gate at its starting level
     - 4.0676 and 4.1333 GHz, band 7 at 0.30 V at ff_cold, against 4.10 for ``osc_high``
     - The tail gate sits behind a filter of some 26 µs and keeps the level its start gives it. With the
       bias block's own current, band 7 runs at 4.0676 GHz with the gate at 0.8775 V from a 0.1 V kick and
       at 4.1333 GHz with it at 0.8834 V from a start near full swing, each flat to 0.5 MHz over its last
       100 ns (scratch 300 and 150 ns transients of the fit's circuit). The steady level, set by the gate's
       leakage through the filter, is reached in no run. The model's fit reads the upper level, so in the CI
       run of fd219bc its loop at ratio 13.67 at ff_cold stays in band 7. At the lower level band 7 misses
       4.10 GHz at ff_cold.
   * - ``vco-bench-settling``, the oscillator bench's short runs
     - +1.1 % at tt, +1.8 % at ff_cold against settled transients
     - The ``vco`` bench measures each point in 3.4 ns runs, while the varactors' gates relax for 50 to
       100 ns after the start. Band 6 at 0.57 V reads 4.0534 GHz at tt against 4.0087 GHz settled, and
       band 7 at 0.30 V reads 4.1874 GHz at ff_cold against 4.1131 GHz (scratch 150 ns transients of the
       bench's own circuit). On the settled figure ``osc_high`` at ff_cold keeps 0.3 % of margin, and the
       gain rows ``kvco_min`` and ``kvco_spread``, read from the same points, are not confirmed.
   * - ``extract-pre-layout`` (a tool item), the extraction's gate reading
     - divider 4.8 GHz at ss_hot judged, 6.0 GHz on the tool's reading
     - ``signoff extract`` writes every MOS device with ``pre_layout=0``, which takes part of the overlap
       and charge lengths out of the kit's model, so gate capacitance falls 21 to 37 % and the drawn cells
       read fast. The project's merge writes the netlists that every bench simulates at ``pre_layout=1``,
       and the stretch rows ``div2_fmax_tool`` and ``buf_duty_tool`` print the tool's reading.
   * - ``buffer-np-skew``, buffer duty cycle against n/p skew
     - 47.85 % at fs_typ to 52.56 % at sf_hot, without mismatch
     - The buffer's duty cycle follows its slicers' n/p trip points. Without mismatch fs_typ, fs_cold and
       sf_hot leave the 48 to 52 % window (``duty`` bench at the corners outside sign-off, extraction at
       ``pre_layout=1``). Every sign-off corner holds, and the sign-off corners do not include fs or sf. An
       integrating loop on the mean of both phases and a replica trip point mixed into the slicers' bias
       were tried and not kept. Review finding R15 is partly fixed.
   * - ``loop-pump-steps``, pump steps of the ten-cycle comparison
     - 56.98, 56.00 and 58.68 % at tt, ss_hot and ff_cold, no row
     - The comparison also prints ``pump_step_error_pct``, which no row judges. The first step carries the
       hold's release, which the fitted pump does not model, and the fitted detector meets the fitted
       divider's edges rather than the transistor's.
   * - ``monitor-chain``, the whole-chain run
     - outside CI, about 30 CPU-minutes at ss_hot
     - The detector, string, comparator and co-simulated search run together at ss_hot, straight and
       inverted, by ``make monitor-chain``. The Duty-cycle monitor note gives the run and its result.
   * - ``monitor-corner-tables``, trips and kicks once a corner
     - the comparator's mismatch left out of the samples
     - The trip deck costs 28 to 48 s of CPU a sample and the kick deck 282 to 402 s a corner, so both run
       once a corner without mismatch (``make monitor-parts``) into committed tables that the bench refuses
       once a source changes. The swap leaves at most 0.15 mV of the comparator's offset, and the chop
       cancels what is left to first order.
   * - ``monitor-detector-settling``, the detector deck's short runs
     - 0.15 to 0.27 % of vdd at ss_hot without mismatch
     - The deck's 1.1 ns runs read the settled averages that far from 120 ns runs of the detector alone,
       about 0.2 points of reading.
   * - ``monitor-state-loads``, the tap against the detector's state
     - 0.21 points at ss_hot over 20 samples
     - The tap's own duty cycle moves with sel by that much, and the core clock's duty rows load the tap
       with inverter copies rather than with the detector in each state.
   * - ``monitor-settle-untested``, waits after sel and pol changes
     - not run
     - No run starts a search right after a sel or pol change, so settle_phase and settle_pol rest on the
       filter's time constants alone.
   * - ``noise-offset-pair``, the pump's offset pair
     - 0.184 ps of random jitter at tt
     - The offset pair conducts at offset 0, one step sourcing and one sinking (model bench in the CI run of
       ce5ac40, noise.py estimate). A pair that turns off at offset 0 is not built.
   * - ``noise-tail-filter``, the tail filter's term
     - about 4 dB low
     - A two-copy check shifting the tail gate by 5 mV gives 3.2 GHz/V, which puts the 0.5 MΩ filter at
       about −115 dBc/Hz at 1 MHz against the budget's −119.2 (standalone noise.py run at tt).
   * - ``noise-bands``, one band's oscillator noise
     - band 4 at tt
     - noise.py characterises the oscillator's noise in one band and reuses it at ratios 12.94 and 13.67,
       whose bands differ. The bank's 40 kΩ bias resistors, which reach no varactor gate, are not counted.
   * - ``bias-enable-hold-low``, preset buffer at enable with hold low
     - below 0.004 mV of ripple from 0.5 µs after enable
     - Scratch transients of the bias at tt, ss_hot and ff_cold. The bias bench closes hold from the start,
       so no bench judges this start.
   * - ``runtime``, benches over their lines
     - 21.8 minutes and 120.3 core-minutes on 8 cores (3be7210), three lines over
     - The run keeps within CI's aim of 30 minutes and is 0.3 core-minutes over its aim of 120; a run of
       d14b425, which changes only documents and a name, took 118.2 core-minutes. The fit store fits each
       corner once for the ``model``, ``step``, ``loop`` and ``logic`` benches, and the DAC's fit in the
       pump's train adds a run of the DAC's cell to each corner's fits. ``qnc`` (8.0
       against 4), ``loop`` (35.1 against 18, with every corner's fits) and the faults (11.9 against 10)
       are over their lines of the Benches table. The DAC's cell makes the ten-cycle transistor run about
       twice as long. The Run time note gives each bench's cost.
   * - ``pfd-cp-transient-op``, an operating point of the pump bench
     - R1 read at −40 °C at ss_hot
     - The AC reading of R1 finds its operating point only through ngspice's transient fallback, which
       sign-off notes on the bench. The bench as it stood at db9be6c shows the same fallback, and
       ``icp_r1_drift`` reads 0.1172 % in both. No run has compared that operating point with a converged
       one.

Other limits you should know:

- Only the divider and the buffer are drawn. The other circuits are simulated as schematics with
  estimated wire loads, and there is no top-level layout. The divider's two tank inputs lie about 67 µm
  apart, so the top level must route the tank to both with equal lines. The loop and window decks load the
  tank with an estimate of a 46 µm route a side.
- The sign-off corners are tt, ss_hot and ff_cold. The Corners outside sign-off note gives the ``vco``,
  ``bias``, ``duty`` and ``lock`` benches at ten more corners, which ``make corners`` runs outside CI.
- Both logic power figures are upper bounds, and ``logic_power`` assumes 0.2 transitions a reference cycle
  on every input but the clock, while each bit of fm toggles 3.33 times a cycle and div_clk twice.
