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
gave 47.29 % at tt sample 2 with a 13.4 ps phase skew. Each slicer is now biased from its own output through
21 kΩ, which holds it at its own trip point and removes its mismatch. The price is the n/p dependence that the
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
