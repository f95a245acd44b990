Core-clock buffer failures
==========================

These failures were met while ``clkbuf`` was redesigned so that its duty cycle no longer rests on one
inverter's n/p ratio, and while it was drawn. Unless a section says otherwise, the figures come from the
``clkbuf`` testbench on the schematic, run with ``signoff sim signoff/clkbuf.toml clkbuf``, 20 mismatch
samples at tt.

Current-mirror converter too slow to match
------------------------------------------

The first converter was one NMOS pair on u_p and u_n with two PMOS diode loads. Each output was pulled up by
a mirror of one side's current and pulled down, through a second mirror, by the other side's, so it switched
where the two currents crossed. The output crossed mid-supply 110 ps to 130 ps after the input crossing, and
the worst sample was 5.9 points from 50 % (sigma 1.5 points). A per-device mismatch sweep put about a point
on each mirror. A mirror's gain error moves the edge by that fraction of the transition time, and the off
side's diode turned off slowly because nothing kept it biased. A 50 µA bleed into each diode, a 0.4 mA tail
and a resistive feedback inverter on the output each left the worst sample above 5.6 points. The converter
was dropped in favour of AC-coupled slicers.

Complementary self-biased amplifier at the pre-amplifier's common mode
----------------------------------------------------------------------

A converter with an NMOS and a PMOS pair, both on u_p and u_n and with tails biased from its own reference
node, did not toggle when coupled directly. The pre-amplifier's common mode (0.9 V) leaves the PMOS pair
almost off. AC-coupled to a 0.55 V bias, it toggled but its reference node swung by 0.3 V, the outputs
crossed 90 ps and 155 ps after the two input crossings, and the nominal duty cycle was 8.7 points off.

Replica-biased slicers
----------------------

Slicers biased from a diode-connected replica inverter, rather than from their own outputs, moved by only
0.47 points from the sf to the fs corner. Each slicer's trip point then differs from the replica's by its
own mismatch, and at the slicer input the edge rises by only 2.5 mV/ps, because the slicer's Miller
capacitance takes half the coupled swing. The worst sample was 1.67 points at tt, and the ``duty`` testbench
gave 47.29 % at tt sample 2 with a 13.4 ps phase skew. Each slicer was then biased from its own output through
10.9 kΩ, which held it at its own trip point and removed its mismatch. The price is the n/p dependence that the
table in the duty-cycle guide gives.

Latch between the slicers held its state
----------------------------------------

With the latch between b_p and b_n at half the slicer's width (3 µm and 4.5 µm against 6 µm and 9 µm), the
slicers could not flip it, the outputs stood still and every measure failed. At a quarter of the slicer it
toggled but added hysteresis, so the slicers flipped it late and the slicer mismatch moved the edges by up to
2 points. With the slicers biased from their own outputs, a latch of 6 µm and 6 µm raised the power to
3.41 mW at tt. The latch is now 0.75 µm and 1.13 µm against the slicer's 12 µm and 12 µm.

Coupling capacitors settling for 8 ns
-------------------------------------

With the slicers AC-coupled, a run that starts with the coupling capacitors charged to the wrong voltage
settles with the bias resistor's time constant, and the duty cycle crept by 0.9 points over the first 5 ns.
The ``clkbuf`` testbench now starts both input trapezoids at their mean, so the capacitors start charged to
their final voltage. The ``duty`` testbench starts the divider apart with ``.ic`` and is settled to 0.01
points after 4.5 ns, so it measures four cycles from 4.5 ns with a 5 ps step.

Output cross-coupling does not centre the duty cycle
----------------------------------------------------

Cross-coupled inverters between clk_p and clk_n (2 µm and 4 µm) left both phases at 49.5 % and added
0.18 mW. The two phases switch together, but the duty cycle is measured at half the supply, where a rising
edge that is slower than the falling edge still shortens both high times. The centre at tt is set instead
by the driver's PMOS width, 0.33 points per µm. Note that this width also moves the duty cycle when the
pre-amplifier or slicer sizes change, so it must be checked after every such change.

Extraction moved the centre and the power
-----------------------------------------

