Noise budget and loop filter failures
=====================================

Each section gives a failure met while the loop's noise budget, its filter and the modulator's
dither were designed, with its cause and the fix. The filter's figures come from the schematic on the
``lpf3`` bench, the budget's from ``python3 model/noise.py`` run as the scratch ``noise`` bench with
``signoff sim`` (schematic, every figure an estimate), and the design choices from the filter's design
script (``python3 model/filter.py FOLDER``, a linear and a time-domain model of the loop).

MASH term read at the oscillator instead of the core clock
----------------------------------------------------------

The first ``filter.py`` divided the modulator's phase noise by 2π × 4 GHz, but the MMD counts the
2 GHz core clock, so every MASH figure it printed was half the true one. With the first filter the
term is 3.56 ps at the design gain, where the search had reported 1.8 ps. A time-domain model of the
loop driven by the RTL's own divide values gives 3.43 ps at 12.94 for the same filter, which agrees
with the corrected formula. ``mash_density`` now uses the clock that the divider counts, and a test
checks that the whole band integrates to one sixth of a core-clock cycle squared.

Sampling taken as a full period of delay
----------------------------------------

The first open loop carried a delay of one reference period plus 0.5 ns, which costs about 4° of
margin at 1.5 MHz. The time-domain model, in which the pump's charge lands at each edge, follows the
continuous closed loop with no delay at all (within 0.05 dB from 1 to 3 MHz). The loop now carries
only the divider's 0.5 ns, and a test compares the two models at 1.5 MHz.

Varactor copy of the filter bench biased as in an older oscillator
------------------------------------------------------------------

``benches/lpf3.sp`` held the varactor gates at half the supply, but the oscillator now couples its
gates through cap_cmim and returns them to ground through 2.6 kΩ. The copy now has its gates on two
such rppd to ground and 130 fingers a side, as ``analog/vco.spice`` has.

Varactor load twice the value designed for
------------------------------------------

The first redesign assumed the 1.2 pF that the old script carried and gave 48° at tt on the bench
but 40.8° at ss_hot. Fitting the filter model to the transimpedance that ``noise.py`` simulates through
the whole oscillator shows 1.2 pF on vtune at 0.38 V (tt) and 2.3 pF at 0.56 V (ff_cold), and the
margin falls by about 4° for each picofarad. The design script now checks every candidate over
1.2–2.4 pF of varactors, the passives' corner spread and the gain range.

Pump noise counted by the duty cycle
------------------------------------

The first pump term multiplied the pump's noise density by the fraction of time it conducts, which
holds only for noise much faster than a pulse. The pump's noise below 10 MHz is set by the bias
block's flicker, so it gave 3.9 ps at tt. A pulse of width w takes the charge of slow noise as w
times the current, so the term is now the density times (w/T)² plus the folded bands above half the
reference, weighted by the pulse's sinc². It is 0.3–0.8 ps. Tests check both limits (white noise by
the duty cycle, slow noise by its square).

Ripple windows across the pulses
--------------------------------

The pump-and-filter deck first integrated each reference period from the edge onwards, so every
window cut its pulse and the fundamental came out at 3.1 µA. The windows are now centred on the
edges, and the fundamental is 0.2–0.5 µA.

Kicks that landed at three places of the cycle
----------------------------------------------

The first impulse-sensitivity run scrambled its kicks by 7k mod 20 twentieths of a period, but 1.5 ns
is almost six periods, so the kicks fell at three places of the cycle only. They now step by the
golden ratio of a period, which fills the cycle evenly.

Phase steps lost in a slow drift
--------------------------------

The phase steps were first fitted as one cubic through all crossings with a step at each kick. The
tank's varactor gates settle with a time constant near 12 ns, and at ss_hot and ff_cold the fit left
125–163 fs of residual, which turned the sensitivity's mean into noise and the oscillator term into
more than 100 ps. Each span between kicks is now fitted by its own line, read at the kick, and the
residual is 38–64 fs.

Band scan read a bank node before it settled
--------------------------------------------

