motive-spread datasheet
=======================

motive-spread generates a 2 GHz core clock in two phases from a 150 MHz reference on IHP SG13G2 at 1.2 V.
A pn-complementary LC oscillator at 4 GHz is divided by two in CML and buffered to CMOS, and a type-II
third-order charge-pump loop of 1.5 MHz bandwidth locks it at the fractional ratio 13 + 1/3 through a
multi-modulus divider and a MASH 1-1 modulator. This edition covers the first closed loop. Every block is
a schematic with junction areas and estimated wire loads, and nothing is drawn yet. The calibration logic,
the spreading and the monitor are not built yet, and their rows are listed as pending.

Every figure names its run. A row figure comes from the whole sign-off run (``signoff run
signoff/sscg.toml``), a block figure from that block's own bench (``signoff sim signoff/sscg.toml BENCH
--corner CORNER``).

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

Loop top pins
-------------

The loop top is ``analog/pll.spice``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V supply and ground
   * - ref_clk
     - in
     - 150 MHz CMOS reference
   * - en
     - in
     - bias enable, high to run
   * - ready
     - out
     - bias current within about 10 % of its final value
   * - vsel1, vsel0
     - in
     - preset voltage: 00 gives 0.30 V, 01 and 11 give 0.57 V, 10 gives 0.85 V (ratiometric to vdd)
   * - hold
     - in
     - high parks the pump and ties vtune to the preset voltage
   * - band2..band0
     - in
     - oscillator band, 7 is the highest frequency
   * - icp3..icp0
     - in
     - pump current, code × 12.5 µA
   * - p2..p0
     - in
     - divider word, N = 8 + p, taken at each rising edge of div_clk
   * - clk_p, clk_n
     - out
     - 2 GHz core clock, two phases, 100 fF each
   * - div_clk
     - out
     - divider output to the logic, rising edge active
   * - mon_p, mon_n
     - out
     - monitor taps of the core clock
   * - vtune
     - out
     - oscillator control voltage (observation)

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Run
     - Source
   * - `osc_low` lowest frequency (GHz)
     - ≤ 3.90
     - 3.649
     - 3.680
     - 3.600
     - `vco` bench
     - schematic
   * - `osc_high` highest frequency (GHz)
     - ≥ 4.10
     - 4.297
     - 4.396
     - 4.169
     - `vco` bench
     - schematic
   * - `band_overlap` least overlap (MHz)
     - ≥ 1
     - 233.7
     - 229.1
     - 226.5
     - `vco` bench
     - schematic
   * - `osc_fine` least fine range (%)
     - ≥ 6
     - 7.20
     - 7.17
     - 6.95
     - `vco` bench
     - schematic
   * - `startup_gain` start-up loop gain
     - ≥ 3
     -  
     - 3.42
     -  
     - `vco_startup` bench
     - schematic
   * - `loop_lock_tt`, `loop_lock` frequency error (ppm)
     - ≤ 100
     - 4.44
     - 3.57
     - 5.07
     - `loop` bench, settling run
     - fitted oscillator and dividers, transistor PFD, pump, filter, bias
   * - `loop_vtune` tune voltage at lock (V)
     - 0.30–0.85
     - 0.566
     - 0.567
     - 0.537
     - `loop` bench, settling run
     - as above
   * - `power` whole loop (mW)
     - ≤ 24
     - 7.20
     -  
     -  
     - `loop` bench, ten-cycle run
     - schematic, every block in transistors
   * - divider counts wrong / correction sign right
     - 0 / 1
     - 0 / 1
     - 0 / 1
     - 0 / 1
     - `loop` bench, ten-cycle runs
     - schematic, every block in transistors
   * - `duty_low` least duty cycle, 20 samples (%)
     - ≥ 48
     - 49.30
     - 49.15
     - 49.39
     - `duty` bench
     - schematic (row asks for extracted)
   * - `duty_high` greatest duty cycle, 20 samples (%)
     - ≤ 52
     - 50.65
     - 50.68
     - 50.65
     - `duty` bench
     - schematic (row asks for extracted)
   * - `phase_skew` (stretch) worst skew (ps)
     - ≤ 5
     - 5.73
     - 6.07
     - 5.20
     - `duty` bench
     - schematic, unmet
   * - `window_grid` grid points
     - ≥ 16
     - 16
     - 16
     - 16
     - `window` bench
     - schematic
   * - `window_disagree` (stretch) disagreements
     - ≤ 0
     - 0
     - 0
     - 1
     - `window` bench
     - schematic, unmet

