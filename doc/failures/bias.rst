Design failures: bias generator and loop filter
===============================================

Disabled block drew 43 µA
-------------------------

With en low the block drew 43 µA instead of a few nanoamperes. The pull-up that parks the buffer's
output-gate node at vdd fed the PMOS input pair backwards, because the disabled string held the
reference input at 0 V, and the pair then conducted into its own mirror load. The string switch was
moved from the top to the bottom of the string, so a disabled string floats to vdd and turns the PMOS
pair off. The disabled supply power is now 5 nW at tt and 94 nW at ss_hot.

Preset buffer lost its gain at 0.30 and 0.85 V
----------------------------------------------

The buffer's output stage sets the first-stage output node near vdd less one PMOS gate voltage, and
at first that node sat at 0.53 V. The NMOS input device at the 0.85 V preset then ran in triode, and
vset settled 12 mV low. The node was raised to about 0.7 V by widening the pull-up, and the PMOS input
pair was made narrow so that its tail stays above that node at the 0.30 V preset. The two mirror
loads were lengthened and sized so that their diode voltages sit near the same node, which took the
systematic offset from 5 to 8 mV down to under 4 mV at tt.

Wide single fingers shifted the threshold
-----------------------------------------

A 32 µm PMOS drawn as one finger gave a quarter of the current of the same width in 4 µm fingers,
because the kit model raises the threshold on wide single fingers. Every wide device now uses
fingers of 2 to 6 µm, and every mirror pair shares one finger width.

Ready flag asserted at the wrong time
-------------------------------------

The first comparator set a copy of the PMOS rail current against a copy of the NMOS rail current.
The core forces those two to be equal whenever the NMOS rail has caught up, so the flag rose at 81 %
of the final current at ss_hot and at 173 % during the start-up overshoot at ff_cold. The comparator
now sets a replica of the degenerated branch (xm2 with its own copy of xr0) against 1.04 times the
PMOS rail current. The two are equal only at the operating point, and the flag rises between 89 % and
93 % of the final current at every corner. The start-up kick was moved from the PMOS rail to the NMOS
rail, so the replica leads during start-up and the flag cannot glitch high early.

Zero-current start left vset far off
------------------------------------

Started from the zero-current state with en high, the core ran within 0.3 µs, but vset took more than
2 µs to come down from 0.98 V. The operating point had charged the 70 pF load and the coupling
capacitor of the class-AB stage with the output stage off, so the pull-down had only its rest current
of 60 µA. The bench now judges that start at 4 µs. The same slow discharge applies whenever the
filter is held above vset when the hold switch closes, so the sequencer should close the hold switch
with the filter near 0 V or allow about 2.5 µs.

Varactor load on vtune was taken as a few femtofarads
-----------------------------------------------------

The first filter put C3 at 0.9 pF on the assumption that the oscillator's control input is a few
femtofarads. The oscillator's two varactor banks (280 µm of sg13_lv_pmos at 0.26 µm) present
1.1 to 1.25 pF at vtune over the tune window, which would have halved the R3C3 pole frequency. The
varactor load is now part of the calculation in model/filter.py and the lpf3 bench loads vtune with a
copy of the varactors. C2 dropped to 0.9 pF and R3 to 2.89 kohm to keep 55 degrees at tt.

Pump reference moved with temperature
-------------------------------------

The pump took its reference from the beta multiplier, whose current is set by a K = 4 pair over an
rppd and moves with the devices' thresholds and mobility. Its current times the filter's R1 went from
217 mV at -40 °C to 428 mV at 125 °C at tt (plain ngspice, a DC run of the old cell into the pump's
reference diode), a drift of 33 % where the gain budget allows 3 %. The pump reference is now a
fraction of vdd from the preset string (tpump, 0.4206 of vdd) forced across two rppd resistors of
R1's width. Icp x R1 then depends only on the string ratio, so it holds over temperature and the rppd
spread, and scales with vdd like the vset steps over which calibration measures Kvco.

First pump reference amplifiers carried a drifting offset
---------------------------------------------------------