The first extraction of the self-biased design (12 µm slicers, 0.6 mA pre-amplifier, 17.2 µm driver PMOS)
ran at 49.66 % at tt and 49.42 % at ss_hot on average and drew 3.08 mW at tt, against 50 % and a 3.0 mW
budget. Its worst sample at ss_hot was 1.48 points off (``signoff sim signoff/clkbuf.toml clkbuf
--corner ss_hot``). Smaller slicers (8 µm) saved the power but widened the spread at ss_hot to 1.62 points.
The pre-amplifier now runs at 0.5 mA into 1.2 kΩ, the cross-coupled pair at c_p and c_n is 2 µm and 4 µm,
and the driver PMOS is 19.4 µm, which gives 50.0 % at tt, 49.96 % at ss_hot and 2.95 mW on the extraction.

Layout: long parallel tracks between the phases
-----------------------------------------------

With the slicer bias resistors at the far left of the cell and both coupling capacitors over the bias
section, the tracks of a_p and a_n and of b_p and b_n ran side by side for about 60 µm. The extraction put
7.6 fF between a_p and a_n and 9.6 fF between b_p and b_n. In the ``duty`` testbench with both cells
extracted, the nominal duty cycle at ss_hot was 49.10 %, and 3 of 20 samples fell below 48 % (least
47.77 %). Each bias resistor now stands at the outer end of its own chain and each capacitor over its own
half, so the a and b tracks of the two phases overlap for a few µm only. The couplings fell below 2 fF and
the nominal duty cycle at ss_hot rose to 49.98 %. With the driver change below, the least sample at ss_hot
is 49.05 %.

The same change raised the mean at tt to 50.13 %, and the sign-off run failed with one sample 1.03 points
off (tt sample 14, 51.02 % and 49.24 %). The driver PMOS went from 19.4 µm to 19 µm to centre it again.

Layout: a bias resistor's two ends on one Metal2 line
-----------------------------------------------------

LVS found one net where the schematic had the replica's node mid, a_p and a_n. Both ends of each slicer bias resistor were
brought to their Metal3 tracks by Metal2 at the same x, and the two lines overlapped between the tracks.
The lower end now jogs 0.75 µm to the left on Metal1 before its via.

Layout: rules met on the first DRC runs
---------------------------------------

The first drawing failed on minimum area for single via pads on Metal2, Metal3 and Metal4 (0.144 µm²),
on Metal3 spacing where those pads reached the next track, and on TopMetal1 width (1.64 µm) at the
dummy capacitor's top-plate tab. Every via onto a track now carries a 0.5 µm by 0.3 µm pad along the track,
the stack under the dummy capacitor is 2 by 2, and the TopMetal1 tab is as tall as the plate.

Mismatch at ss_hot, first attempt
---------------------------------

The drawn cell with its slicers biased from b_p and b_n missed the row ``buf_duty_corners`` at ss_hot. The
worst of 20 samples was 1.034 points (sample 10, 2 of 20 over), against 0.912 points at ff_cold and
0.91 points at tt. In the ``duty`` testbench with the divider, the phase skew at ss_hot reached 5.43 ps
(sample 4, 2 of 60 samples over 5 ps). Both figures come from the clean-clone CI run of 2d2d67a on the
merged extraction, and ``signoff sim signoff/clkbuf.toml clkbuf --corner ss_hot --samples 20`` repeats the
1.034 points.

A per-device sweep explains the spread. In a scratch copy of the ``clkbuf`` testbench at ss_hot without
mismatch, each transistor of the merged extraction was moved by one sigma of the kit's threshold and length
mismatch in turn, and the changes of both phases' duty cycles were added in quadrature. The sum was 0.38
points a phase, which matches the spread of the sampled run. Most of it came from the stage (0.23 points
from the 10 µm PMOS, 0.18 points from the 5 µm NMOS), then the slicer PMOS (0.13), the driver PMOS and NMOS
(0.12 and 0.10) and the slicer NMOS (0.09). The PMOS devices at L = 0.13 µm are limited by the kit's length
mismatch, which is 2 nm whatever the width, so a wider device does not help them.

Mismatch at ss_hot, second attempt
----------------------------------

Longer devices were tried first, on the same sweep with resized devices in the old extraction. A stage of
14 µm PMOS and 7 µm NMOS at L = 0.2 µm cut the sum to 0.31 points, but it moved the duty cycle by
2.2 points at tt and raised the power by 0.09 mW. Re-centred with the driver PMOS, the driver's own share
rose again and the sum was 0.34 points. Re-centred with the stage PMOS (16 µm at L = 0.18 µm), the sum was
0.31 points but the nominal duty cycle at ss_hot fell to 49.51 %, so the worst sample would not have
improved. Sizing alone was given up.

