Divider and core-clock buffer failures
======================================

These failures were met on the schematics of ``div2_cml`` and ``clkbuf`` while they were sized. Each
section gives what failed, its cause and the fix that the cells now carry.

No room for a tail under the clock pair
---------------------------------------

With the clock pair DC-coupled to the tank, the gates sit at 0.5 V at the low end of the tank common mode.
A minimum-length ``sg13_lv_nmos`` has a threshold near 0.46 V, so the pair conducts only at the peaks and
leaves nothing for a tail device. The clock is now coupled through ``cap_cmim`` and rebiased from the ib
node, which an rppd holds about 0.35 V above the tail diode.

Tail-less latches followed the tank swing
-----------------------------------------

A version with the clock devices as their own tails (sources at vss, gates biased from the diode) drew
0.96 mA at the low-end swing and 1.38 mA at the high end at tt, and at ss_hot with 0.25 V of swing the outputs never
left their balance point. The mirrored tails were kept, so the latch current no longer depends on the tank.

Divider held at its balance point at ss_hot
-------------------------------------------

With 8 µm hold pairs and 720 Ω loads, the divider settled into its symmetric state at ss_hot and 3.5 GHz
instead of toggling. The hold loop gain was below one because the tail and clock devices were squeezed to
0.1 V to 0.2 V each. The hold pairs are now 12 µm and the loads about 950 Ω, and the divider toggles at every
corner from 3.5 to 4.6 GHz, also with 0.2 V of tank swing. Note that a perfectly balanced schematic can rest
at this state in any simulation, so the benches start the latches apart with ``.ic``.

Duty cycle set by the divider's waveform
----------------------------------------

With the slicers fed straight from the divider, the core clock ran at 51.7 % at tt and 52.5 % at ss_hot.
Each slicer sees one side only, and the divider's outputs carry 50 mV to 90 mV of common-mode ripple from
the clock switching, so a single side sliced at its mean is high for 51 % to 53 % of the period. A CML
pre-amplifier with a mirrored tail now drives both slicers. It passes only the difference, and the duty cycle
stays within 49.9 % to 50.1 % over the corners before mismatch.

Capacitive cross-coupling rang
------------------------------

Small ``cap_cmim`` from each slicer output back to the other slicer input cut the duty error by a third, but
at ss_hot the period of the core clock swung by ±30 % and took 5 ns to settle. The coupling closed a loop
around the self-bias network. It was removed.

Strong cross-coupled inverters divided by three
-----------------------------------------------

Cross-coupled inverters at the slicer outputs larger than about half the slicer latched, and the slicers
then flipped them only on every third half-period. The cross-coupled pair now sits after the second stage at
a fifth of its size.

Longer slicers moved the duty cycle with temperature
----------------------------------------------------

Slicers and second stages at L = 0.18 µm halved the mismatch spread at tt, but moved the ss_hot duty cycle
to 47.4 %. The minimum length was kept, because the duty row must hold at every corner.

Phase skew over mismatch
------------------------

The skew of clk_n from half a period after clk_p reaches 5.2 ps to 6.1 ps over 20 samples (limit 5 ps,
stretch). Most of it comes from the mismatch of the slicer and second stage between the two phases. Slicers
and second stages 1.5 times as large, recentred for duty, left the worst sample at 5.4 ps to 5.9 ps for
0.3 mW more, so they were not kept.

Coupling between the drawn outputs
----------------------------------

An early drawn divider ran its four cross-over lines between the latches on Metal4 at a 0.8 µm pitch, and
each latch's output and gate columns stood side by side on Metal3. The extraction put 4.6 fF between i_n and
q_p, 4.1 fF between i_p and q_n and 2.6 fF between q_n and q_p, and at ss_hot the extracted divider halved
only up to 4.6 GHz (``div2`` testbench of the divider's own configuration, schematic buffer), against
5.8 GHz for the schematic. With the six couplings between outputs taken out of the extracted netlist, the
in-phase swing at 4.8 GHz rose from 0.39 V to 0.58 V. Taking out the clock wiring instead gained 0.04 V,
and taking out the junction areas gained nothing, so the couplings set the loss.

The cross-over lines now run over the loads at a 1.6 µm pitch, in an order that gives each in-phase line
one quadrature neighbour, and a side or tail column is placed between every output column and gate column.
The couplings are now 1.7 fF to 1.8 fF between phases and 1.05 fF to 1.56 fF between the two sides of an
output, and the extracted divider halves up to 4.8 GHz at ss_hot.

Cost of the extracted testbench
-------------------------------

The extraction gives every finger a device of its own, so the drawn divider simulates 89 transistors where
the schematic has 15. The first frequency-limit testbench stepped 4.0 to 6.0 GHz by 0.1 GHz at 50 points an
input cycle and took 3.6 minutes at tt. It now steps by 0.2 GHz at 30 points an input cycle, stops at the
first level that fails and starts its checks 2.5 ns after the ``.ic``. It takes 18 s of one core at ss_hot
and 47 s at tt and ff_cold, where the whole sweep passes. The swing at 5 GHz moved by less than 0.2 %
between 50 and 30 points a cycle.
