LC oscillator design failures
=============================

Each section gives a failure met while the oscillator was designed on the
schematic, its cause and the fix that is now in ``analog/vco.spice`` or in the
oscillator benches.

Varactor centre outside the tune window
---------------------------------------

With the varactor gate on the tank and source, drain and well on ``vtune``, the
C-V transition sat near 1.0 V, above the 0.30 to 0.85 V window. The gate then
follows the tank common mode of about 0.5 V, and the PMOS threshold adds about
0.45 V to it.

The gates are now coupled to the tank through cmim and held at ``vss`` by
rppd, and the wells are tied to ``vdd``. The reverse well bias raises the
threshold, so the centre falls near 0.5 V. The least fine range rose from
7.8 % to 10 % at the same width, in a run that also had the wider tail of the
start-up fix below.

Varactor Q near 2 with the RF model
-----------------------------------

A 100 um varactor of L = 0.5 um drawn as 20 or 100 fingers had a Q between 1.3
and 5 at 4 GHz with ``rfmode=1``. The RF model's well resistance scales with
``ng/w`` per device, so many fingers in one instance add resistance instead of
dividing it.

The varactor is now single 2 um fingers with ``m = wvar/2`` at L = 0.26 um,
which gives a Q of 12 to 60 over the window.

Start-up loop gain of 2.2 at ss_hot
-----------------------------------

The first sizing (wn = 80 um, a 16 um tail mirror unit) gave a loop gain of
2.2 at ss_hot in band 0 at 0.85 V. At 1.14 V the NMOS gate-source voltage and
the PMOS source-gate voltage leave the tail about 0.1 V, so at the operating
point the tail is in triode and the pair carries only 1.7 mA. The coil alone is
85 % of the tank loss at 3.6 GHz, so lowering the other losses could not help.

The mirror unit was widened to 64 um so that the tail works in weak inversion
and carries more current in the same drop, the PMOS wells were moved to the
tail node, and wn was raised to 112 um. The varactor width was cut to 280 um
to make room for the added pair capacitance. The loop gain is now 3.18 at
ss_hot.

Coil subcircuit not found by signoff
------------------------------------

``signoff sim`` stopped with "the schematic of vco has no .subckt
coil_1n5_q10", although the coil model is in the configuration's
``spice.include``. The cell's own files are searched for subcircuits, and
``spice.include`` is not among them.

``analog/vco.spice`` now ends with an ``.include`` of the coil model after its
``.ends``. ngspice warns that the second definition is ignored, and the two
are identical.

Slow frequency settling after start-up
--------------------------------------

Frequencies read in a window 7 to 12 ns after the kick were 10 to 20 MHz below
those read at 40 ns. The tail moves down about 80 mV when the oscillation
starts, the tail's gate-drain capacitance pulls ``ib`` down by about 10 mV,
and ``ib`` recovers through the 50 uA diode with a time constant near 20 ns.
The frequency moves about 2 MHz per mV on ``ib``. A 10 pF bypass on ``ib``
made the dip smaller and the recovery slower, and did not shorten the
settling, so it was not kept.

Stepping ``vtune`` inside one run was tried to save time and read 15 to 25 MHz
high. The gate bias network of the varactor has its own time constant, and
with 20 kOhm it was near 90 ns. That resistor is now 2.6 kOhm, which moves the
corner to about 12 MHz, well above the loop bandwidth, and costs 3 % of tank
loss.

The bench then ran every point from its own operating point for 30 ns and
read the last 5 ns, which still read about 0.3 % low. The entry on the running
bias below replaces this.

Tail current above the mirror ratio while running
-------------------------------------------------

The tail carries 2.43 mA at the operating point at tt and 2.72 mA while the
oscillator runs, against 2.5 mA from the 50 to 1 mirror. The tail swings at
twice the oscillation frequency, and drain-induced barrier lowering in the weak
inversion tail raises its average current. This is not fixed. The current
stays below the 4 mA limit at every corner (2.94 mA at ff_cold). With the
46 to 1 tail of the repaired design the running current is 2.52 mA at tt
against 2.59 mA from the ratio, and 2.65 mA at ff_cold.

Tuning gain peaked in the middle of the window
----------------------------------------------

With one varactor section the local tuning gain of band 5 at tt rose from
about 400 MHz/V at 0.30 V to 700 MHz/V near 0.6 V and fell to 270 MHz/V at
0.85 V, 53 % away from its mean. The gate swings with nearly the whole tank
swing, so the fundamental capacitance follows the C-V curve averaged over a
window about 0.8 V wide, which gives a rounded peak rather than a plateau.
The pair's capacitance also grows with the swing (about 1.6 fF per mV), and
the swing falls as the varactor enters inversion, which takes slope away at
the bottom of the window.