The bias resistors were then moved from b_p and b_n to clk_p and clk_n. The slicer input rests at the mean
of its own phase's output, so the stage, the driver and the cross-coupled pair sit inside a DC loop and
their mismatch reaches the duty cycle divided by about three (the stage PMOS share fell from 0.23 to 0.07
points in the same sweep, and the sum from 0.38 to 0.17 points). The slicer NMOS was narrowed from 12 µm to
8 µm to centre the duty cycle again, which also lowers the power. The layout only changed the slicer NMOS
and the lower end of each bias resistor, which now drops onto its phase's clk track.

On the merged extraction (``signoff sim signoff/clkbuf.toml clkbuf --samples 20``), the worst sample was
0.61 points at ss_hot (sample 5), 0.53 points at ff_cold (sample 14) and 0.46 points at tt (sample 16), and
the ``duty`` testbench of ``signoff/sscg.toml`` gave a worst phase skew of 4.15 ps at ss_hot (sample 9).
These figures come before the track change in the next section.

The price is a larger n/p dependence. From fs to sf the output driver moves the duty cycle by about
1.7 points. The stage outputs used to move 1.0 point the other way and made up part of it, but the loop now
holds them within 0.3 points. The nominal duty cycle therefore moves by 1.97 points from fs to sf on the
merged extraction (49.07 % to 51.04 %), against 1.29 points before. With 20 mismatch samples at each of
those two corners, the duty cycle stays between 48.63 % and 51.43 %. A driver 1.3 times wider moved it by
1.70 points in the scratch testbench and cost 0.09 mW, so it was not kept.

Layout: pre-amplifier outputs of unequal length
-----------------------------------------------

With the mismatch spread reduced, the extraction still put a fixed skew of 1.2 ps between the phases at
ss_hot (clk_n early), against 0.3 ps on the schematic, in a scratch copy of the ``clkbuf`` testbench
without mismatch. Mirroring the wiring capacitors of u_p, u_n, a_p and a_n between the phases in that
netlist removed most of it. The u_n track ran 18 µm further than u_p, to the coupling capacitor on the
right, so u_n carried 2.4 fF more to vss. The a_n track also ran beside u_p for 17 µm, while a_p never
ran beside u_n.

The Metal3 tracks are now in the order a_p, u_n, u_p, a_n, and u_p is carried over the whole span of u_n.
The fixed skew fell to 0.8 ps. The rest is spread over the b, c and clk wiring in amounts of a few tenths of
a ps each and was left. After the change, the worst sample of the ``clkbuf`` testbench is 0.57 points at
ss_hot (sample 5), 0.54 points at ff_cold (sample 14) and 0.47 points at tt (sample 14), and the worst phase
skew of the ``duty`` testbench is 3.86 ps at ss_hot (sample 19), 2.98 ps at tt and 2.30 ps at ff_cold. The
nominal duty cycle moves by 2.0 points from fs to sf (49.04 % to 51.05 %), and with 20 mismatch samples it
stays between 48.57 % at fs and 51.45 % at sf. The divider's f_max is still 6 GHz at every corner with this
buffer as its load (``signoff sim signoff/div2_cml.toml div2``).

Slower gate reading at ss_hot
-----------------------------

With the merged netlist at ``pre_layout=1``, the buffer with the latch at b_p and b_n and the cross-coupled
pair at c_p and c_n missed ``buf_duty_corners`` at ss_hot with a worst sample of 2.08 points (sample 7,
7 of 20 samples over), and both phases sat about 1 point low. Behind the drawn divider it switched on every third half-period, so the
``duty`` testbench gave no figure at ss_hot (commit 4bca250). Scratch runs of the buffer alone at ss_hot,
on its schematic with the extraction's wiring capacitors, found three causes:

* Behind the divider, the slicer inputs a_p and a_n swing only 0.25 V and the slicer outputs about 0.75 V,
  so the stages never drive c_p and c_n past the cross-coupled pair on the weaker half-periods. The latch and
  the pair then hold their state, and the bias resistor's ramp from the stalled output fires the chain on a
  later half-period.
* The latch made the self-biased loop ring after the start. With sample 7's seed, clk_p measured 47.8 % and
  50.2 % on the two cycles after 3 ns and settled at 49.1 % only after about 5 ns.
