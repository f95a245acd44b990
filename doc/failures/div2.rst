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
