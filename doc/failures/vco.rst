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

The bench now runs every point from its own operating point for 30 ns and
reads the last 5 ns. Frequencies still read about 0.3 % low, which the margins
cover.

Tail current above the mirror ratio while running
-------------------------------------------------

The tail carries 2.43 mA at the operating point at tt and 2.72 mA while the
oscillator runs, against 2.5 mA from the 50 to 1 mirror. The tail swings at
twice the oscillation frequency, and drain-induced barrier lowering in the weak
inversion tail raises its average current. This is not fixed. The current
stays below the 4 mA limit at every corner (2.94 mA at ff_cold).