The first scan stepped the band code in binary order with no pause, and band 4 read a slope of
−1070 MHz/V against about −500 MHz/V in its neighbours. All three bank bits move from band 3 to 4, and
each bank node re-biases through 40 kΩ. The scan now visits the bands in Gray order and holds each
for 1.2 ns before its first reading.

Noise input source with no AC value
-----------------------------------

ngspice aborts ``.noise`` when the input source has no AC value, and the frozen-point deck stopped
with ``no such plot named noise1``. Every noise deck now gives its input source ``ac 1``, and
``spice.simulate`` fails the run on the abort.

Noise decks probing the first oscillator's varactor nodes
---------------------------------------------------------

After the varactor was split into two staggered sections, the oscillator deck still set
``xvco.varactor_p`` and ``xvco.varactor_n`` in its ``.ic`` and the vtune deck still took half of each of
them from vtune, so the ``model`` bench stopped with no ``jitter_ps``, ``ref_spur_dbc`` or
``vco_pn_1mhz_dbc``. The decks now start ``gate_low_p/n`` and ``gate_high_p/n`` 50 mV above their rest,
and the vtune equivalent weights each section's gates by that section's own pull on the frequency. The
pull is measured at the lock point by a sensitivity run (``noise_sensitivity``) of three copies of the
oscillator side by side: one as it is, and one with 5 µA into each gate of a section. The start-up drift
is common to the copies, and the two windows (6–9 and 9–12 ns) agree within 1 %. In the ``model`` bench
at tt (band 4 at 0.551 V, schematic) the low section gives 303 MHz/V and the high one 329 MHz/V, a 48 to
52 % share of the local −694 MHz/V, where the oscillator's comments estimate 44 to 56 %. Both sections'
gate resistors and the tap divider are printed as terms of their own, and the run fails if any of them
is missing from the vtune noise run.

Oscillator deck biased by a bench mirror
----------------------------------------

The oscillator deck sank 50 µA through a mirror of its own, while the bias block now gives
55 µA from a reference that is flat over temperature. The drift runs at −40 and 125 °C therefore
moved the tail with the mirror rather than with the bias block. Every oscillator run now holds
``ib`` at the voltage that the bias block sets at the run's own temperature, as the model's fit does.

Filtered tail noise lost with the flicker
-----------------------------------------

The impulse-sensitivity term passed only each device's flicker part through the cycle's mean and read
the white part at the top frequency. The tail filter's resistor has no flicker and is filtered off at
the carrier, so its noise inside the band (the only noise the filter adds) came out at −146 dBc/Hz at 1
MHz. The mean now takes each device's whole density at the offset, and the part near the harmonics is
what remains of the cycle's mean of h²S at the top frequency, so white noise is still counted once. In
the standalone ``noise.py`` run at tt (band 3 at 0.562 V, schematic) the tail filter then gives −119.2
dBc/Hz at 1 MHz, and −125.1 dBc/Hz in the ``model`` bench's band 4. A direct check in band 3, two copies
of the oscillator with the tail gate 5 mV apart, gives 3.2 GHz/V, which puts the resistor's 0.5 MΩ
behind 38 pF at about −115 dBc/Hz by hand, so the frozen-point estimate of this term may be 4 dB low.

Band scan and sweep repeated in the model bench
-----------------------------------------------

The budget scanned every band and swept vtune in its own runs (17 s and 10 s of CPU at tt), although
the model bench hands it the loop's own fit of every band. When the loop carries a fit, a band and
a lock point, the scan and the sweep are now skipped and the fit's cubics are used, and the lock run
only settles before its kicks. The standalone ``noise.py`` still scans and sweeps.

Filter and modulator choice
---------------------------

The design script dumps the divide values of ``rtl/mash2.sv`` from an Icarus run of
``tests/rtl/mash2_tb.sv`` (``+dump``) at 12.94, 13.33 and 13.67, and feeds them through a time-domain
model of the loop. In that model the pump's up and down currents flow between the real edges and
the reset, with mismatch and an offset current, and the time deviation is integrated from 10 kHz to
30 MHz. With C1 at its 60 pF maximum it searches C2, C3 and the R3 pole, keeps the candidates whose
margin is at least 45° at gains of 0.75 and 1.25, with 1.2 and 2.4 pF of varactors and the passives
at each corner, and picks the one with the least deterministic jitter at the highest gain. Run it
with ``python3 model/filter.py build/filter``. It takes about 100 s of CPU.

