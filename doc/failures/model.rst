Model failures
==============

Two d_cosim instances in one deck
---------------------------------

The first loop deck had one d_cosim instance for the modulator and another
for the divider's edge counter. ngspice 45 printed ``Duplicate value 1 in
cm_irreversible()`` and then crashed with a segmentation fault after the
operating point. Two instances of the same library crashed the same way.
The cause is in ngspice itself: when two instances ask for the same
irreversible place, ``cm_irreversible()`` overwrites the first entry of its
table and leaves the second one uninitialised. Distinct places avoid the crash,
but results with two irreversible co-simulations are known to depend on their
order in the netlist. The deck therefore holds a single instance,
``divider_logic``, which contains both ``mash2`` and the counter.

Modulator that never left its zero state
----------------------------------------

Built through ``mash2_cosim``, the first divider edge used N = 8 and the
dither stayed off. Verilator is two-state and starts every register at zero,
so the output of ``reset_sync`` is already low and ``mash2`` never sees a
falling ``rst_n``. Its registers kept their zero values, including an LFSR of
zero, which never moves. ``divider_logic`` now drives ``mash2`` directly, and
the deck pulses ``rst_n`` low at 1 ns so that the reset values are loaded.

Starting phase error set by the modulator's start-up
----------------------------------------------------

The lag of the divider behind the reference at release came out as -2.15,
2.99 and -1.82 ns in turn instead of 0.5 ns, each time the reference was moved
to correct the previous run. Each move changed which divider edges fell before
the modulator left reset, and so the number of edges divided by 13 at the start.
With the reset pulse at 1 ns, the modulator is running before the first
reference edge, its first four moduli are always 13, and the placement in
``behav_loop.tcl`` accounts for the one core cycle that this costs. The bench
measures the lag over the three edges before release and prints it (0.505 ns
at tt).

Phase offset at the default tolerance
-------------------------------------

At ``reltol=1e-3`` the loop settled 0.157 oscillator cycles (39 ps) away from
the phase it reaches at ``1e-4`` and ``1e-5``, which agree within 2 ps. The
adc_bridge reads the detector's inputs only at time points, so its edges follow
the time step. The deck runs at ``reltol=1e-4``, which costs about 15 s of CPU
for 3 µs.

vlnggen with SystemVerilog sources
----------------------------------

``ngspice vlnggen`` named the library after the first argument ending in
``.v``, so a ``.sv`` source gave a hidden file called ``.so``. The bench builds
its library with ``model/cosim/build.tcl`` instead.