* The loop's trip point fell to 0.541 V against 0.57 V, half the 1.14 V supply. The loop holds each
  output's mean at its slicer's trip point, so the duty cycle followed it to 49.1 %.

Attempts that did not help, each in the ``duty`` testbench at ss_hot without mismatch:

* A stronger pre-amplifier (0.8 kΩ loads with a 0.75 mA tail, or a second CML stage) left the swing at u_p
  and u_n near 0.37 V behind the divider, and with the latch and the pair in place the buffer still
  skipped half-periods.
* A larger coupling capacitor (10 µm), a 31 kΩ bias resistor, or a second RC section in the bias path did
  not make the buffer follow cleanly, and the filtered bias made the loop ring.
* A latch and a cross-coupled pair at half their widths still skipped half-periods. Smaller slicers (3 µm
  and 4.5 µm) or a smaller stage (3 µm and 6 µm) did not help either.

The latch and the pair at c_p and c_n were removed. The buffer then follows 2 GHz behind the divider at
ss_hot, and the slicer NMOS was narrowed from 8 µm to 6.4 µm to bring its trip point back to half the
supply (about 0.9 points a µm). With the two phases independent, though, the ``duty`` testbench gave a
phase skew of 9.55 ps at ss_hot (sample 19, 3 of 20 samples over 5 ps). A cross-coupled pair between
clk_p and clk_n (4 µm and 8 µm) now aligns the phases. The stages drive c_p and c_n rail to rail, so the drivers
overpower this pair without hysteresis. It halved the skew in the scratch runs and cost 0.4 mW.