+-----------------------------+---------------------------------------------+---------+---------+---------+
| Choice                      | Case                                        | 12.94   | 13.33   | 13.67   |
+=============================+=============================================+=========+=========+=========+
| Filter                      | chosen (R3 pole 14 MHz, C3 4 pF)            | 3.17 ps | 0.91 ps | 3.29 ps |
+-----------------------------+---------------------------------------------+---------+---------+---------+
| Pump (2 % mismatch)         | no offset                                   | 3.17 ps | 1.04 ps | 3.30 ps |
+-----------------------------+---------------------------------------------+---------+---------+---------+
|                             | 5 µA offset                                 | 3.19 ps | 0.92 ps | 3.32 ps |
+-----------------------------+---------------------------------------------+---------+---------+---------+
|                             | 10 µA offset                                | 3.19 ps | 0.92 ps | 3.32 ps |
+-----------------------------+---------------------------------------------+---------+---------+---------+
| Dither (copy of the RTL)    | LSB, as the RTL has                         | 3.17 ps | 0.91 ps | 3.29 ps |
+-----------------------------+---------------------------------------------+---------+---------+---------+
|                             | 12 bits, first-order shaped                 | 3.49 ps | 1.33 ps | 3.27 ps |
+-----------------------------+---------------------------------------------+---------+---------+---------+
|                             | 16 bits, first-order shaped                 | 3.22 ps | 2.05 ps | 3.31 ps |
+-----------------------------+---------------------------------------------+---------+---------+---------+
|                             | 18 bits, first-order shaped                 | 3.07 ps | 1.69 ps | 3.32 ps |
+-----------------------------+---------------------------------------------+---------+---------+---------+

All figures are at gain 1.25 with 2.4 pF of varactors, from records of 2^14 cycles from reset, so the
13.33 column still sees the reset pattern and reads low (see the long records below). The modulator's noise at 12.94 and 13.67 has
the spectrum of white quantisation within a few percent in every band above 2 MHz, so no dither that
the MMD's range of −1 to +2 allows can lower it, and shaped dither only spoils the clean pattern of
13.33. The LSB dither is kept and ``mash2.sv`` is unchanged. The offset current removes the fold-down
of the 2 % mismatch at 13.33 and changes nothing at the worst ratios, while it lengthens the one-sided
pulses that expose the pump to its bias block's flicker. An offset of 5 µA (0.33 ns of lag at code 8)
is proposed, and its noise is to be read back from ``noise.py`` once the pump has it.

The filter that this search gave was R1 5.67 kΩ, C1 60 pF, C2 0.3 pF, R3 1.96 kΩ and C3 4.0 pF, with the
zero at 0.47 MHz and the R3 pole at 14 MHz with 1.8 pF of varactors. Its least margin in the search was
45.6°, and its peaking at gain 0.75 reached 3.29 dB. It was chosen without the loads beside the filter on
cp_out (next section).

Filter chosen without the loads on cp_out
-----------------------------------------

The search and the ``lpf3`` bench took the filter and the varactors alone. Beside C2 (0.3 pF), cp_out
carries the pump's idle output and the cancelling DAC's 50 kΩ and 1 pF sense filter, 0.87 pF and 4 µS at
1.5 MHz (AC runs of the cells at 0.57 V, the pump's hold low at code 8 and the DAC between pulses at word 0,
at tt, ss_hot and ff_cold). The pump's output read 0.21 pF in the first form of its replica branch and reads
0.39 pF as built, because the trim filter's 2 MΩ carries 0.18 pF of its own. With these loads the old filter's
least margin in the search fell below 45°, and the bench read 47.6, 46.7 and 46.6° at tt, ss_hot and
ff_cold at the design gain, with the pump's first replica form on cp_out. The bench
itself held its copies at 0.57 V through 1 GΩ, and the varactors' leakage pulled them to 0.38 V, so its
figures without the loads (52.7° at tt) were read at the wrong varactor bias.

