motive-spread logic and registers
=================================

The logic (``rtl/sscg_logic.sv``) runs on the 150 MHz reference alone. It starts the bias, presets
the tune voltage, picks the oscillator band and the pump current, closes the loop, watches lock,
spreads the clock and measures its frequency. The MASH 1-1 modulator that drives the divider sits
inside it. From reset it does all of this with no register write: the part comes up enabled at the
ratio 13 + 1/3 (2.000 GHz), dither on and spreading off, with the spreading depth and period set
for 0.5 % down at 31.997 kHz. You reach it through an APB-style slave in the reference domain.

A reference cycle is 6.667 ns. Every time below is given in reference cycles at the reset values.

Start-up sequence
-----------------

The sequencer moves through the states below. ``STATUS.STATE`` shows the present one.

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - Outputs
     - Leaves when
     - Time at reset values
   * - 0
     - OFF
     - en low, hold low
     - ``CONTROL.ENABLE`` is set
     - 1 cycle
   * - 1
     - BIAS
     - en high, hold low
     - ready, through two flops (to FAULT after ``BIAS_TIMEOUT``)
     - ready's delay plus 3 cycles, at most 150 (1.0 µs)
   * - 2
     - VCO
     - hold high at 0.57 V (vsel 01)
     - ``VCO_WAIT`` + 1 cycles
     - 135 (0.90 µs)
   * - 3
     - CAL
     - hold high, band and vsel from the search
     - the search and the gain and reach check end
     - 562 (3.75 µs): search 261, gain and reach 299
   * - 4
     - SETTLE
     - hold high at 0.57 V, calibrated band and code
     - ``RETURN_WAIT`` + 1 cycles
     - 135 (0.90 µs)
   * - 5
     - CLOSE
     - hold low
     - the lock detector asserts (to FAULT after ``CLOSE_TIMEOUT``)
     - settling plus one clean run of 256, at most 1200 (8.0 µs)
   * - 6
     - LOCK
     - lock follows the detector
     - ``CONTROL.SPREAD`` is set
     -
   * - 7
     - SPREAD
     - the triangle runs on the word
     - spreading is cleared and the triangle is back at the word
     -
   * - 8
     - FAULT
     - cal_err high, hold high at 0.57 V
     - a recalibration request, or ENABLE cleared
     -

With ready 0.33 µs after en (the ``bias`` bench at tt), hold is released about 886 cycles (5.9 µs) after
reset is released. The loop then has 4.1 µs to settle within 100 ppm of the 10 µs lock time. VCO gives the oscillator its
amplitude and the filter's C1 its charge to 0.57 V. SETTLE returns C1 to 0.57 V after the reach
counts have pulled it to 0.30 and 0.85 V, so that the loop closes from the preset.

Clearing ``CONTROL.ENABLE`` goes to OFF from any state. Keep ENABLE low for at least 15 µs before you set it
again. The oscillator's tail filter is bypassed only from a timer that needs that long to reset, and an earlier
enable runs the calibration while the tail current is still settling. Writing 1 to ``CONTROL.RECAL`` restarts the
sequence at BIAS from any state but OFF. Recalibration never starts by itself, and you must not
request it while the cores run on the clock, because the loop is opened.

Manual mode
~~~~~~~~~~~

With ``CONTROL.MANUAL`` set, band and icp come from ``CONTROL.MANUAL_BAND`` and
``CONTROL.MANUAL_ICP``, and the sequencer goes from BIAS straight to CLOSE with hold low. Setting
MANUAL in VCO, CAL or SETTLE abandons the calibration and closes the loop at once. A loop that is
started near lock with preset codes takes this path. Write the whole CONTROL word (for example
``0x0000_8239`` for band 2 and code 8, dither and cancellation on) in the first cycles after reset,
before ready is seen.
Set ``CLOSE_TIMEOUT`` to 0 if the loop may take longer than 1200 cycles to lock.

Calibration
-----------

Every count comes from the prescaler's Johnson state, sampled at each reference edge through two
flops and unwrapped into core-clock cycles (``fmon_count``). The advance in one reference cycle is
taken as the one of the eight values from 10 to 17 that matches the state change. The oscillator's
whole range (3.63 to 4.43 GHz at every corner) reads 11 to 16 with a sample one state off, so both
ends of the unwrap are out of its reach. A sample is flagged when it is not a Johnson code, when its
advance is 10 or 17 (for example a sample taken a few core cycles late), and when the state has not
moved for two samples, which is a stopped core clock, because one legal advance of 16 can never
follow another. A flagged sample sets ``IRQ_FLAGS.NON_JOHNSON`` in CAL, CLOSE, LOCK and SPREAD, and
fails the lock run or the monitor window it falls in.