Gate bias staggering alone could not reach the bottom of the window, because
no gate can sit below ground. The varactor is now two sections. The low one
has its wells on vtune, which lowers its threshold by about 0.1 V, and the
high one has its wells on vdd and its gates on a 0.1 V tap. The local gain
between adjacent tune points now stays within about 21 % of its mean.

Band top lost to the second section
-----------------------------------

A section that is still depleted at 0.30 V adds its capacitance to the band
top without adding tuning. The first two-section netlists put the top of
band 7 near 4.15 GHz at tt, against 4.30 GHz before. The pair is most of the
fixed capacitance, so wn was cut from 130 to 100 um and the tail mirror raised
from 50 to 64 units to keep its gm, and the bank unit was cut from 6.7 to
5.36 um because the wider fine range overlaps the bands well.

Start-up gain below 3 at the lock point
---------------------------------------

The start-up bench checked only the ends of the window, where both sections
are either depleted or inverted. At 0.57 V both sections are in their
transition, where the channel resistance makes them lossiest, and the
loop gain at ss_hot fell to 2.95 in band 0 (3.16 for the single section
before). The bench now checks 0.57 V as well. The varactor length was cut
from 0.26 to 0.22 um, which cuts the transition loss by about a third for
about 10 % less capacitance ratio, and the gate resistors were raised by a
quarter.

Running bias far from the operating point
-----------------------------------------

Once the tank swings, the tail gate moves up by about 9 mV, the tail node
down by about 50 mV and the tank common mode down by about 70 mV. The tail
gate settles with a time constant near 17 ns and the frequency moves about
4 MHz per mV on it, so a band started from its operating point is still
1 to 2 MHz low after 60 ns. Each band of the oscillator and drift benches
now starts from the running values of the band before (an ``.ic`` set by
``alterparam``), which settles its first point to about 0.05 MHz in 40 ns.

Each tune step also moves the gates of both sections through their 12 ns
bias networks, so a step is held 25 ns (30 ns for the drift bench's larger
steps) and read from its last two 2 ns windows. The benches stop without
figures if the two windows differ by more than 1 MHz. The benches take about
7 minutes of CPU a corner, over the 2 minutes planned. Shorter steps read the
curve 1 to 2 MHz off.

Tune ramps read the curve off
-----------------------------

Sweeping vtune up and down at 15 to 30 mV/ns and averaging the two ramps was
tried to save time. The two ramps differed by up to 50 MHz, and their average
was still 5 to 15 MHz off the stepped curve near 0.85 V. The tail gate's slow
response to the swing does not act as a plain delay, so it does not cancel
between the two directions. Ramps were not kept.

Tail in triode at ss_hot
------------------------