On the merged extraction at ``pre_layout=1`` (commit 63d5ee0, 20 samples), the worst sample of the
``clkbuf`` testbench is 0.73 points at tt, 0.76 points at ss_hot and 0.70 points at ff_cold (0.61, 0.97 and
0.60 points on the tool's ``pre_layout=0``). The ``duty`` testbench gives 49.24 % to 50.07 % at ss_hot with a
worst phase skew of 4.87 ps, and the divider still halves 4.8 GHz at ss_hot with this buffer as its load.
The buffer's power rose from about 2.6 mW to 3.0 mW at tt.

The price is the n/p dependence. Without the latch and the pair at c_p and c_n, each output's mean follows
its own slicer's trip point, and the nominal duty cycle moves 4.1 points from fs to sf on the extraction
(48.19 % to 52.28 %). The former buffer moved 2.3 points in a scratch run of its schematic with its
extraction's wiring capacitors. A variant with an inverter between
the slicer and the stage, a pair at c_p and c_n (2 µm and 4 µm) and the bias taken from c_p and c_n, with the
driver PMOS at 13.6 µm, moved only 0.13 points from fs to sf and followed the divider at ss_hot. Its driver
sits outside the loop, though, so the nominal duty cycle ran from 49.63 % at ss_hot to 50.51 % at
ff_cold, and the worst of 20 scratch samples at ss_hot was 1.01 points (sigma 0.29 points, against
0.16 points for the buffer kept in the same scratch runs). It was not kept.

Integrating loop on the mean of both phases
-------------------------------------------

This attempt at R15 held the mean of clk_p and clk_n at half the supply with an integrating amplifier, so that
the n/p ratio would no longer set the duty cycle. It was drawn and checked but not kept, and the buffer is
unchanged. The candidate was built on commit 2cf537e in scratch copies of ``analog/clkbuf.spice`` and
``layout/clkbuf.py``, and none of it is committed.

With n/p skew both phases move in the same direction (see the table in the duty-cycle guide), so the loop sensed
the sum of the two phases, in which their 2 GHz components cancel. The self-bias resistors stayed in place to
hold each phase's own mismatch, and the loop moved both slicer inputs together. The candidate added these parts:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Devices
   * - Sum node m
     - clk_p and clk_n each through a 1 µm by 97 µm rppd, with a 4 µm MIM to vss
   * - Reference
     - rppd of 1 µm by 97.6 µm and 96.4 µm from vdd to vss, with a 4 µm MIM
   * - Amplifier
     - NMOS pair of 4 µm at L = 2 µm on the reference and m, PMOS mirror of 2 µm at L = 1 µm, and a 20 µA tail
       mirrored from the 50 µA diode
   * - Output o
     - a 7 µm MIM in series with a 0.5 µm by 97.4 µm rppd to vss
   * - Trims
     - one inverter a phase from o into a_p or a_n (0.5 µm NMOS and 4 µm PMOS at L = 1 µm), beside the
       10.9 kΩ self-bias resistor
   * - Output pair
     - widened from 4 µm and 8 µm to 5 µm and 10 µm. On the schematic with the loop, the worst phase skew at
       ss_hot fell from 6.07 ps to 5.22 ps (5.62 ps for the present buffer).

The schematic runs used a scratch copy of the ``clkbuf`` testbench's drive and loads that runs to 12 ns and
reads the duty cycle of both phases at several start times. A scratch configuration added the sf and fs corners
(27 °C, 1.2 V). The table gives clk_p without mismatch, read from 3 ns as the ``clkbuf`` testbench does and again
from 10 ns.

.. list-table:: Schematic, no mismatch
   :header-rows: 1

   * - Corner
     - Present buffer, settled
     - Candidate from 3 ns
     - Candidate from 10 ns
   * - tt
     - 50.25 %
     - 49.98 %
     - 50.09 %
   * - sf
     - 51.99 %
     - 50.48 %
     - 50.59 %
   * - fs
     - 48.50 %
     - 49.51 %
     - 49.58 %
   * - ss_hot
     - not run
     - 50.52 %
     - 49.92 %
   * - ff_cold
     - not run
     - 49.88 %
     - 50.09 %

From fs to sf the candidate moved 1.0 point against 3.5 points for the present buffer. The buffer drew 2.94 mW
at tt on the schematic against 2.70 mW. The drawn cell passed DRC and LVS (``signoff run signoff/clkbuf.toml --only drc,lvs``) and grew from
2486 µm² to 4782 µm²,
mostly for the five long resistors laid across its top. On the merged extraction at ``pre_layout=1`` it gave
these figures, each over 20 mismatch samples:

.. list-table:: Drawn candidate, merged extraction
   :header-rows: 1

   * - Corner
     - ``clkbuf`` worst, judged
     - ``clkbuf`` worst, tool's reading
     - ``duty`` range
     - ``duty`` phase skew, worst
   * - tt
     - 0.89 points (sample 11)
     - 0.79 points
     - 49.05 % to 50.59 %
     - 5.44 ps
   * - ss_hot
     - 0.87 points (sample 11)
     - 0.97 points
     - 45.27 % to 54.34 %
     - 37.2 ps
   * - ff_cold
     - 1.14 points (sample 11)
     - 0.96 points
     - 49.42 % to 51.73 %
     - 5.35 ps
   * - sf
     - not run
     - not run
     - 49.41 % to 51.13 %
     - 5.65 ps
   * - fs
     - not run
     - not run
     - 48.73 % to 50.07 %
     - 4.86 ps

The ``clkbuf`` figures come from ``signoff sim signoff/clkbuf.toml clkbuf``, and the ``duty`` figures from the
scratch configuration that includes ``signoff/sscg.toml``. The buffer drew 3.29 to 3.32 mW at tt. The candidate
was rejected for four reasons:

* The row ``buf_duty_corners`` missed at ff_cold with 1.14 points, against 0.70 points for the present buffer.
  The common-mode spread (one sigma of the mean of both phases) was about 0.2 points at every corner, and the
  spread between the phases was 0.26 to 0.37 points (one sigma).
* Behind the divider at ss_hot the duty cycle alternated from cycle to cycle. Without mismatch clk_p read
  52.7 %, 47.9 %, 51.2 % and 48.9 % over the four measured cycles. The schematic did not show this (49.47 % to
  50.50 % over 20 samples). With the output pair back at 4 µm and 8 µm in the same drawn candidate, clk_p read
  50.8 %, 49.2 %, 50.2 % and 49.5 %, and over 20 samples the duty cycle stayed within 48.62 % to 51.28 %, but
  the phase skew reached 11.6 ps (sample 8, 16 of 20 samples over 5 ps).
* The loop was not settled at 3 ns. At ss_hot the schematic read 50.52 % from 3 ns and 49.92 % from 10 ns. With
  the trims at L = 2 µm, a 5 µm series MIM in place of the 7 µm one moved no reading by more than 0.05 points,
  so the series network does not set this settling, and a 40 µA tail drifted 0.8 points at ss_hot between the
  two readings.
* The trims' mismatch reached the phases apart. At ff_cold over 20 samples, the spread between the phases was
  0.51 points (one sigma) with trims at L = 1 µm, 0.31 points at 2 µm and 0.27 points at 4 µm. The longer trims
  slowed the loop and corrected less, and sf read 50.48 %, 51.05 % and 51.29 % from 3 ns.

Two earlier forms failed in the same scratch runs. An amplifier for each phase on its own RC-filtered output
integrated the filter's error during the first half-period after the start. At tt clk_p read 53.0 % at 1 ns and
51.3 % at 3 ns, and the loop rang with a period of about 8 ns. The sum node without the series network rang with
a period of about 11 ns. Resistors of 0.5 µm width gave a reference spread of 2.2 mV (one sigma) at ss_hot, and
the worst of 20 samples was 1.12 points from 3 ns.

A loop that meets R15 must settle within the 3 ns that the ``clkbuf`` testbench allows, must not add a
regenerative stage, and must inject its correction so that its own mismatch does not reach the phases apart.
The present buffer and its 4.1 points from fs to sf on the extraction stand.

Half-periods skipped at ss_cold
-------------------------------

At ss_cold (ss, 1.14 V, −40 °C, worst-case passives) the buffer of 63d5ee0 did not follow the divider. In the
``duty`` testbench of the corner configuration (``signoff sim benches/corners/corners.toml duty --corner
ss_cold``, merged extraction at ``pre_layout=1``, commit 9b88d93) the nominal run read clk_n at −10 % on two of
its four cycles and a phase skew of 978 ps, and 18 of 20 mismatch samples gave no value. A scratch copy of that
run saved the internal nodes. The slicer inputs a_p and a_n swung only 0.30 V (0.40 V to 0.70 V) about a trip
point at which both slicer devices have less than 0.1 V of overdrive, so the slicer outputs took up to 0.45 ns
to rise and some half-periods left c_p between 0.3 V and 0.87 V. The driver then could not turn the output pair
over, and the bias resistor's ramp from the stalled output fired the chain a half-period later.

The output pair was only the last link. Scratch copies of that run without mismatch, with devices resized in the
merged netlist, gave these figures:

.. list-table::
   :header-rows: 1

   * - Change
     - ss_cold, duty range and phase skew
     - ss_hot, duty range and phase skew
   * - none (8 µm coupling capacitors, 4 µm and 8 µm pair)
     - clk_n stalls, 978 ps
     - 49.64 % to 49.69 %, 0.67 ps
   * - output pair removed
     - 48.83 % to 50.20 %, 31.3 ps
     - 49.51 % to 49.52 %, 2.15 ps
   * - pair at 2 µm and 4 µm, 3 µm and 6 µm, or 4 µm and 8 µm at L = 0.26 µm
     - stalls
     - 49.57 % to 49.72 %
   * - stage halved (2.5 µm and 5 µm)
     - stalls
     - 42.30 % to 57.24 %
   * - coupling capacitors 10 µm
     - 48.98 % to 49.02 %, 0.63 ps
     - 49.78 % to 49.81 %, 0.48 ps
   * - coupling capacitors 12 µm
     - 49.08 % to 49.11 %, 0.48 ps
     - 49.87 % to 49.90 %, 0.42 ps

Even without the pair the buffer was close to stalling, so the fix is more swing at the slicer inputs, not a
weaker pair. Drawn with 12 µm capacitors, the buffer switched on all 20 samples at ss_cold (48.55 % to 49.33 %),
but the ``clkbuf`` testbench missed ``buf_duty`` with 1.53 points at ss_hot (sample 19, all 20 samples over) and
1.01 points at tt. The larger capacitor slowed the bias loop, and the two phases had not settled when the
testbench measures from 3 ns (clk_p 51.25 % and clk_n 50.12 % on the first cycle at ss_hot without mismatch,
both 50.54 % from 10 ns). A shorter bias resistor settled the loop, but the settled duty cycle rose with it.

A scratch matrix of the ``clkbuf`` and ``duty`` testbenches (coupling capacitor 10 or 12 µm, bias resistor 10.9,
7.3 or 6.0 kΩ, slicer NMOS 6.4, 6.8 or 7.2 µm) settled at 10 µm with 7.3 kΩ. Drawn so, with the slicer NMOS at
6.6 µm, the buffer met every locked row, but 4 of 20 samples at ss_cold still stalled (samples 1 to 4), and
the nominal run there had a 2.9 ps skew. Pre-amplifier loads of 1.5 kΩ in place of 1.2 kΩ (5.5 µm long) raise
the swing at u_p and u_n by a quarter at the same tail current. With them the stalled samples switched
(48.48 % to 49.01 % in scratch runs), and the nominal skew at ss_cold fell to 0.59 ps. The slicer NMOS went to
6.8 µm to bring the ``clkbuf`` testbench's centre back, which reads about 0.5 points higher than the ``duty``
testbench's. In a scratch run with both supplies at 1.12 V at ss_cold, this buffer still switched (48.26 % to
49.04 %), and at 1.10 V the run stalled.