The search holds vtune at 0.57 V and looks for the band whose count is nearest the spread's centre,
the word less half the depth, whether or not spreading is on:

1. Bits 2 and 1 are decided on counts of 16 cycles. A bit is kept while its band counts at or below
   the centre.
2. Bit 0 is decided on a count of 96 cycles (1,280 counts, 0.08 % resolution), and the neighbour
   across the centre is counted for 96 cycles too. The nearer of the two is kept. A short count can
   decide a bit the wrong way only when its band is within one count (0.5 %) of the centre, and that
   band is then one of the finalists and within half a band of the centre.
3. While both finalists lie on one side of the centre by more than one count, and the neighbour lies
   farther from the centre than a third of the last band's distance (the target is then past the
   midpoint to the next band), the search walks on. The neighbour is then always the nearer, because
   it was taken towards the centre. The search keeps it, counts the next band beyond it and decides
   again, and it stops at band 0 or band 7. A search only walks when a count was
   wrong, for example through a late sample that was not flagged. Each step costs ``BAND_SETTLE`` +
   96 cycles.
4. The chosen band is counted for 192 cycles on the lock side of 0.57 V, the side where the loop
   will pull vtune (0.85 V when the band is above the centre, because raising vtune lowers the
   frequency), and for 32 cycles on the far side.