The first version forced the tap across the resistors with an NMOS sink and a one-stage amplifier
whose output drove the sink gate. The amplifier's output sat near an NMOS gate voltage while its
mirror diode sat near vdd less a PMOS gate voltage, so the input pair's drains were up to 0.1 V apart.
Its own gain at L = 1 µm was about 20, and the offset moved from +2.6 mV to -4.5 mV over temperature
at tt, 1.4 % of the 0.5 V across the resistors. A second version with the resistors to ground and an
NMOS pair at 0.5 V common mode latched with 1 V across the resistors at 125 °C, because its tail was
drawn four times too wide and the loads ran out of headroom. The reference is now a PMOS pair with
NMOS loads into an NMOS gain stage and a PMOS mirror. The gain stage runs at the loads' current
density, so its input rests at the loads' diode voltage, and the offset stays between -0.6 and
+1.6 mV at every corner from -40 to 125 °C.

Pump reference started slowly and rang
--------------------------------------

The amplifier's tail follows the reference it sets, so at enable only a 1 µA start current charged
its 2 pF compensation. ib_cp needed 0.6 µs after enable to reach 90 % and then overshot by 20 to
28 %, and an AC loop-gain run showed 27 to 40 degrees of margin against the mirror pole at pd. The
start current is now 8 µA and the compensation 4 pF with a 3.2 kΩ zero, which gives 69 to 89 degrees.
ib_cp comes within 1 % 0.26 to 0.38 µs after enable (``ib_cp_settle_us``), without overshoot. The
larger start current raised the loads' current density, which took the offset to 3.4 mV, so the gain
stage was cut from five units to three to match it again. Ready then asserted 0.09 to 0.21 µs
after enable, before ib_cp had settled, which the section on the ready flag below corrects.

Preset buffer oscillated into the real filter
---------------------------------------------

The bias bench loaded vset with 70 pF behind the hold switch, and the buffer was stable there. With
the real filter behind the pump's hold gate, only C2 sits at the switch at high frequency, and at the
0.30 V preset, where the PMOS input pair works alone, the buffer oscillated at 88 MHz with an
amplitude that grew to ±25 mV within 4 µs at tt. More capacitance on vset made it worse, because it
pulled the output pole down towards the first stage's. A 1 pF capacitor from the first stage's output
(ox) to vdd now sets the dominant pole there, and the buffer settles at every preset and corner. The
bias bench now loads vset with the lpf3 cell behind the hold-switch stand-in, and ``vset_settle_us``
is the filter input's settling to 5 mV, 0.51 to 0.54 µs.

Oscillator followed the core current over temperature
-----------------------------------------------------

ib_vco, ib_div and ib_buf were mirrored from the beta multiplier, whose current rises about as the
absolute temperature. The oscillator's tail is 64 times ib_vco, so at a held band and vtune the
oscillator moved with the core. A scratch deck of the committed bias block, oscillator and CML
divider, run at each corner's process and supply at -40 and 125 °C, gave these shifts of bands 0, 3
and 7 at 0.57 V. The same deck with the oscillator benches' own source shows what the tank alone
does.

.. list-table::
   :header-rows: 1

   * - Process and supply
     - Core-fed bias
     - ib_vco, -40 and 125 °C
     - Benches' 50 µA source
   * - tt, 1.20 V
     - -3.8 to -4.5 %
     - 41 and 76 µA
     - -1.3 %
   * - ss, 1.14 V
     - -3.0 to -3.9 %
     - 33 and 63 µA
     - -1.4 %
   * - ff, 1.26 V
     - -4.3 to -4.9 %
     - 52 and 93 µA
     - -1.0 %

Calibration runs once and the fine range past the spread is 1 to 2 %, so a part calibrated cold
lost lock hot. The tail also reached 5.6 mA with ff process at 125 °C. The three outputs now come
from a second reference (``xztc_*``) that forces the gate voltage of an NMOS diode near its
zero-temperature-coefficient current across rppd. The same deck gives -1.20 to -1.21 % at tt,
-1.27 to -1.32 % at ss and -1.04 to -1.05 % at ff, and the outputs move by 0.02 to 0.8 % (half the
change from -40 to 125 °C, ``ib_*_drift_pct``).