The buffer now has 10 µm coupling capacitors (about 150 fF), 7.3 kΩ bias resistors (0.75 µm by 21 µm),
1.5 kΩ pre-amplifier loads and a 6.8 µm slicer NMOS, and the output pair is unchanged. Its figures on the merged
extraction at ``pre_layout=1`` (commit 3c92da9, 20 mismatch samples) are in the duty-cycle guide. At ss_cold the
``duty`` testbench reads 48.34 % to 49.22 % over 20 samples and the worst phase skew is 9.03 ps (sample 6).

A stronger output pair was tried against the phase skew, which reached 6.03 ps at ss_hot (sample 6) and
5.12 ps at tt (sample 6). In scratch copies of those samples, a pair of 5 µm and 10 µm gave 5.32 ps and
4.60 ps, and one of 6 µm and 12 µm gave 4.62 ps and 4.13 ps. At ss_cold the 6 µm pair made samples 1 and 3
irregular again (43.14 % to 68.54 % on sample 1), and the 5 µm pair spread sample 1's cycles from 0.03 to
0.44 points apart. The pair stays at 4 µm and 8 µm, and the stretch row ``phase_skew`` is missed.

Replica trip point mixed into the slicer bias
---------------------------------------------

To reduce the n/p dependence, a scratch copy of the final buffer added a diode-connected inverter at a quarter
of the slicer's size (1.7 µm NMOS at L = 0.18 µm, 3 µm PMOS) and fed its trip point to a_p and a_n through a
second resistor beside each bias resistor. Nominal runs of the ``duty`` testbench gave these figures:

