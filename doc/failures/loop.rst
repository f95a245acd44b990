Loop failures
=============

Each section gives a failure met while the whole loop was closed on the ``loop`` bench, with its cause and
the fix. The figures are from the schematic netlists.

No operating point for the whole loop
-------------------------------------

The first transistor run stopped before its first time step, because gmin stepping, source stepping and
the transient operating point all failed. Every block found its own operating point, and so did the
oscillator, divider, buffer and multi-modulus divider together. The detector failed as soon as the pump
was connected. With both inputs low the detector's dynamic node ``qb`` has no DC path, the shunt that
makes the matrix regular pulls it low, and the reset loop then sits at a mid-rail balance (``rst`` at
0.53 V). The multi-modulus divider, clocked by the buffer's self-biased mid-rail output, adds its own
rings.

The loop bench now solves the loop first with the divider's clock and the detector's inputs cut to ground,
where every node is defined. The whole loop's operating point then holds the detector's and the
multi-modulus divider's nodes at those values and starts Newton from them everywhere else, and the cut
resolves within picoseconds of the start. Every node is also shunted by 10 GΩ, which leaks 0.1 nA at
1.2 V. Seeding every node with ``.nodeset`` converged at tt but not at ss_hot, and forcing every node with
``.ic`` stopped the first time step at ss_hot in a varactor, whose coupling no longer matched the tank's
kick.

Oscillator gain of the wrong sign
---------------------------------

The oscillator's varactor is coupled to the tank and its source and drain sit on vtune, so its gain is
negative (−661 MHz/V at tt). With the detector wired as drawn the loop would have pushed vtune the wrong
way. The loop top now feeds the reference to the detector's ``div`` input and the divider to its ``ref``
input, so a late divider pulls vtune down and speeds the oscillator up. The behavioural loop's template
has the same swap, and its nominal gain is −500 MHz/V.

Pump switched on in the middle of the run
-----------------------------------------

The first ten-cycle run kept the pump code at zero until 2 ns before the first aligned edge and then set
it to 6. The replica amplifier needs up to 0.25 µs to follow a code change, so the pump delivered an
imbalance that was larger than the 0.42 ns phase error, and cp_out rose by 7.6 mV where it had to fall.
The code is now set from the start, and the run is held through ``hold`` (pump parked on its replica
node, vtune tied to vset) until 2 ns before the first aligned edge, as calibration leaves it.

Detector paired the wrong edges at the release
----------------------------------------------

At ff_cold, cp_out rose by about 0.1 V within 2 ns of the release of hold, before the aligned pair of
edges arrived, and the run read a correction of the wrong sign (cp_out up by 55 mV with the reference
0.43 ns ahead). The multi-modulus divider gave its first edge at 1.6 ns, before the reference's first
rising edge, so the detector paired every reference edge with the divider edge before it. An up state
was then pending through the release and pumped for 2 ns. Where the bench's reference would leave the
detector waiting at the release, it now gives one extra rising edge at 0.3 ns, ahead of the divider's
first edge. The bench also makes a second short run with the reference 0.5 ns behind and judges the sign
of the difference between the two first comparisons. After the fix cp_out stepped −20.7 mV with the
reference ahead and +25.1 mV with it behind at ff_cold.

Modulator word undefined at the start
-------------------------------------

At ss_hot the released run's starting error came out as −2.1 ns where the held run promised +0.43 ns.
Verilator starts the modulator's registers at zero, and it loads the reset word only on a clock edge, so
p read 0 (N = 8) until the first falling reference edge. That edge fell after the divider's first load
point in one run and before it in the other, and the two runs' divider edges drifted apart by five core
cycles. The bench now starts the reference high with a falling edge at 0.2 ns and holds the modulator in
reset (N = 13) until hold is released, so both runs give the same divider edges up to the release.

Power window past the last time point
-------------------------------------

The ten-cycle run at tt and ss_hot stopped with "window lies outside the run", because ngspice's last time
point fell a few femtoseconds short of the stop time computed in Python. The mean power is now taken up to
the run's own last time point.