The search now carries both loads, takes C3 of 2, 3, 4 or 6 pF, keeps the candidates whose least margin is
at least 48° over gains of 0.75 to 1.25, the passives' spread and 1.2 to 2.4 pF of varactors, and takes the
one with the most. With 0.21 pF for the pump that was R1 5.51 kΩ, C1 60 pF, C2 0.3 pF, R3 2.09 kΩ and C3
2.0 pF, with the zero at 0.48 MHz and the R3 pole at 20 MHz, at 49.0° (``python3 model/filter.py``, 29 s of
CPU), and the cell is drawn so. With the pump's 0.39 pF as built the search takes the same candidate at
48.8°, with R1 5.54 kΩ, so the drawn R1 sits 0.5 % low and the crossover about as much low. C3 is halved
because with the varactors it loads cp_out below the R3 pole and sets the second pole of the loop. The
bench holds its copies through 1 kH, and with the pump's and the DAC's cells on cp_out it reads 52.5, 52.7
and 50.4° at tt, ss_hot and ff_cold (schematic, ``signoff sim`` on fd219bc). Over the gain that calibration really leaves, 0.45 to 1.33, no candidate
keeps more than 43.1° in the search, and the chosen filter keeps 42.6° at 0.45 (open item
``step-gain-range``).

Random terms
------------

The oscillator's phase noise at 1 MHz first read −89 to −95 dBc/Hz, from the flicker of the bias block's
beta-multiplier devices, mirrored into the tail and turned into phase through the impulse sensitivity's
mean. A filter on the tail's gate removed it, and the stretch row ``vco_pn`` now holds (−110.4 dBc/Hz at
tt). The gain that calibration leaves is far wider than the filter was designed for, 0.51 to 1.33 of its
design value at tt, 0.57 to 1.31 at ss_hot and 0.46 to 1.36 at ff_cold, because the local slope on the
lock side runs from 0.65 to 1.19 of the half-chord that the gain check measures. At the low end the
random terms grow as the pump current that the gain stands for falls, and once the modulator's error is
cancelled they set the jitter row.

Deterministic jitter read from a window after reset
---------------------------------------------------

The model bench first took the modulator's part of ``jitter`` from a noiseless run of 5 µs that started
2.5 µs after the reset was released. At the reset word 0x555555 with LSB dither the modulator still repeats
its three-cycle pattern there, whose only line is at 50 MHz, and the window's band started at 200 kHz. The
row read 0.0002 ps deterministic and 0.514 ps in all at tt. Once the dither has walked the first
accumulator off its reset pattern, the second stage carries about twice the white level between 1 and
3 MHz, and the 1.5 MHz loop passes it with its peaking.

The bench now takes the deterministic part from ``rtl/mash2.sv`` itself, compiled by Verilator, over
2^22 reference cycles (28 ms) from reset, and passes the divider's time error (the running sum of N less
its mean, in core-clock periods) through the loop that ``noise.py`` builds from the filter's simulated
transimpedance at the lock point. It integrates from 10 kHz to 30 MHz at both ends of the gain that
calibration leaves, keeps the end whose total with the random estimate is larger, and prints the least and
the worst 1 ms window beside the whole record's figure.

+---------+------------+--------------------+--------------------+-------------------+------------------+
| Corner  | Gain       | 12.94 (ps)         | 13.33 (ps)         | 13.33, 1 ms       | 13.67 (ps)       |
|         |            |                    |                    | windows (ps)      |                  |
+=========+============+====================+====================+===================+==================+
| tt      | 1.331      | 3.760              | 6.317              | 2.486 to 7.304    | 3.378            |
+---------+------------+--------------------+--------------------+-------------------+------------------+
| ss_hot  | 1.307      | 3.823              | 6.614              | 2.545 to 7.777    | 3.434            |
+---------+------------+--------------------+--------------------+-------------------+------------------+
| ff_cold | 1.361      | 3.768              | 6.105              | 2.452 to 6.970    | 3.385            |
+---------+------------+--------------------+--------------------+-------------------+------------------+