.. list-table::
   :header-rows: 1

   * - Replica resistor
     - sf_hot
     - fs_cold
     - tt
     - Power at tt
   * - none
     - 52.51 % to 52.56 %
     - 47.91 % to 47.94 %
     - 49.85 %
     - 3.00 mW
   * - 7.3 kΩ (half the weight)
     - 52.48 % to 52.54 %
     - 48.23 % to 48.26 %
     - 50.00 % to 50.01 %
     - 3.06 mW
   * - 3.6 kΩ (two thirds of the weight)
     - 52.45 % to 52.51 %
     - 48.23 % to 48.27 %
     - 50.03 %
     - 3.07 mW

The span from fs_cold to sf_hot fell by only about 0.35 points. The loop still holds each output's mean close to
its own slicer's trip point unless the replica takes nearly the whole weight, and then the slicers' own mismatch
goes through in full, as it did in the replica-biased form above. This was not kept, and the n/p dependence
stands.

Step limit of the duty testbench
--------------------------------

The ``clkbuf`` testbench ran at a 2 ps step limit, which sets nearly all of its 2,943 time points over
5.6 ns, and a run took 4.8 to 5.7 s of CPU. Over the 20 samples at tt on the merged extraction
(``signoff sim signoff/clkbuf.toml clkbuf --corner tt``), a 1.5 ps limit moved the judged figure by up to
0.014 points and the tool's reading by up to 0.035 points against 2 ps, which is how finely the step
itself decides them. A 3 ps limit moved them by at most 0.0085 and 0.028 points and the power by 0.04 %,
with worst samples of 0.5903 and 0.6650 points against 0.5903 and 0.6631, so it is kept (3.5 to 4.0 s a
run). A 4 ps limit moved the duty figures as little (0.0077 and 0.026 points), but it moved the power by
0.2 %, five times the change from 2 ps to 1.5 ps, and it was not kept.

The testbench is not quite settled where it measures. With tt sample 19's seed, clk_p reads 50.59 % and
50.57 % in the two cycles after 3 ns and approaches 50.55 % only after 5 ns, each cycle closing about 0.6
of the remaining distance, so the judged figure reads about 0.04 points high. A settled start would need
each sample's own slicer bias, and a shorter run cannot keep the tool reading's second cycle, which ends
at 4.93 ns, or the power window from 3.6 ns to 5.6 ns.