The programmed word (the spread's top) must count at or below the count at 0.30 V, and the
spread's bottom at or above the count at 0.85 V. Otherwise the part goes to FAULT with the cause
in ``STATUS.CAUSE``. Each band is let settle for ``BAND_SETTLE`` cycles and each level for
``LEVEL_SETTLE`` cycles before it is counted. Both include the four-cycle pipeline of the
prescaler counter. A window that holds a flagged sample is counted again at once. The fourth such
window in one calibration ends it in FAULT with the prescaler cause, which is also what a stopped
oscillator gives.

The gain comes from the lock-side count and the search's 0.57 V count:
Δ = C\ :sub:`192` − 2 C\ :sub:`96`, made positive for the side. The pump code is
round(K / Δ), with K = 691.2 on the 0.30 V side and 716.8 on the 0.85 V side, clipped to 1 to 15.
This holds Icp · Kvco at 100 µA × 500 MHz/V for the nominal level steps of 0.27 and 0.28 V. The
code is found by stepping through the codes, one a cycle, while the far side is counted. The
quantisation of both counts is under 3 counts of a Δ of at least 76 at 440 MHz/V, so the gain
is known within 3.9 %.

Lock detector
-------------

The detector judges runs of 256 reference cycles, back to back, from CLOSE on. A run passes when
both hold:

* The running core-clock count over the run stays within ±4 counts of the sum of the MASH ratios N
  over the same divider cycles, in every cycle of the run. This is the phase drift, ±2 ns. N is
  delayed five cycles to line it up with the count. The sum includes the modulator's pattern, so
  the rule holds at every ratio and through spreading. A run fails in the cycle where the count
  leaves the tolerance, and the next run starts at once, so lock comes one clean run after the
  loop has settled.
* div_clk, sampled at the reference's falling edge through two flops, is low in every cycle with
  N = 12 or 13, but for one sample a run. Those pulses are 4 and 5 core cycles high, so the rising
  edge must lie between half a period early and 1.33 ns (N = 12) or 0.83 ns (N = 13) late at
  2 GHz. The other ratios hold div_clk high for 3.0 to 3.5 ns and are not judged.

lock rises at the end of the first passing run. It falls, with ``IRQ_FLAGS.LOSS_OF_LOCK``, after
two failed runs in a row. A second late pulse or a flagged sample ends a run as failed at once, so a
gross loss of lock, and a stopped core clock, is seen within a few cycles. A frequency error above
about 1,500 ppm always fails the count. The 100 ppm of the lock-time specification is measured by
the model, not by this detector. ``MONITOR.LOCK_DIFFERENCE`` holds the count difference that ended
the last run, passed or failed.

Loss of lock does not change the state, and the loop keeps running. lock rises again after the next
passing run.

Spreading
---------

In SPREAD the fraction word falls linearly from the programmed word by ``SPREAD_DEPTH`` over half
of ``SPREAD_PERIOD`` and rises back over the other half. The step per cycle and its remainder come
from a serial division when spreading starts, and the remainder is spread by an error term, so the
bottom is exactly the word less the depth and the top exactly the word. When you clear
``CONTROL.SPREAD`` the word turns round at once if it is falling, rises to the programmed word at
the same slope and stays there. The sequencer then returns to LOCK. Depth and period take effect
the next time spreading starts. A change of ``RATIO`` moves the whole triangle at once.

The reset depth 0x111111 is 1/15 of a ratio unit, 0.500 % of 13 + 1/3, and the reset period
is 4688 cycles (31.997 kHz).

Frequency monitor
-----------------

The monitor accumulates the core-clock count less the MASH ratio N over windows of 2\ :sup:`WINDOW`
reference cycles, back to back, and reports that difference over the programmed ratio times the
window, in ppm, in ``FREQ_ERROR``. It reads 0 ppm in lock, with or without spreading, and about
+76,900 ppm if the divider divides by N + 1 (the core clock then runs 1/13 fast). While spreading,
the sum of the ratios is up to 0.5 % below the programmed ratio times the window, so a reading is
up to 0.5 % of itself high. The resolution is one count, 9 ppm at the reset window of 8192 cycles
and 73 ppm at 1024. ``STATUS.FREQ_VALID`` is low until a whole window has been read without a
flagged sample, and a stopped or non-Johnson prescaler makes the window invalid. While the reading
is invalid, ``FREQ_ERROR`` reads 0x8000_0000, which no reading can take. Writing ``MONITOR``
restarts the window. The reading saturates at ±999,999 ppm.

Duty-cycle monitor
------------------

The monitor reads the duty cycle of each core-clock phase. A detector picks the phase (``mon_sel``),
passes it straight or inverted (``mon_pol``) into one shared chain and averages it to D × vdd, or
(1 − D) × vdd when inverted. A clocked comparator compares the average with a tap of a 64-tap string
from 40 to 60 % of vdd, with its inputs exchanged while ``mon_swap`` is high, and a successive-approximation
search in the logic sets the tap (``mon_code``). Write 1 to ``DUTY_CONTROL.START`` to read both phases.

A reading is eight 6-bit searches, four on phase p and then four on phase n. Each phase is searched with
(pol, swap) at 00, 01, 11 and 10, so the average moves by about twice the distance from 50 % only when
pol rises, and phase p inverted and phase n straight both sit near 1 − D\ :sub:`p`. Every search starts
at code 32 and keeps a bit while the comparator, sampled through two flops, is high. It ends on the largest
tap below the average.

A phase reads as the signed difference

   diff = (c\ :sub:`00` + c\ :sub:`01`) − (c\ :sub:`11` + c\ :sub:`10`)

of its four codes c\ :sub:`pol,swap`, from −126 to +126 in ``DUTY_RESULT``. You read the duty cycle as

   D = 50 % + 5 % × diff / 63

in steps of 0.0794 points. The swap cancels the comparator's offset, and the polarity cancels every
pulse-width error of the shared chain and the comparator's offset a second time. What is left is the
quantisation, within 0.159 points, and the distortion of the input gates and the polarity stage. A
phase below 40 % reads −126 (40 %) and one above 60 % reads +126 (60 %). An error that pushes one of
the four averages past an end of the string clips that search, and the reading is then wrong by up to
the error.

Timing
~~~~~~

A trial sets its code at a reference edge A, clocks the comparator from A + 1 + w to A + 2 + w and takes
the synchronised decision at A + 4 + w. w is ``SETTLE_STEP`` for the trials of bits 4 down to
``STEP_BITS``, whose code steps are 2\ :sup:`bit` codes (16 and 8 at the reset value), and 0 for the
smaller steps. Set ``STEP_BITS`` to 6 to turn the step wait off. The first trial of a search (code 32)
waits instead for the change before it:

.. list-table::
   :header-rows: 1

   * - Change
     - Wait
   * - start, and phase p inverted to phase n straight (mon_sel changes)
     - ``SETTLE_PHASE``
   * - straight to inverted within a phase (mon_pol rises)
     - ``SETTLE_POL``
   * - swap on or off within a polarity
     - ``SETTLE_SWAP``

A start waits too, because a reading ends on phase n inverted and a new start can follow at once. A
reading keeps ``DUTY_RESULT.BUSY`` high for

   192 + 2 × SETTLE_PHASE + 2 × SETTLE_POL + 4 × SETTLE_SWAP + 8 × (5 − STEP_BITS) × SETTLE_STEP

cycles, with the last term 0 when ``STEP_BITS`` is 5 or more. That is 396 cycles (2.64 µs) at the reset
values. ``DUTY_P`` is written when phase p's searches end and ``DUTY_N`` at the end of the reading, and
``DUTY_RESULT.VALID`` rises then. A start while busy is ignored. The monitor can run at any time,
because it only listens to the clock. The reset waits come from the kick runs of the string and the
comparator (see the Duty-cycle monitor note): the string needs two cycles after every step of bits 4 to 0
at ss_hot, and a swap change six. Each reset value is a localparam of ``rtl/regs.sv``.

Clock gating
------------

Most of the logic is idle in LOCK, so its registers are clocked through the kit's integrated
clock-gating cell (``sg13g2_lgcp_1``, in ``clock_gate``), which latches its enable while the clock is
low. Every gate is open while reset is asserted.

.. list-table::
   :header-rows: 1

   * - Block
     - Clocked while
   * - band search and gain check
     - a calibration runs, and in the cycles of its start, clear and result
   * - spreading triangle
     - spreading is on or the triangle is away from the programmed word
   * - duty search
     - a reading runs, and in the cycle of its start and its end
   * - frequency monitor's divider
     - the division of a finished window runs (about 70 cycles a window)
   * - each configuration word
     - the cycle of its write

The modulator, the prescaler counter, the lock detector, the monitor's window count, the sequencer,
the flags and the synchronisers run on the reference itself.

When the reference stops, returns or jumps
------------------------------------------

The logic has no clock of its own, so it stops with the reference. Every output then holds its last
value. In LOCK this means lock stays high although the loop has lost its reference, and the pump
drives vtune to a rail. You must watch the reference by other means if that matters.

When the reference returns, the detector sees the phase and count error in the first run and
drops lock within two runs, with ``IRQ_FLAGS.LOSS_OF_LOCK``. The loop reacquires by itself if the
band still reaches the target, and lock rises again. The calibration is kept. If the reference
stopped during CAL, the count in progress is wrong, so request a recalibration.

If the reference jumps in frequency, the target moves with it, because every ratio is relative to
the reference. A jump that the band can still reach is followed by the loop, lock may drop and
rise again, and the monitor reads 0 ppm against the new reference. A jump beyond the band's reach
leaves the loop at a rail with lock low. Request a recalibration to pick a new band.

Register map
------------

Registers are 32 bits at word addresses. A transfer takes one setup and one access cycle, with no
wait state and no error response. Read data is driven combinationally from the address while psel is
high and pwrite low, so it is valid through the access cycle. Each configuration word is clocked only
in the cycle of its write.
Addresses that are not word-aligned read 0 and ignore writes. Unused bits read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Access
     - Reset
   * - 0x00
     - CONTROL
     - read-write
     - 0x0000_8431
   * - 0x04
     - RATIO
     - read-write
     - 0x0D55_5555
   * - 0x08
     - SPREAD_DEPTH
     - read-write
     - 0x0011_1111
   * - 0x0C
     - SPREAD_PERIOD
     - read-write
     - 0x0000_1250
   * - 0x10
     - STATUS
     - read-only
     - 0x0000_0000
   * - 0x14
     - IRQ_FLAGS
     - write 1 to clear
     - 0x0000_0000
   * - 0x18
     - IRQ_ENABLE
     - read-write
     - 0x0000_0007
   * - 0x1C
     - CODES
     - read-only
     - 0x0000_8484
   * - 0x20
     - TIMING
     - read-write
     - 0x8686_2408
   * - 0x24
     - TIMEOUT
     - read-write
     - 0x04B0_0096
   * - 0x28
     - SEARCH_COUNT
     - read-only
     - 0x0000_0000
   * - 0x2C
     - REACH_COUNT
     - read-only
     - 0x0000_0000
   * - 0x30
     - FREQ_ERROR
     - read-only
     - 0x8000_0000
   * - 0x34
     - MONITOR
     - read-write, read-only
     - 0x0000_000D
   * - 0x38
     - DUTY_CONTROL
     - read-write, bit 0 reads 0
     - 0x2806_0A20
   * - 0x3C
     - DUTY_RESULT
     - read-only
     - 0x0000_0000

CONTROL (0x00)
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bits
     - Field
     - Reset
     - Meaning
   * - 0
     - ENABLE
     - 1
     - run the sequence; 0 turns the bias off (OFF)
   * - 1
     - RECAL
     - 0
     - write 1 to recalibrate; reads 0
   * - 2
     - SPREAD
     - 0
     - spread once locked
   * - 3
     - MANUAL
     - 0
     - skip calibration and use the manual codes
   * - 4
     - DITHER
     - 1
     - LSB dither of the modulator
   * - 5
     - QNC
     - 1
     - cancelling DAC on through qnc_en, a cycle after the write (the word qnc runs either way)
   * - 10:8
     - MANUAL_BAND
     - 4
     - band in manual mode
   * - 15:12
     - MANUAL_ICP
     - 8
     - pump code in manual mode (12.5 µA a step)

RATIO (0x04)
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bits
     - Field
     - Reset
     - Meaning
   * - 23:0
     - FRACTION
     - 0x555555
     - fraction of the ratio, in 2\ :sup:`−24`
   * - 27:24
     - INTEGER
     - 13
     - integer part of the ratio; the MASH output spans INTEGER − 1 to INTEGER + 2

SPREAD_DEPTH (0x08) and SPREAD_PERIOD (0x0C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Field
     - Reset
     - Meaning
   * - SPREAD_DEPTH
     - 23:0
     - DEPTH
     - 0x111111
     - fall of the word, in 2\ :sup:`−24` of a ratio unit
   * - SPREAD_PERIOD
     - 15:1
     - HALF
     - 2344
     - half the period in reference cycles; the register reads the period, 4688
   * - SPREAD_PERIOD
     - 0
     -
     - 0
     - reads 0, so the period is always even

STATUS (0x10)
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bits
     - Field
     - Meaning
   * - 3:0
     - STATE
     - sequencer state (table above)
   * - 4
     - LOCK
     - the lock output
   * - 5
     - CAL_ERR
     - the cal_err output (FAULT)
   * - 6
     - SPREADING
     - the triangle is away from the word
   * - 7
     - FREQ_VALID
     - FREQ_ERROR holds a whole clean window
   * - 8
     - COMPARATOR
     - cmp_out through two flops
   * - 16
     - CAUSE bias
     - ready did not come within BIAS_TIMEOUT
   * - 17
     - CAUSE above reach
     - the word counts above the band at 0.30 V
   * - 18
     - CAUSE below reach
     - the spread's bottom counts below the band at 0.85 V
   * - 19
     - CAUSE gain
     - the lock-side count moved the wrong way or not at all
   * - 20
     - CAUSE prescaler
     - four calibration windows held a flagged prescaler sample (not a Johnson code, out of the
       oscillator's reach, or a stopped state)
   * - 21
     - CAUSE no lock
     - no lock within CLOSE_TIMEOUT

CAUSE is cleared when the sequence restarts.

IRQ_FLAGS (0x14) and IRQ_ENABLE (0x18)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each flag is set by its event and cleared by writing 1 to it. An event in the cycle of the clear
keeps the flag set. irq is a flop that rises one cycle after any flag is set whose enable bit is set, and falls one cycle
after the last such flag is cleared.

.. list-table::
   :header-rows: 1

   * - Bit
     - Flag
     - Set when
     - Enabled at reset
   * - 0
     - LOSS_OF_LOCK
     - lock falls in LOCK or SPREAD
     - yes
   * - 1
     - CAL_ERR
     - the sequencer enters FAULT
     - yes
   * - 2
     - NON_JOHNSON
     - a prescaler sample is flagged (not a Johnson code, out of the oscillator's reach, or a stopped
       state) in CAL, CLOSE, LOCK or SPREAD
     - yes
   * - 3
     - LOCKED
     - lock rises
     - no

CODES (0x1C)
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bits
     - Field
     - Reset
     - Meaning
   * - 2:0
     - CAL_BAND
     - 4
     - band chosen by the last calibration
   * - 7:4
     - CAL_ICP
     - 8
     - pump code set by the last calibration
   * - 10:8
     - BAND
     - 4
     - band on the band output
   * - 15:12
     - ICP
     - 8
     - code on the icp output

TIMING (0x20) and TIMEOUT (0x24)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Field
     - Reset
     - Meaning
   * - TIMING
     - 7:0
     - BAND_SETTLE
     - 8
     - cycles from a band change to its count
   * - TIMING
     - 15:8
     - LEVEL_SETTLE
     - 36
     - cycles from a vsel change to its count (0.24 µs)
   * - TIMING
     - 23:16
     - VCO_WAIT
     - 134
     - VCO lasts VCO_WAIT + 1 cycles
   * - TIMING
     - 31:24
     - RETURN_WAIT
     - 134
     - SETTLE lasts RETURN_WAIT + 1 cycles
   * - TIMEOUT
     - 7:0
     - BIAS_TIMEOUT
     - 150
     - cycles in BIAS before FAULT
   * - TIMEOUT
     - 31:16
     - CLOSE_TIMEOUT
     - 1200
     - cycles in CLOSE before FAULT; 0 waits for ever

SEARCH_COUNT (0x28) and REACH_COUNT (0x2C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Field
     - Meaning
   * - SEARCH_COUNT
     - 11:0
     - CHOSEN
     - chosen band at 0.57 V, 96 cycles
   * - SEARCH_COUNT
     - 27:16
     - OTHER
     - the other finalist at 0.57 V, 96 cycles; 0 when band 7 was kept without it
   * - REACH_COUNT
     - 11:0
     - LOCK_SIDE
     - chosen band on the lock side, 192 cycles
   * - REACH_COUNT
     - 27:16
     - FAR_SIDE
     - chosen band on the far side, 32 cycles
   * - REACH_COUNT
     - 31
     - HIGH_SIDE
     - the lock side is 0.85 V

A count of 96 cycles at 13 + 1/3 is 1,280.

FREQ_ERROR (0x30) and MONITOR (0x34)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Field
     - Reset
     - Meaning
   * - FREQ_ERROR
     - 31:0
     - PPM
     - 0x8000_0000
     - core-clock error against the MASH sum, signed; 0x8000_0000 while no valid window is held
   * - MONITOR
     - 4:0
     - WINDOW
     - 13
     - window of 2\ :sup:`WINDOW` cycles, clipped to 8 to 16; a write restarts it
   * - MONITOR
     - 23:16
     - LOCK_DIFFERENCE
     - 0
     - read-only: count less the N sum over the last lock run, signed

DUTY_CONTROL (0x38) and DUTY_RESULT (0x3C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Write the whole word with the start, because every wait field is written with it. ``0x2806_0A21``
starts a reading at the reset waits.

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Field
     - Reset
     - Meaning
   * - DUTY_CONTROL
     - 0
     - START
     - 0
     - write 1 to read both phases, reads 0, ignored while busy
   * - DUTY_CONTROL
     - 3:1
     - STEP_BITS
     - 0
     - lowest bit whose trial waits SETTLE_STEP; 5 to 7 turn the wait off
   * - DUTY_CONTROL
     - 7:4
     - SETTLE_STEP
     - 2
     - cycles waited before the comparator clock of a large code step
   * - DUTY_CONTROL
     - 15:8
     - SETTLE_PHASE
     - 10
     - cycles waited at a start and after each change of phase
   * - DUTY_CONTROL
     - 19:16
     - SETTLE_SWAP
     - 6
     - cycles waited after each change of swap
   * - DUTY_CONTROL
     - 31:24
     - SETTLE_POL
     - 40
     - cycles waited after each change from straight to inverted
   * - DUTY_RESULT
     - 7:0
     - DUTY_P
     - 0
     - read-only: diff of clk_p, two's complement, D = 50 % + 5 % × DUTY_P / 63
   * - DUTY_RESULT
     - 15:8
     - DUTY_N
     - 0
     - read-only: diff of clk_n, two's complement, D = 50 % + 5 % × DUTY_N / 63
   * - DUTY_RESULT
     - 16
     - BUSY
     - 0
     - read-only: a reading is running
   * - DUTY_RESULT
     - 17
     - VALID
     - 0
     - read-only: set when a reading ends, cleared when a start is accepted

For example, ``DUTY_RESULT`` = ``0x0002_16EE`` holds DUTY_P = 0xEE = −18 and DUTY_N = 0x16 = +22, which
read 48.57 % and 51.75 %.
