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
stage was cut from five units to three to match it again. Note that ready asserts 0.09 to 0.21 µs
after enable, before ib_cp has settled. The loop uses the pump current only at CLOSE, several
microseconds later.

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