The first choice, a fraction of vdd over rppd as the pump has, is flat over temperature but moves
with the supply and the sheet. ib_cp reads 42.5 µA at ss_hot and 59.1 µA at ff_cold for 50.2 µA at
tt. The oscillator's start-up gain at ss_hot is 2.95 with 43.8 µA into its tail diode and 3.05 with
48.7 µA, so that reference would have had to run near 55 µA at tt and 65 µA at ff_cold, where the
tail already carries 3.8 mA at 125 °C with 58 µA. The diode's gate voltage moves with process about
as rppd does, so ib_vco now stays between 54.1 µA (ss_hot) and 57.4 µA (ff_cold).

ib_vco is 55 µA rather than 50 µA, because the oscillator benches' ideal 50 µA passes through an
NMOS mirror of L = 0.5 µm whose output sits 0.3 V above its diode. It sinks 52 to 58 µA, and the
oscillator's start-up gain and tail limit were met at that current.

Oscillator sink ran above its feed
----------------------------------

The first ib_vco sink was a plain NMOS mirror. Its diode sat at 0.41 V and its output at the
oscillator's tail diode, 0.85 V at ff_cold, so the sink carried 10.5 % more than its feed at ff_cold
and 7.5 % at tt. Doubling the length to 4 µm cut this only to 9.6 %. The mirror is now cascoded on
both sides, which holds the sink's drain within 17 mV of the diode. The first cascoded mirror was
fed with 10 µA and lagged the reference by 40 ns at start-up, so ready rose while ib_vco was still
at 91 %. The feed is now the full 55 µA into a 1 to 1 mirror.

Detector gates slowed the pump reference
----------------------------------------

The first settling detectors used pairs of 4/2 µm units, 40 µm² of gate on px and on tpump. That
capacitance added a pole to the pump reference's loop, and ib_cp overshot by 7.4 % at start-up at tt,
where it had risen without overshoot before. Pairs of 1/2 µm units, 10 to 12 µm² a side, took the
overshoot back to 0.9 %.

Detector output held ready low at ff and 125 °C
-----------------------------------------------

With mirror loads of 1/4 µm the detectors' settled output sat at 0.29 V at ff and 125 °C, because
the loads ran in strong inversion and needed that drop to shed a tenth of their current. The
minimum-length pull-down on the flag conducted enough at that gate voltage to hold ready low in an
operating point at ff, 1.26 V and 125 °C. The loads are now 4/2 µm, in weak inversion, and the
settled output stays at 0.12 to 0.15 V at ff. The pull-downs act on the hold node, which is charged
with 5 µA, and are 0.5 µm long.

Output reference overshot or crept at start-up
----------------------------------------------

The output reference first took the pump reference's compensation, 4 pF and 3.2 kΩ. Its outputs
then overshot by 5.8 % at start-up at tt, because the amplifier's compensation charges while the
start current slews it and the target zg rises with the current. A 6.4 kΩ zero removed the
overshoot, but left a slow pole near the zero: at ss_hot ib_vco needed 0.44 µs to come within 1 %
and 0.48 µs to come within 0.5 %. An AC run of the broken loop gave 77 to 94 degrees of margin. With
3 pF and 6.4 kΩ the margin is 70 (ff_cold) to 85 degrees (ss_hot), ib_vco is within 1 % 0.24 to
0.30 µs after enable, and the start still overshoots by up to 13 % at ff_cold for about 20 ns.

Ready asserted before the outputs settled
-----------------------------------------