Blocks
------

The figures are from each block's own bench on its schematic (``signoff sim signoff/sscg.toml BENCH``), at tt
unless a corner is named, as last run on the schematics of this edition.

.. list-table::
   :header-rows: 1

   * - Block
     - Transistors
     - Figures (bench)
   * - Bias (``bias``)
     - 49
     - ready in 0.16 µs (0.25 µs at ss_hot), 50 µA outputs, vset settles in 0.12 µs into 70 pF, 0.31 mW
       (``bias``)
   * - Oscillator (``vco``)
     - 17
     - wn 130 µm, wvar 260 µm from the design window, 2.75 mA tail, Kvco −495 to −620 MHz/V, band step
       at most 1.4 %, 0.46 V single-ended swing (``vco``)
   * - CML divide-by-two (``div2_cml``)
     - 15
     - divides 3.5–4.6 GHz at every corner, 30 fF per side at the tank, 1.16 mW (``div2``)
   * - Core-clock buffer (``clkbuf``)
     - 28
     - duty cycle 49.1–50.7 % over 20 mismatch samples at every corner, 2.3 mW (``duty``)
   * - Multi-modulus divider (``mmd``)
     - 92
     - every ratio 8 to 15 counted right at every corner, works at 2.4 GHz, 167 ps clock to output,
       0.16 mW (``mmd``)
   * - Phase-frequency detector (``pfd``)
     - 38
     - reset pulse 315 ps (227 ps at ff_cold), no dead zone (``pfd_cp``)
   * - Charge pump (``cp``)
     - 37
     - 102 µA at code 8, up/down mismatch at most 0.9 % (1.6 % at ff_cold) over 0.30–0.85 V, 0.13 mW with
       the detector (``pfd_cp``)
   * - Loop filter (``lpf3``)
     - 0
     - R1 5.08 kΩ, C1 60 pF, C2 0.9 pF, R3 2.89 kΩ, C3 1.0 pF; crossover 1.50 MHz, margin 55.8° and
       peaking 2.2 dB at the design gain (``lpf3``)

Modulator
---------

``rtl/mash2.sv`` is a MASH 1-1 of a 24-bit fraction with one LSB of dither from a 15-bit LFSR. It computes
N on the rising reference edge and launches p = N − 8 on the falling edge, half a reference period from
the divider's load point in lock. Its testbench (``tests/rtl``, Icarus) checks range, mean ratio, noise
shaping, p timing and reset in 56 checks.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ref_clk
     - in
     - 1
     - 150 MHz reference
   * - rst_n
     - in
     - 1
     - synchronised reset, active low
   * - integer_part
     - in
     - 4
     - integer part of the ratio (13 for 13 + 1/3)
   * - fraction
     - in
     - 24
     - fraction (0x555555 for 1/3)
   * - dither_en
     - in
     - 1
     - LSB dither on
   * - divide
     - out
     - 4
     - N, on the rising edge
   * - p
     - out
     - 3
     - N − 8, on the falling edge

Known limitations
-----------------

- Random jitter, phase noise and the reference spur are not estimated yet.
- The phase skew of the two core-clock phases reaches 5.2–6.1 ps over mismatch against the 5 ps stretch
  bar (``duty`` bench).
- C1 needs 0.55–0.83 µs to reach the preset voltage through R1 while hold is asserted (``pfd_cp`` bench).
- The vset levels follow the supply, so they move ±5 % with vdd.