At ss_hot (1.14 V, 125 C) the 64 to 1 tail of 64 um units kept 67.8 mV of Vsd at rest against a Vsd,sat
of 163.8 mV (the kit model's ``vdss``) and carried 2.34 mA, 68 % of its mirror's 64 x 53.6 uA. While the
tank ran, its cycle mean stayed 25 to 50 mV inside triode in bands 0 and 7 (12 ns transients from the
operating point, schematic oscillator with the divider's merged extraction). The tail shares the supply
with the NMOS gate-source drop (0.53 V) and the PMOS source-gate drop (0.54 V), and its Vsd,sat stays
near 150 mV at 125 C even at four times the width, because the device is then in weak inversion.
The window's driven-swing bench had shown the same point outside its maximum tank-voltage line.

Only lower drops across the pairs give the tail room, so the pair must be wider or carry less current.
A wider pair lowers the band top, and less current lowers the start-up gain, which was 3.105 with little
to spare. The scratch runs below traded these three. The margin is the cycle mean of Vsd less Vsd,sat in
band 7 at 0.30 V, where it is least, and the band top is band 7 at 0.30 V at ff_cold. Both are read
from 12 ns transients from the operating point, which read the margin about 30 mV lower and the band top
about 35 MHz lower than the ``vco`` bench. The bench holds the tail gate at its operating point and
hands each run the state of the run before, and the transients do neither.

.. list-table::
   :header-rows: 1

   * - Tail unit, ratio, wn
     - Margin, ss_hot
     - Start-up gain, ss_hot
     - Band top, ff_cold
   * - 64 um, 64, 100 um (before)
     - -50 mV
     - 3.105
     - 4.164 GHz
   * - 128 um, 48, 130 um
     - 58 mV
     - 3.151
     - 3.964 GHz
   * - 128 um, 40, 100 um
     - 59 mV
     - 2.632
     - 4.309 GHz
   * - 128 um, 48, 110 um
     - 28 mV
     - 2.984
     - 4.150 GHz
   * - 192 um, 48, 110 um
     - 22 mV
     - 3.017
     - 4.147 GHz
   * - 192 um, 46, 115 um, larger coupling capacitors
     - 40 mV
     - 3.011
     - 4.078 GHz
   * - as above, varactor L = 0.21 um
     - 38 mV
     - 3.104
     - 4.091 GHz

A lower current also takes swing away, and the pair's capacitance falls with the swing, so the band top
rose as the ratio fell. The varactor's channel loss in its transition sets the least start-up gain
(band 0 at 0.57 V), and a length of 0.21 um in place of 0.22 um bought back 0.09 of it. The kept design
has 192 um units at 46 to 1, wn = 115 um, and the varactor network of the fourth gain attempt below.
The timer of the tail filter's bypass was widened to one finger of the new unit (12 um), so that it
still carries about 3 uA.

The ``vco`` bench now prints ``tail_margin_mv``, the least cycle mean of the tail's Vsd less its Vsd,sat
over every band and tune point, and ``tail_margin_least_mv``, the least instantaneous value. The row
``tail_margin`` holds the first to at least 30 mV at every corner, because the tail's Vsd dips about
10 mV below its mean at twice the oscillation frequency. ``tail_rest_margin_mv`` gives the margin at the
operating point before the tank swings, which no row judges. At ss_hot the tail is still 40.5 mV inside
triode there and carries 2.14 mA, against 2.50 mA from the ratio, because the pairs' drops are larger
before the swing pulls the common mode down. The start-up row is measured at that point and holds. A
tail that saturates at rest at ss_hot as well would need about 60 mV less across the pairs, which no
width met without losing the band top or the start-up gain.

Local gain fell at the top of the window at ff_cold
---------------------------------------------------

With the high section's gates on a 0.10 V tap, the sign-off run of the two-section varactor read a
local gain of 435 MHz/V over 0.76–0.85 V in band 0 at ff_cold, below the 440 MHz/V of the gain
budget. Near 0.85 V both sections are close to full inversion, so the slope falls off at the top. A
0.13 V tap moves the high section's C–V up and holds the slope at the top. The ``vco`` bench gave
these figures on the schematic.

.. list-table::
   :header-rows: 1

   * - Tap
     - kvco_min, tt
     - kvco_min, ss_hot
     - kvco_min, ff_cold
     - kvco_spread, tt
     - kvco_spread, ff_cold
   * - 0.10 V (kept)
     - 474.8 MHz/V
     -
     - 434.8 MHz/V
     - 17.7 %
     - 21.7 %
   * - 0.13 V
     - 489.6 MHz/V
     - 462.7 MHz/V
     - 451.6 MHz/V
     - 17.7 %
     - 17.8 %
   * - 0.16 V
     - 473.7 MHz/V
     -
     - 452.2 MHz/V
     - 18.9 %
     - 18.2 %

At 0.16 V the bottom of the window lost slope instead (477 MHz/V over 0.30–0.39 V in band 0 at ff_cold).
The start-up gain at ss_hot moved from 3.12 to 3.18 with the 0.13 V tap.

The 0.13 V tap was taken back, and the tap stays at 0.10 V. In the sign-off run with it, every
oscillator row and the transistor loop passed at every corner, but the model's calibration ended in
cal_err at ss_hot (band 4 chosen, where band 2 lies nearer the target, and the fit's largest settling
correction reached 12 MHz), and the logic bench's reach counts at ratio 12.94 read 8 % off the fit. The
cause was not found in the time left. The low slope lies in band 0 at 0.76–0.85 V at ff_cold, 3.62 GHz,
below every frequency the loop locks to, so the row stays listed as unmet with its best figure.

Divider on the tank settled slowly
----------------------------------

With ``div2_cml`` in place of the gate load, almost every point of the oscillator
bench used all its retries, and the two windows of a point stayed 0.4 to 0.6 MHz
apart (tt, schematic divider). A run started from the state of the run before
lost about 0.7 ps of phase over its first 2 ns while the divider's inner nodes,
which are not handed over, found their cycle. The first window, from 0.4 ns,
read about 0.5 MHz low, and later runs of the same point repeated it.

The divider's outputs and its clock gates are now handed over with the other
nodes, the clock gates' means are moved to their bias like the varactor gates,
and the latches start off balance because a symmetric start never leaves it.
The first window opens at 1 ns and both windows are 1.2 ns long, so the
measuring run keeps its 3.4 ns. The post script's limit between windows is
0.6 MHz, the same drift rate as before. At tt 55 of 56 points settle in one run.
The drift bench has the same handover, its first window opens at 1 ns, its
windows are 1.75 ns long and its limit is 0.875 MHz.
Windows of 1.0 ns from 0.9 ns cost the same CPU, because more points needed
their retries.

Note that the tail gate is held at its operating point in every run, as the
filter holds it for microseconds. A single 60 ns run from the operating point
reads about 20 MHz lower at the top of band 7, because start-up pushes the
gate down by about 4 mV and it has not recovered. The bench does not follow that
start, and the loop locks long after it.

Oscillator benches over their run-time budget
---------------------------------------------

The divider adds 15 transistors to the oscillator's own, and its extraction
splits them into single fingers. The CPU time of one run of each bench, on this
machine beside three other workers, is in the table below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Divider
     - tt
     - ss_hot
     - ff_cold
     - Budget, all three
   * - ``vco``
     - schematic
     - 141 s
     - 132 s
     - 136 s
     - 360 s
   * - ``vco``
     - extracted
     - 351 s
     - 381 s
     - 419 s
     - 360 s
   * - ``drift``
     - schematic
     - 163 s
     - 163 s
     - 167 s
     - 360 s
   * - ``drift``
     - extracted
     - 428 s
     - 422 s
     - 408 s
     - 360 s

Shorter windows did not help. Windows of 1.0 ns in the oscillator bench and
1.5 ns in the drift bench sent more points to their retries, and the runs took
as long as before (140 s and 170 s at tt). KLU took 158 s for the oscillator
bench at tt. A shorter probe run would leave band 0 with too few crossings to
hand over. Both benches stay over their budget, the more so once the divider's
layout is in, and a netlist of the extracted divider with its parallel fingers
merged is the next step to try.

Local gain rows moved by the divider's extraction
-------------------------------------------------

With the merged extraction of the divider as the tank's load, the least local gain fell to 434.1 MHz/V at
ss_hot and 433.5 MHz/V at ff_cold against 440, and the local gain's spread from its band mean rose to
25.86 % at ss_hot against 25 (``vco`` bench, clean-clone CI run of 52e3d9d). With the schematic divider the
same rows read 442.9, 445.8 and 24.6 %. The local slope is taken between tune points about 95 mV apart,
and one band's lowest slope sets both rows. The second of the two attempts below met both rows at every
corner, and it was taken back because the logic bench then failed.

Tap and low-section length tried for the window's ends
------------------------------------------------------

With the divider's merged extraction on the tank, band 0 sets both gain rows at every corner, and its
lowest slope lies at 0.76–0.85 V at ss_hot and at both ends of the window at ff_cold. The tap and the
low section's length were varied first, each change in a scratch copy of the ``vco`` bench that sweeps
bands 0 and 7 alone (``build/work/vco/r2/try.sh VARIANT CORNER NAME``, ngspice on the header and cells
that ``signoff sim signoff/sscg.toml vco`` writes). The start-up gain came from the ``vco_startup`` deck
unchanged on the same cells (``build/work/vco/r2/su.sh``). Every figure in the table is from the
schematic oscillator with the extracted divider. The scratch sweep is only a comparison between
variants, because a point's reading depends on the band measured before it (see the next section). It
reads the design with the 0.10 V tap at 442.6 MHz/V at ss_hot, where the whole bench reads 434.1.

.. list-table::
   :header-rows: 1

   * - Variant
     - kvco_min, ss_hot
     - kvco_spread, ss_hot
     - kvco_min, ff_cold
     - kvco_spread, ff_cold
     - Start-up gain, ss_hot
   * - 0.10 V tap (before)
     - 442.6 MHz/V
     - 24.6 %
     - 432.3 MHz/V
     - 21.5 %
     - 3.105
   * - 0.13 V tap
     - 463.6 MHz/V
     - 20.6 %
     - 427.3 MHz/V
     - 21.6 %
     - 3.157
   * - low section at L = 0.26 um
     -
     -
     - 438.1 MHz/V
     - 27.5 %
     - 2.958
   * - low section at L = 0.24 um, 0.13 V tap
     - 463.9 MHz/V
     - 23.2 %
     - 452.8 MHz/V
     - 19.9 %
     - 3.080
   * - low section at L = 0.24 um, 0.15 V tap
     - 476.2 MHz/V
     - 20.7 %
     - 434.9 MHz/V
     - 22.3 %
     - 3.129
   * - as above, 70 and 112 fingers, 0.13 V tap
     - 481.2 MHz/V
     - 20.8 %
     - 438.2 MHz/V
     - 22.6 %
     - 3.097

A higher tap lifts the top of the window and takes slope from its bottom at ff_cold. A longer low
section adds capacitance ratio and moves its C-V down, which lifts the bottom, but its channel loss took
the start-up gain below 3 at L = 0.26 um. At L = 0.24 um the spread at ss_hot rose to 23 % because the
middle of the window gained as much as its ends. A shorter low section moves its C-V up instead
(kvco_min 396 MHz/V at L = 0.18 um, ff_cold). No variant of this kind held margin at both corners, so
none was kept.

First tune point of the oscillator bench reads low
--------------------------------------------------

Band 0 at 0.30 V is the bench's first point, and its measuring run has none of the handover offsets that
every later run learns (about -5 mV on the varactor gates, -3 mV on vtune and -0.4 mV on the tail gate
at ff_cold). A scratch sweep that returns to 0.30 V after 0.39 V read band 0 at 3.94076 GHz against
3.93544 GHz on the first visit at ff_cold, and 4.05417 against 4.05335 GHz at ss_hot (design with the
0.10 V tap, bands 0 and 1, scratch deck ``build/work/vco/r2/vco_rep.sp`` run by ``try.sh``). The first visit therefore reads the slope of band 0
over 0.30–0.39 V about 55 MHz/V low at ff_cold, and band 1 beside it reads 15 to 20 % higher. The same
sweep read band 1 at 0.30 V 3 MHz apart on its two visits, so a point's reading depends on the run
before it by more than the 0.28 MHz that the two windows are held to. The bench was not changed then,
and its first point set kvco_min and kvco_spread at tt and ff_cold in the runs below.

With the lower tail current of the repaired tail the first point read 28 MHz low at ff_cold, and the
slope of band 0 over 0.30–0.39 V fell to 294 MHz/V against 612 MHz/V in band 1. The bench now measures
the first point three times, each run starting from the end of the one before and the later two with
the offsets that the first has learned, and keeps the third if its windows agree. With the 0.13 V tap at
ff_cold the point then read 3.93301 GHz against 3.90487 GHz, and the slope of band 0 over 0.30–0.39 V
601 MHz/V. The two added runs cost about 3 % of the bench.

Calibration with the 0.13 V tap at ss_hot
-----------------------------------------

The ``model`` bench at ss_hot was run again with the 0.13 V tap alone and the present logic
(``signoff sim build/work/vco/r2/scratch.toml model --corner ss_hot -D
vco_file=build/work/vco/r2/v_t13.spice``, a scratch configuration that differs from
``signoff/sscg.toml`` only in the oscillator's file). The search chose band 2, the pump code was 10,
cal_err stayed low, and lock took 6.75 us. The fit's largest settling correction was -16.3 MHz, inside its
30 MHz limit. The cal_err of the earlier run did not repeat, so its cause was not found, and it may have
come from a version of the logic or of the divider's netlist that is no longer in place.

Coupling capacitors sized for the window's ends
-----------------------------------------------

Each section reaches the tank through its coupling capacitor, so the slope it gives scales with
(Cc/(Cc+Cv))^2. The high section's capacitor was only about 4 times the section's inverted capacitance,
a factor near 0.64, and that section alone holds the slope at 0.85 V. Its capacitor was raised to about
6 times (4.9 pF) and the low section's to about 8 times (5.2 pF). Each gate resistor was raised with its
capacitor (3.6 and 5.2 kOhm) to keep its loss on the tank, and the tap was raised to 0.13 V. The scratch
sweep of bands 0 and 7 read these steps:

.. list-table::
   :header-rows: 1

   * - Variant
     - kvco_min, ss_hot
     - kvco_spread, ss_hot
     - kvco_min, ff_cold
     - kvco_spread, ff_cold
     - Start-up gain, ss_hot
   * - high Cc x 1.5
     - 460.7 MHz/V
     - 23.6 %
     - 459.4 MHz/V
     - 19.1 %
     - 3.050
   * - and high R x 1.3
     -
     -
     - 463.1 MHz/V
     - 18.3 %
     - 3.066
   * - and 0.13 V tap
     - 474.9 MHz/V
     - 20.6 %
     - 444.6 MHz/V
     - 20.7 %
     - 3.124
   * - and low Cc x 1.4, low R x 1.2 (kept)
     - 492.9 MHz/V
     - 18.6 %
     - 450.1 MHz/V
     - 20.8 %
     - 3.108

The last variant was put in ``analog/vco.spice``. Its sign-off benches on the schematic oscillator with
the extracted divider gave the figures below (``signoff sim signoff/sscg.toml BENCH --corner CORNER``).

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - tt
     - ss_hot
     - ff_cold
   * - kvco_min (``vco``)
     - 466.9 MHz/V
     - 491.7 MHz/V
     - 451.2 MHz/V
   * - kvco_spread (``vco``)
     - 20.6 %
     - 18.7 %
     - 20.5 %
   * - f_low_ghz (``vco``)
     - 3.661 GHz
     - 3.700 GHz
     - 3.599 GHz
   * - f_high_ghz (``vco``)
     - 4.296 GHz
     - 4.402 GHz
     - 4.167 GHz
   * - overlap_min_mhz (``vco``)
     - 293.8 MHz
     - 297.3 MHz
     - 287.5 MHz
   * - fine_min_pct (``vco``)
     - 8.46 %
     - 8.60 %
     - 8.31 %
   * - tail_ma (``vco``)
     - 3.30 mA
     - 3.07 mA
     - 3.55 mA
   * - startup_gain (``vco_startup``)
     -
     - 3.108
     -
   * - drift_room (``drift``)
     - 2.40 %
     - 2.05 %
     - 1.10 %
   * - lock_time (``model``)
     - 6.79 us
     - 7.37 us
     - 6.05 us
   * - model_cal_err (``model``)
     - 0
     - 0
     - 0
   * - spread_off (``model``)
     - -3.7 ppm
     - -0.4 ppm
     - -3.3 ppm
   * - spread_top (``model``)
     - 7.4 ppm
     - 9.2 ppm
     - 7.4 ppm
   * - vco_pn (``model``, stretch, tt)
     - -108.6 dBc/Hz
     -
     -
   * - jitter_ratios (``model``, open)
     - 3.95 ps
     - 4.60 ps
     - 4.44 ps
   * - window_lines (``window``)
     - 0.51 %
     - 0.45 %
     - 0.41 %

At every corner the spreading run held lock with no drop, a depth of 0.501 % and a rate near 31.95 kHz,
and both drift runs held lock inside the window. The larger gate resistors cost about 0.3 dB of the
phase noise at tt, because their terms rose from -120.1, -118.0 and -123.9 dBc/Hz (low, high and tap,
clean-clone CI run of 1fc995b) to -119.1, -116.5 and -122.6 dBc/Hz. The drift room at ff_cold fell from
1.83 %, because the top of band 7 came down by 31 MHz.

The open row jitter_ratios moves with the change. The former oscillator was run through the same
``model`` bench with the same logic and blocks (scratch configuration, ``-D
vco_file=build/work/vco/r2/vco_orig.spice``) for comparison:

.. list-table::
   :header-rows: 1

   * - Oscillator
     - jitter_ratios, tt
     - jitter_ratios, ss_hot
     - jitter_ratios, ff_cold
     - vco_pn, tt
   * - 0.10 V tap, former capacitors
     - 4.08 ps
     - 4.98 ps
     - 4.00 ps
     - -111.5 dBc/Hz
   * - kept design
     - 3.95 ps
     - 4.60 ps
     - 4.44 ps
     - -108.6 dBc/Hz

At ff_cold the lock for ratio 12.94 moved from band 4 to band 5, and the pump gain of its jitter run
rose from 1.077 to 1.087. The phase noise depends on the lock point, which the band search sets. With the
former oscillator the search locked at tt in band 2 at 0.420 V, and with the kept design in band 5 at
0.562 V. At ss_hot, where both lock in band 2 near 0.5 V, the three gate-bias terms are 0.4 to 0.5 dB
higher with the kept design.
Before the change the gain rows read 471.2, 434.1 and 433.5 MHz/V and 17.7, 25.9 and 21.0 % at tt,
ss_hot and ff_cold, the start-up gain 3.105, the drift room 2.25, 2.03 and 1.83 %, and jitter_ratios
4.05, 4.78 and 3.79 ps (clean-clone CI run of 2d2d67a).

The least gain at tt and ff_cold is the slope from the first tune point of band 0 (see "First tune
point of the oscillator bench reads low"), and at ss_hot it is band 0 over 0.76–0.85 V. Over 0.76–0.85 V band 0 now reads 523 MHz/V at
tt, 492 at ss_hot and 489 at ff_cold, against 434 MHz/V at ss_hot and ff_cold before. The band top at ff_cold
fell from 4.198 to 4.167 GHz, 67 MHz above its limit, because the larger capacitors add fixed
capacitance. By hand (R times the gate's capacitance) the gate networks now settle with about 20 ns
(low) and 30 ns (high) in place of 12 ns. The model's fit read its largest settling correction at
21.7 MHz at ss_hot and 22.9 MHz at tt, against 12.3 and 13.0 MHz in the clean-clone CI run of 1fc995b
and a 30 MHz limit. Each is the first step of a fit chain, where the
start of the oscillation shifts the gates' means.

The logic bench failed 2 of its 143 checks with this oscillator (``signoff sim signoff/sscg.toml logic``,
no_corners, model fitted at tt). In the cases that start the prescaler at 1011 and lock at 13.33, the
search chose band 5 with the gain measured above 0.57 V, and lock rose 9.39 us after reset, 3.43 us after
hold was released. The bench reads the status 1400 reference cycles after the release, just before that,
so "lock asserted" failed. With the former oscillator and every other file the same, the bench passed all
143 checks, chose band 4 and locked 1.86 us after the release. The oscillator was therefore taken back to
the 0.10 V tap and its former capacitors, and kvco_min and kvco_spread stay unmet with their figures of
the clean-clone CI run of 2d2d67a. Why band 5 acquires so much more slowly in the model was not found.

Gain rows on the repaired tail
------------------------------

This is the fourth attempt at kvco_min and kvco_spread. The coupling capacitors of the third attempt
(5.2 and 4.9 pF) were put back on the repaired tail of "Tail in triode at ss_hot". The lower tail current
takes swing away, and a smaller swing averages each section's C-V over a narrower window, so the local
gain peaks higher in the middle of the window (up to 839 MHz/V in band 7 at ss_hot) and falls further at
its ends. With the 0.13 V tap of the third attempt, band 0 read 444.7 MHz/V over 0.76–0.85 V at ff_cold,
27.2 % below its mean. A 0.15 V tap lifted the top of the window to 458.4 MHz/V at 24.3 %, and a 0.17 V
tap read 464.7 MHz/V at 24.2 %, no better on the spread, because the bottom of the window lost as much
(scratch runs of the whole ``vco`` deck, ff_cold, on the cells that ``signoff sim`` wrote). The 0.15 V tap
was kept.

With gate resistors of 3.6 and 5.2 kOhm, raised with the capacitors as in the third attempt, the
``lock`` bench stopped in the model's oscillator fit at tt. Band 4 at 0.57 V was still 32.7 MHz from
settled at the end of the first step after a cold start, against the fit's 30 MHz limit (22.9 MHz in the
third attempt). The gates' bias networks set that settling, so the resistors were cut to 2.6 and
3.75 kOhm. The fit deck then read 24.2 MHz, and the start-up gain at ss_hot fell from 3.110 to 3.058. The
same change moved the spread by less than 0.8 points and the least gain by less than 1 MHz/V.

The kept design gave the figures below (``signoff sim signoff/sscg.toml BENCH --corner CORNER`` on
commit ca757cd, schematic oscillator with the divider's merged extraction on the tank). The figures of
the design before, from the clean-clone CI run of 2d2d67a, are in parentheses where a row held one.

.. list-table::
   :header-rows: 1

   * - Row or figure (bench)
     - tt
     - ss_hot
     - ff_cold
   * - kvco_min (``vco``)
     - 486.3 (471.2) MHz/V
     - 452.7 (434.1) MHz/V
     - 459.1 (433.5) MHz/V
   * - kvco_spread (``vco``)
     - 23.2 (17.7) %
     - 24.6 (25.9) %
     - 24.7 (21.0) %
   * - tail_margin (``vco``)
     - 181.5 mV
     - 73.4 mV
     - 293.9 mV
   * - tail_margin_least_mv (``vco``)
     - 170.2 mV
     - 65.0 mV
     - 279.3 mV
   * - tail_rest_margin_mv (``vco``)
     - 48.5 mV
     - -40.5 mV
     - 166.8 mV
   * - tail_current (``vco``)
     - 2.52 (3.29) mA
     - 2.43 (3.06) mA
     - 2.65 (3.54) mA
   * - osc_low (``vco``)
     - 3.650 GHz
     - 3.675 GHz
     - 3.607 GHz
   * - osc_high (``vco``)
     - 4.288 GHz
     - 4.355 GHz
     - 4.192 GHz
   * - band_overlap (``vco``)
     - 306.3 MHz
     - 295.2 MHz
     - 309.7 MHz
   * - osc_fine (``vco``)
     - 8.82 %
     - 8.60 %
     - 8.88 %
   * - startup_gain (``vco_startup``)
     - 3.665
     - 3.058 (3.105)
     - 4.169
   * - drift_room (``drift``)
     - 2.37 (2.25) %
     - 2.02 (2.03) %
     - 1.15 (1.83) %

Every row of the oscillator is met at every corner. The spread is the closest, 0.3 points inside its
limit at ss_hot and ff_cold. At both corners band 0 over 0.76–0.85 V sets the spread and the least gain,
24.6 and 24.7 % below its band's mean of 601 and 610 MHz/V. The band top at ff_cold is 92 MHz above its
limit. The drift room at ff_cold fell from 1.83 to 1.15 %, which is still 11 times its limit.

The ``lock`` bench at tt locked 7.28 us after reset (model fitted at tt, largest settling correction of
the fit 24.2 MHz). The logic bench passed all 173 of its checks (``signoff sim signoff/sscg.toml logic``,
no_corners, model fitted at tt), including both cases at ratio 13.33 that failed in the third attempt.
In the case that starts the prescaler at 1011 the search chose band 6, which the fit also gives, and
lock asserted. With every band scaled by 0.9940 and 0.9945 the core clock came within 100 ppm 7.10 and
7.05 us after reset.

The ``model`` bench at tt chose band 6 and pump code 6, locked in 7.11 us, held lock through the
spreading period and both drift runs, and read the oscillator's phase noise at -110.0 dBc/Hz at 1 MHz.
The open row jitter_ratios read 4.22 ps at tt, against 4.08 ps in the clean-clone CI run of 349bde2. The
model bench was not run at ss_hot or ff_cold, where the fit's settling correction is not known for this
design. The ``window`` bench at tt placed the committed point inside every line with 2.66 % of margin and
read the lines within 0.66 % of the transients. It found one disagreement, in grid point 14 (wn = 120 um,
cvmax = 1.3 pF), where the window puts the band top at 4.148 GHz and the transient at 4.127 GHz, on
either side of the window's 4.14 GHz target.

Bench reads above the settled oscillator
----------------------------------------

The ``vco`` testbench measures each band and tune point in runs of 3.4 ns, each started from the node
states that the run before handed over, and calls a point settled when two 1.2 ns windows agree within
0.28 MHz. Since the fourth gain-row attempt, the varactors' gates sit behind 2.6 and 3.75 kΩ and 5.2 and
4.9 pF, and they relax for 50 to 100 ns after the tank starts, because the growing swing shifts them
through the varactors' charge. No 3.4 ns run resolves that, so the bench reads a frequency that the
oscillator leaves.

.. list-table::
   :header-rows: 1

   * - Point
     - ``vco`` bench
     - Settled, 150 ns transient
     - Bench high by
   * - band 6 at 0.57 V, tt
     - 4.0534 GHz
     - 4.0087 GHz
     - 1.1 %
   * - band 7 at 0.30 V, ff_cold
     - 4.1874 GHz
     - 4.1131 GHz
     - 1.8 %

The settled figures come from scratch transients of the bench's own circuit and netlist (the divider's
merged extraction at ``pre_layout=1`` on the tank), with the bands and vtune held, read over the last
3 ns. On them ``osc_high`` at ff_cold is 4.113 GHz against 4.10 GHz, a margin of 0.3 %. The gain rows come
from the same points and are not confirmed. The fix is a start that settles the gates, for example a
handoff that sets each gate's mean to its bias, since its resistor carries no DC current, or runs long
enough to resolve the relaxation. It is open.

Tail gate held at its starting level
------------------------------------

The ``vco`` testbench feeds the tail's diode from an ideal 50 µA reference. In the loop the bias block
feeds it (55.7 µA at tt), and the model's fits hold the diode's gate at the bias block's level. The tail's
own gate sits behind the 0.5 MΩ filter and about 53 pF, some 26 µs, so within any bench it keeps the level
that its starting operating point gives it. Band 7 at 0.30 V at ff_cold runs at 4.0676 GHz with the tail
gate at 0.8775 V when the tank starts from a 0.1 V kick, and at 4.1333 GHz with the gate at 0.8834 V when
it starts near full swing. That is 1.6 % for 6 mV of tail gate, and each run is flat to 0.5 MHz over its
last 100 ns (scratch transients of the fit's circuit of 300 and 150 ns). The former varactor coupling
(4.0701 GHz) and the tool's ``pre_layout=0`` divider (4.0708 GHz) move the lower reading little.

The steady level is set by the tail gate's leakage through the filter, and no run reaches it. The fit's
chains started with a 0.1 V kick until the fit stopped past its settling limit at 125 °C (Model failure
note), and they now start near full swing, so the fit reads the upper level. At the lower level band 7 does
not reach the 4.10 GHz of ``osc_high`` at ff_cold, and the model's run at ratio 13.67 asked band 7 for
0.2 V and read 10.5 ps of deterministic jitter there. The benches must start the tail gate at its steady
level, and the oscillator's pull by its tail current must be weighed against the range. It is open.

KLU moves the oscillator benches' frequencies
---------------------------------------------

KLU was tried in place of Sparse on the ``drift`` deck to shorten it. The first twelve runs at -40 °C
took 13.5 s of CPU against 14.6 s, but the four points that they measure moved by -1.1, -0.4, +0.3
and +2.4 MHz (band 2 at 0.30 V read 4.07028 against 4.06788 GHz), ten times the 0.22 MHz by which the
bench lets a point's two windows differ. The two solvers stop Newton's iterations at slightly different
solutions, and each handover carries that difference on into the next run's state, which the bench reads
before it has settled. The ``drift`` and ``vco`` decks therefore keep Sparse. A window grid transient, which
starts every oscillator from its own operating point, read the same four frequencies to within 2 kHz with
KLU at tt, and the window's grid and start-up decks used it for a while. At ff_cold KLU then found the
first start-up deck's matrix singular (node ``xbias_high_n.nr1#i1``, clean-clone CI run of 4447160), where
Sparse solves it, so both decks are back on Sparse.