The core's flag rose at 90 % of the core current, 0.09 to 0.21 µs after enable, while ib_cp came
within 1 % only 0.26 to 0.38 µs after enable. The flag now also waits for two settling detectors,
one for each rppd reference, which compare the resistor voltage with its target through a pair with
a designed offset of about 1.5 %. Detectors alone released 6 to 38 ns before the last output was
within 1 %, during the overshoot at ff_cold and the last approach at ss_hot. A tighter offset would
leave too little room for the pairs' mismatch, which would hold ready low for good. The detectors,
the core flag and the enable now discharge a 0.5 pF hold node that 5 µA from the output reference
charges, so every condition must hold for about 55 ns before ready rises. Ready now rises 0.29 to
0.37 µs after enable, 38 to 48 ns after every output is within 1 % (``ready_margin_us``).

Preset buffer oscillated with the pump open
-------------------------------------------

With hold low the pump's preset gates are open, and vset is loaded by their off capacitance alone,
about 50 fF. The output stage then has a high gain and a low pole of its own, so both poles fell
below the crossover with only the 1 pF capacitor at ox. An AC run of the broken loop gave -4 to
28 degrees of margin at tt, and vset swung by 0.3 to 0.9 V peak to peak at the 0.30 and 0.57 V
presets at every corner. The bias bench had not shown it, because it kept vset on the filter. The
bench now opens an ideal switch in series with the hold-switch stand-in at 2 µs, which leaves
copies of ``xpreset_n`` and ``xpreset_p`` as the only load. ``vset_ripple_mv`` is the largest
peak-to-peak vset from 0.7 to 1 µs after each preset step, and it read 796 mV at tt and 858 mV at
ff_cold with the old buffer.

The capacitor at ox was replaced with a 1 pF Miller capacitor from ox to vset through 2.2 kΩ of
rppd, which splits the output pole away from ox whatever the load. The resistor is larger than the
output stage's 1/gm, so the zero lies in the left half-plane. The broken loop now has 71 to 83
degrees of margin with the open pump and with the filter at every preset from ff_cold to ss_hot,
and 72 to 84 degrees with 1 kΩ to 300 kΩ between vset and the filter, the range that the hold
switch passes through. ``vset_ripple_mv`` is 0.10 mV at tt, 0.32 mV at ss_hot and 0.11 mV at
ff_cold. The filter's settling after each step (``vset_settle_us``) grew by 5 to 8 ns.

This buffer still rang if hold was already low at enable, because the coupled pull-down gate
started below its bias and recovered through xgate_r. The section on the first preset after enable
below removes that start.

Oscillator bias read unsettled at ff_cold
-----------------------------------------

At ff_cold the bench's i(vm_vco) alternated by ±1 % from one time step to the next while every node
voltage was still, so ``ib_vco_settle_us`` read 1.18 µs and ``ready_margin_us`` read -0.89 µs. This
is the point-to-point ringing of the trapezoidal rule. The bench now runs trap with ``xmu=0.49``, and
the same run reads 0.23 µs and +0.039 µs. Ready, the currents, the vset levels and the power move
by less than 0.1 %.

Comparator's bias copy slowed the output reference
--------------------------------------------------

The monitor's comparator takes 50 µA from a new output, ib_mon. As a fourth copy of xztc_drive (4 µm by
2 µm, m = 10) it added 80 µm² of gate to the reference's mirror line, and at ss_hot ib_vco then settled
within 1 % only 6 ns after ready rose (ready_margin_us −0.006, against 0.048 before; ``bias`` bench,
schematic). The copy is now 2 µm by 1 µm, m = 10, a quarter of the gate area. It gives 49.9 to 52.5 µA over
the corners, which the comparator's pre-amplifier does not need to be exact, and the margin is 0.030 µs at
ss_hot, 0.047 at tt and 0.039 at ff_cold.

Start-up printed but judged by no row
-------------------------------------

The ``bias`` bench starts the block from all nodes at 0 V, on a 2 µs supply ramp and from the
zero-current state, and printed the result as ``startup_ok``, but the only row on the bench was
``vset_ripple``. A beta multiplier that never left its zero-current state would have passed CI, and so
would a ready flag that came after the sequencer's BIAS timeout. Every start also held code 00, so no
start reached the 0.57 V or 0.85 V preset.

