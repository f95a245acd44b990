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