These are the deterministic parts alone (model bench, ``signoff sim`` at each corner, before cancellation).
At the low end of the gain (0.46 to 0.57) the same records read 1.19 to 2.56 ps. 12.94 and 13.67 sit at
the white level of a one-core-period step, which a test checks against its closed form, so no dither or
pole can bring ``jitter`` under 3.5 ps at the high end of the gain.

Jitter row missed at the high end of the gain
---------------------------------------------

With the deterministic part read over long records, ``jitter`` read 6.34, 6.64 and 6.12 ps at tt, ss_hot
and ff_cold against 3.5 ps, 13.33 being the worst ratio at every corner. At 12.94 and 13.67 the
modulator's error is the white level of a one-core-period step, 3.4 to 3.8 ps at the high end of the
gain, so no dither or pole that keeps 45° of margin reaches the row, and 13.33 carries more once its reset
pattern has gone. The cause is the divider's step of one core period at 150 MHz through a 1.5 MHz loop.

A current DAC beside the pump now cancels the error in the same reference cycle. The logic gives it the
difference of the second accumulator's top four bits, 16 times the divider's phase error to within one
step, one falling edge after the divide value it belongs to, and the divider gives it a pulse of four
core periods from the edge that ends each period. The model bench checks every word of the record against
the phase error, fits the DAC at each corner from the charge its cell adds to the pump's train in the
filter's load, and takes the DAC's charge and the pump's up/down ratio against the pump's currents in the
same load (the DAC at 1.012, 0.958 and 1.075 of the pump's step and the ratio at 0.977, 0.992 and 0.969 at
tt, ss_hot and ff_cold, from the pump's load fit). It folds the error by that ratio, which cancellation does
not remove, and scales the calibrated gain by the pump's mean current in the load, 0.880, 0.868 and 0.840
of the held fits. The figures below are at the end of the calibrated gain that the row takes, the low end
at every corner, with the same records and loops with cancellation off beside them (model bench in the
clean-clone CI run of 853f382).

+---------+---------+---------------------+-------------------+-----------------+-------------------+
| Corner  | Gain    | 13.33, cancelled    | 13.33, 1 ms       | random (ps)     | 13.33, off (ps)   |
|         |         | deterministic (ps)  | windows (ps)      |                 |                   |
+=========+=========+=====================+===================+=================+===================+
| tt      | 0.446   | 0.162               | 0.086 to 0.783    | 1.308           | 1.835             |
+---------+---------+---------------------+-------------------+-----------------+-------------------+
| ss_hot  | 0.499   | 0.165               | 0.086 to 0.360    | 1.216           | 2.100             |
+---------+---------+---------------------+-------------------+-----------------+-------------------+
| ff_cold | 0.387   | 0.159               | 0.100 to 1.054    | 1.327           | 1.539             |
+---------+---------+---------------------+-------------------+-----------------+-------------------+

``jitter`` reads 1.318, 1.228 and 1.336 ps and ``jitter_ratios`` 1.329, 1.235 and 1.352 ps. At the high
end of the gain (1.172, 1.135 and 1.143) the cancelled part reads 0.396, 0.399 and 0.389 ps, and 5.47,
5.42 and 5.15 ps with cancellation off. Most of what is left is the fold by the pump's up/down mismatch. A
scratch run of the tt record at 13.33 through the filter script's nominal loop at gain 1.331, with the DAC
exactly at the pump's step, reads 0.74 ps with the held fits' ratio of 0.964 and 0.25 ps with a matched
pump.

Run time of the frozen spectra
------------------------------

The owner search in ``device_spectra`` compared every vector of a spectrum with every other one. On the
frozen deck's 2400 vectors that took about 0.5 s a spectrum and 20 s for the 36 spectra, more than the
deck itself. It now looks up each vector's own prefixes and gives the same densities.

Every operating point of the frozen deck fails the direct iteration and ends in gmin stepping. Skipping the
direct iteration (``noopiter``) cut the deck from 17.8 to 12.9 s of CPU and moved the densities by 3e-5 at
most. Starting every point from the first point's solution with ``.nodeset`` cut it to 9.1 s, but it moved
the total density by up to 0.65 % and one device's by 1.8 %, because the solver found different operating
points, so it was not kept (scratch runs of the tt deck).