Each start now holds a code of its own and is compared with the level of that code in the bench's
first run. The start from 0 V holds 10, the longest charge of vset, and the start from the
zero-current state holds 00, the longest discharge from about 0.98 V. The ramp holds 01, which the
sequencer drives while it waits for ready. A start counts in ``startup_ok`` once ready is high and
every output has passed half its level, and ``start_vset_error_mv`` and ``start_current_error_pct``
give the worst distance from the settled levels. The rows ``bias_startup``, ``bias_start_vset``,
``bias_start_current``, ``bias_ready_time`` and ``bias_ready_margin`` judge them at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``ready_us``
     - ``ready_margin_us``
     - ``start_vset_error_mv``
     - ``start_current_error_pct``
   * - tt
     - 0.330
     - 0.047
     - 0.18 (from 0 V)
     - 0.004
   * - ss_hot
     - 0.370
     - 0.030
     - 2.46 (zero-current state)
     - 0.013
   * - ff_cold
     - 0.285
     - 0.039
     - 1.64 (zero-current state)
     - 0.007

The figures come from the ``bias`` bench at commit 1b66a70 on the schematic, where ``startup_ok`` reads
1 at the three corners.

Ready rose during the output reference's overshoot when hot
-------------------------------------------------------------

At every 125 °C corner outside sign-off ready rose 11 to 20 ns before ib_vco was within 1 %
(``ready_margin_us`` −0.011 to −0.020 µs, Corners outside sign-off, section Bias), and ss_hot kept only
0.030 µs. A scratch transient of the bench's first run at ff_hot on commit 5ca5ede shows ib_div and
ib_vco overshooting by 7.2 % and 6.6 % 0.20 to 0.21 µs after enable and ib_vco still 2.8 % high when
ready rose at 0.240 µs. The settling detectors are one-sided. Each holds ready low only while its
resistor voltage is below its target, so none of them sees an overshoot, and the 55 ns hold had to
cover it. A scratch DC sweep of a detector copy, with an ideal 5 µA tail and a 5 µA load on the hold
pull-down, shows the output reference's detector releasing 14.7 mV (ff_cold) to 23.2 mV (ss_hot) below
zg, about 3 to 5 % of the target. The release moves furthest from the target when hot, so the
overshoot outlasted the hold there.

A second detector on zr was tried first, a pair with zr on the wide side (11 units against 10) that
holds ready low while zr is above zg. With the lower detector's 1 µm units it added 22 µm² of gate to
zr and raised ib_vco's overshoot at ff_hot from 6.6 % to 8.8 %. With half-width units the overshoot
was 7.7 %, and at tt_hot its output reached only 0.39 V, so it never fully discharged the hold node
and ready rose 4 ns after ib_vco was within 1 %. It was not kept.

The hold capacitor is now 1 pF, so every condition must hold for about 110 ns before ready rises.
Ready rises 55 to 62 ns later than before at every corner run. ib_vco follows the output reference
8 to 10 ns late at the 125 °C corners, and the hold covers that lag as well.

Preset buffer's first preset after enable settled slowly when cold
------------------------------------------------------------------

At ss_cold and sf_cold the first preset after enable took 2.7 to 2.8 µs to come within 5 mV, and the
bench's start-up reference, taken 1.8 µs after enable, had not settled there, so ``startup_ok`` read 0
(Corners outside sign-off, section Bias). While the block is disabled, xdrive_off parks ox at the
supply and the pull-down's gate oy sits at 0 V, so the 2 pF coupling capacitor holds 0.8 to 1.0 V more
than its rest voltage. After enable ox cannot rise above the supply to lift oy, and oy recovers only
through the 400 µm xgate_r, so the pull-down conducts a small part of its rest current for
microseconds.

xgate_start now ties oy to its bias yb until ready rises, so the capacitor charges to its rest
voltage while the bias starts. The bench takes its 0.30 V level (``vset_030_v``), which the start from
the zero-current state is compared with, from the second 00 preset, 0.8 µs after the step from 0.85 V.
It also prints ``vset_first_settle_us``, the time from enable until the filter node stays within 5 mV
of that level.

vset floats in the bench's disabled operating point, and it now starts at 0.06 V at ss_cold and
0.25 V at sf_cold instead of 0.44 V and 0.50 V. Scratch transients of the bench's first run with vset
forced to 0.44 V until enable separate the fix from that change. On commit 40c3640 the filter node
comes within 5 mV of its level in the second 00 preset 0.65 µs after enable at ss_cold, 0.46 µs at
sf_cold and 0.35 µs at tt. The same runs on commit 5ca5ede had not come within 5 mV 2 µs after
enable at ss_cold and sf_cold, and needed 1.85 µs at tt.

With hold low at enable, as the sequencer drives it, and code 01, scratch transients on commit 40c3640
read 0.0015 to 0.0033 mV peak to peak on vset from 0.5 to 1 µs after enable at tt, ss_hot and ff_cold,
against 339 to 460 mV on commit 5ca5ede, and the level is within 0.1 mV of its value 2.3 µs after
enable.

``power_mw`` rose by 30 to 39 µW at every corner with an earlier figure. It is read 1.5 to 1.9 µs
after enable, where the old buffer's pull-down gate was still 24 mV (tt) to 67 mV (ss_cold) below yb
in scratch probes, so the output stage had not yet reached its rest current and the old figure read
low.

Ready and first preset after both fixes
---------------------------------------

The figures come from the ``bias`` bench at commit 40c3640 on the schematic, one run a corner. The
first three corners ran in the sign-off configuration and the others in the scratch configuration of
Corners outside sign-off. The earlier figures are those of commit 1b66a70 (above) and of commit
45ed90d (Corners outside sign-off).

.. list-table::
   :header-rows: 1

   * - Corner
     - ``ready_us``
     - ``ready_margin_us``, before
     - ``ready_margin_us``
     - ``vset_first_settle_us``
     - ``start_vset_error_mv``
     - ``vset_ripple_mv``
     - ``power_mw``
   * - limit
     - ≤ 0.98
     -
     - ≥ 0
     - no row
     - ≤ 5
     - ≤ 5
     - no row
   * - tt
     - 0.389
     - 0.047
     - 0.105
     - 0.603
     - 0.28
     - 0.039
     - 0.722
   * - ss_hot
     - 0.432
     - 0.030
     - 0.091
     - 0.403
     - 0.51
     - 0.097
     - 0.666
   * - ff_cold
     - 0.340
     - 0.039
     - 0.093
     - 0.597
     - 0.39
     - 0.162
     - 0.798
   * - tt_hot
     - 0.352
     - −0.016
     - 0.041
     - 0.546
     - 0.45
     - 0.099
     - 0.738
   * - ff_hot
     - 0.296
     - −0.018
     - 0.039
     - 0.650
     - 0.79
     - 0.335
     - 0.960
   * - ss_cold
     - 0.602
     - 0.061
     - 0.121
     - 0.688
     - 4.27
     - 0.079
     - 0.584
   * - sf_cold
     - 0.458
     - 0.039
     - 0.096
     - 0.379
     - 0.48
     - 0.021
     - 0.645

``startup_ok`` reads 1 and ``start_current_error_pct`` stays below 0.003 % at every corner in the
table. In the ``lock`` bench at tt on commit 40c3640 the model fitted to these blocks spends 0.387 µs in the
BIAS state and locks in 7.287 µs.

The start from the zero-current state at ss_cold ends 4.27 mV below its level, against a limit of
5 mV. It starts with vset at the supply and code 00, so ox is still at the supply when ready rises
and the capacitor charges to 0.65 V instead of its rest voltage. The pull-down's gate then falls about
70 mV below yb as ox returns, and vset undershoots. A scratch transient of that start on commit 40c3640
shows vset at 0.2816 V 3.9 µs after the start and at 0.2854 V after 7.9 µs, against 0.2859 V. The
same start on commit 5ca5ede was still falling through 0.2857 V at 3.9 µs. The sequencer keeps hold
low until ready, with vset unloaded, so it does not make this start.
