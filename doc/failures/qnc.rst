Design failures of the cancelling DAC
=====================================

The DAC sources q + 16 binary-weighted units from the offset word and sinks a fixed 16 units during
the 2 ns pulse. Each unit has its own pair of steering switches between cp_out and a dump node,
which a folded amplifier holds at cp_out as seen through a 50 kΩ and 1 pF filter. Each section below
gives what failed on the ``qnc`` bench, its cause and the fix. Figures are from the schematic, run
with ``signoff sim signoff/sscg.toml qnc --corner CORNER --samples 20`` or with plain ngspice on the
same header and netlist.

The figures that hold at sign-off, 20 mismatch samples a corner, code 8:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``gain_error_pct``, worst sample
     - 4.18 % (sample 7)
     - 4.20 % (sample 6)
     - 4.66 % (sample 5)
   * - ``halves_error_pct``, worst sample
     - 1.82 % (sample 19)
     - 1.84 % (sample 19)
     - 1.82 % (sample 19)
   * - ``offset_fc``, range
     - −7.1 to −4.5 fC
     - −5.6 to −3.1 fC
     - −10.1 to −7.1 fC
   * - ``gain_error_pct``, nominal
     - 1.16 %
     - 1.83 %
     - 0.98 %
   * - ``halves_error_pct``, nominal
     - 0.52 %
     - 0.30 %
     - 0.32 %
   * - ``power_uw``, nominal
     - 329
     - 277
     - 402
   * - Charge per step at 0.30, 0.57 and 0.85 V, nominal, mean of both signs (fC)
     - 3.15, 3.13, 3.09
     - 2.66, 2.64, 2.60
     - 3.73, 3.71, 3.64

Code 15 was run once at tt, nominal, outside the bench: its charge per step is 5.85, 5.84 and 5.76 fC
at the three levels, a gain error of −2.0 to −0.1 % and a halves error of at most 0.66 %.

The DAC loads cp_out with 0.99 to 1.20 pF below 300 kHz, 0.84 to 0.86 pF at the loop's 1.5 MHz
crossover and 30 to 33 fF above 100 MHz (the three corners, 0.57 V, between pulses). The section on
the sense filter below explains why this is far above the few tens of femtofarads wanted.

Bias and pump in the pulse transient
------------------------------------

The first bench ran the bias block, the pump and the DAC in one transient, at 3.6 ms of CPU a Newton
iteration and 15 to 23 s a run. The bench now takes the reference current and the pump's own
current at each level from an operating point and two DC sweeps (``qnc_reference.sp``) and runs the
pulses with the DAC alone, fed by the measured reference through a current source. The DAC is the
first instance in both decks, so that its devices draw the same mismatch in each. Node sets from
``benches/qnc_nodesets.txt`` cut each operating point from about 700 iterations to about 20. Write
them again with ``QNC_NODESETS=$PWD/benches/qnc_nodesets.txt`` and ``--samples 0`` at tt after you
change the DAC, because stale node sets only slow the run.

Held output rang under the trapezoidal rule
-------------------------------------------

With cp_out held through 10 Ω on the filter's 0.3 pF, the holding current alternated from one step
to the next after every edge. The hold is now 3 Ω and 100 pF, and the charge is read from the DAC's
own terminal current through a 0 V source into a 1 pF integrator. The integrator needs a DC path:
with 1e15 Ω its node sat near 12 kV and the charges came out in steps of 1 fC, so it has 1 GΩ.

Time-step control moved the charges
-----------------------------------

At the default reltol of 1e-3 the pulse charges moved by up to 1 fC (2.5 %) from one setting to
the next. Reltol 5e-4 still left 0.2 fC on a 40 fC pulse at ss_hot, and with the DAC's own mismatch
switched off, the mismatch of the bench's clock inverter alone moved ``halves_error_pct`` between
0.19 % and 0.90 % at 0.30 V, because it changed the time steps. The truncation-error factor trtol
was the cause, and the bench runs reltol 1e-3 and trtol 1. How far that leaves it from converged
figures is in the section on switching events below.

Bare code mirror ran 10 % high
------------------------------

The code copies at first mirrored the reference diode directly. In weak inversion at L = 8 µm they
gained 8 to 13 % a volt of drain voltage, and the unit diode sat 0.2 to 0.45 V above the reference,
so the unit ran about 10 % high. The reference and every code copy are now cascoded by devices
whose gates sit at ib, so the copies' drains follow the reference diode's own drain.

Shared steering pair made steps between codes
---------------------------------------------

One switch pair of 16 µm steered every selected unit. Its channel charge, about 13 fC at 0.85 V,
split between cp_out and the dump in a ratio that depended on how many units it carried, and every
word change kicked the dump by about 5 mV. Every unit now has its own pair and gates, drawn as
multiples of one cell, so whatever a pair injects scales with its units and shows as gain.

Dump amplifier was too slow at ss_hot
-------------------------------------

The first amplifier, a five-transistor stage, left its output below its input common mode, where
the output device ran in triode. It was replaced by a folded stage with a resistor and capacitor in
its integrating feedback. With a 2 pF dump capacitor the dump had not recovered from a full-scale
pulse when the next one began at ss_hot, and ``halves_error_pct`` read −5 %. The dump capacitor is
now 0.5 pF. The dump moves by up to 45 mV during a pulse and is back within 3 mV of its rest level at
the next one.

Transfer edges moved with the word and the level
------------------------------------------------

Shared gate lines slowed with the number of units that a word selects, and drivers not scaled with
their bit gave a 5.8 % spread between units. The gate lines are now driven by tapered buffers and
every bit's drivers are scaled with its units. Turning the out switch off from a NOR gate and the
dump switch off from a NAND gate put the two instants that bound a unit's charge on different
edges, which gave a gain that moved from −3.7 % to +1.1 % over the levels. Both switches of a unit now
turn off on the rising edge of the same inverter. The first pulse after the operating point differs
by about 0.4 % from later ones, so the bench measures q = −15, 0 and +15 in that order with no
leading pulse.

Switch threshold mismatch split the halves
------------------------------------------

With switches of 0.5 µm by 0.13 µm (threshold sigma 8.6 mV) the unit's node, which a saturated
switch sets, moved from one unit to the next, and ``halves_error_pct`` had a sigma of 0.77 % at tt.
The switches are now 1 µm by 0.26 µm (4.3 mV).

Gain moved with the supply and the level
----------------------------------------

The units sit at vdd less the switch node, 0.53 to 0.65 V from source to drain at 0.57 V, while the
diode sits at its own gate voltage of about 0.42 V. Through channel-length modulation the units
copy the diode 0.6 % high at ss_hot, 0.9 % at tt and 1.6 % at ff_cold, and lose 1.6 % from 0.57 V to
0.85 V. The pulse edges take 0.5 to 1.5 % off. Units of L = 4 µm brought the spread between corners
from 0.97 % to 0.55 %, but their doubled drain capacitance took ``halves_error_pct`` to −2.4 % at
ss_hot, so L stays 2 µm. The diode is drawn 7.965 µm wide instead of 8 µm, which centres the gain
between the worst samples of the three corners. The nominal gain error is then −1.8 % to +1.0 %.

The pump's own mismatch sets the worst gain
-------------------------------------------

The figure compares the DAC with the pump's own current, as the loop does. Over 20 samples the
pump's current moves against ib_qnc with a sigma of 1.1 to 1.6 %, the DAC against ib_qnc with 0.7 to
0.8 % and ib_qnc itself with 0.55 to 0.6 %. The worst samples at tt and ff_cold are ones whose pump
current is 3.7 % high and 4.2 % low (samples 7 and 5), which the DAC cannot follow. At ss_hot it is the
DAC's own copy, 1.6 % low, on top of the nominal −1.8 % at 0.85 V (sample 6).

Sense filter loads cp_out with a picofarad
------------------------------------------

The amplifier sees cp_out through 50 kΩ and 1 pF, which keeps the kick of its input pair off cp_out.
At the loop's frequencies that filter is a 1 pF load on cp_out, three times C2. From the filter's
values it costs about 2 degrees of phase at the crossover, which the loop designer should confirm.
A sense input straight on cp_out (68 fF) took ``halves_error_pct`` to +4.9 % at ss_hot, because the
input pair's gate returned the tail's movement to cp_out, and +1.8 % with a 2 pF capacitor on the
tail. 200 kΩ and 100 fF (0.21 pF in all) gave −1.25 % at ss_hot nominal. This stays open, and needs
an amplifier whose input does not move with the dump.

Charge falls 10 % when cp_out is free
-------------------------------------

The bench holds cp_out, as a phase-locked loop does not. With cp_out left on the filter alone (held at
0.57 V through 1 MΩ, tt), a full-scale pulse moves cp_out by −35 mV, the switching edges kick it by up to
75 mV, and the charge per step falls from 3.13 fC to 2.83 fC (−9.6 %). The units' nodes follow cp_out
through the switches in triode and hand the difference to the dump. This stays open. The model fits the
DAC in this condition and in the loop's train: the pump's load fit (``model/decks/fit_pump_load.sp``)
drives the detector, pump and DAC cells with 60 cycles of random phase errors and words into the filter
cell, with the DAC's cell and with its input stack alone, and takes the charge that the cell adds to each
cycle from the eleventh on, with what its own sense filter took given back (1 pF times its node's change), because the
model's deck carries that filter as plain elements. It reads 0.8904, 0.8318 and 0.9030 of the pump's held
mean step over 64 at tt, ss_hot and ff_cold (2.741, 2.246 and 3.286 fC a step at code 8), and the pump
delivers less in the same load, so against the pump's step there the DAC reads 1.012, 0.958 and 1.075,
which the model's jitter figures take. The part that the cell adds follows the word within 3.1 to 3.4 fC
of its 73 to 104 fC span, and what is left follows the cycle's phase error (correlation −0.75 at tt): the
cell takes a share of the pump's charge beyond its sense filter, which neither the model nor the settling
run, holding the fitted DAC, carries. Fitted with the cell in the train, the pump's scales fall from 0.886
and 0.874 to 0.809 and 0.815 at tt.

With the pump's trim on its own replica branch and the filter's C3 at 2 pF, the train gives 0.8332, 0.7665
and 0.8546 of the pump's held mean step at tt, ss_hot and ff_cold (2.598, 2.088 and 3.153 fC a step at code
8), and against the pump's step in the same load 0.949, 0.890 and 1.002 (clean-clone CI run of fd219bc), so
at ss_hot 11 % of the modulator's error is left uncancelled. The DAC's step in the train fell by 5 to 8 % from
0.8904, 0.8318 and 0.9030, and no run has split that between the pump's change and the filter's. The train
was not run twice over on this cell.

The DAC's part of the train does not repeat. The same 60 lags and words run twice over 120 cycles
(scratch runs of the load deck at tt and ss_hot) give the pump's charge in cycle k + 60 within 0.82 and
1.26 fC rms of cycle k from the eleventh cycle on, but the DAC's part only within 9.7 and 9.4 fC. Fitted
over the second pass, the DAC's step reads 2.344 and 1.828 fC against 2.741 and 2.246 fC over the first,
and its residual 11.8 and 11.3 fC against 3.3 and 3.1. Over the run cp_out rises by about 20 mV through
the filter's 1 MΩ hold, the integrator node of the DAC's amplifier moves by about 10 mV, and at a pulse's
start the dump sits up to 33 mV from cp_out, which the charge that the units share with the dump depends
on. So the DAC's charge in the train carries a history that 60 cycles do not settle, and the model's gain,
from the first pass, is not shown at a settled level (``qnc-train-repeat``). This stays open.

Static charge at word 0
-----------------------

At q = 0 the DAC's cell adds −1.975 fC to each cycle of the pump's train at tt, −1.608 fC at ss_hot and
−3.126 fC at ff_cold (the model's load fit), and −3.1 to −10.1 fC with cp_out held (the bench, over the
corners' samples). The first form of the model's fit, three pulses into the free filter from 4 ns after the
operating point, read −2.25, −1.94 and −3.16 fC and 0.9226, 0.8879 and 0.9217 of the pump's mean step, and
−8.30 fC at ss_hot until its charge integrator was started at zero, the figure behind the loss of
``model_match`` at ss_hot (Model failures note).

Power and run time above their budgets
--------------------------------------

The DAC draws 277 µW at ss_hot, 329 µW at tt and 402 µW at ff_cold, against about 300 µW. Between
120 and 195 µW of it is static (reference, diodes, units and amplifier), and the rest goes to the
gate drivers of the 31 units at 150 MHz. The bench takes 12 to 22 s of CPU a run, 18 core-minutes for
the 60 runs against 4, for the reasons in the next section. Code 15 stays out of the bench for the
same reason.

Switching events set the run time
---------------------------------

The sign-off set of 60 runs took 1151 s of CPU (19.2 core-minutes) with ``-j 2``: 371 s at tt, 357 s
at ss_hot and 423 s at ff_cold. Of the 18 to 21 s of a run, the pulse deck takes 16 to 19 s and the
reference deck 2 s, about 1.2 s of which goes to reading and expanding the netlist. In the pulse
deck 91 % of the CPU time is device evaluation, because the 178 PSP instances in 691 equations cost
about 1.6 ms a Newton iteration, while factor and solve take 5 %. Each level needs about 2200
iterations at 625 time points. A quarter of the points are rejected by the truncation-error test and
none by a failed Newton iteration. At 0.57 V and tt, 424 of the 467 accepted points lie in the 0.8 ns
after the level's eight switching events (three rising and three falling pulse edges and two word
changes), and the lead-in and the gaps hold the other 43. The steps in those windows are set by the
truncation error of the logic devices' small charges, which fall under chgtol.

Each lever below was run at tt without mismatch, or at all three corners where a range is given.
The iterations are the pulse deck's, and the figures are compared with the bench as it stands.

.. list-table::
   :header-rows: 1

   * - Lever
     - Iterations
     - Figures
   * - Lead-in of 1 ns in place of 4 ns
     - −0.2 %
     - unchanged
   * - Lead-in of 0.5 ns
     - +1.3 %
     - halves +0.03 points
   * - Step limit of 5 ns in place of 1 ns
     - −0.1 %
     - halves +0.005 points
   * - Step limit of 0.1 ns
     - +10 %
     - halves −0.07 points
   * - Pulse spacing of 5.5 ns
     - −0.6 %
     - gain +5.1 points
   * - KLU
     - unchanged
     - unchanged, and no time saved
   * - itl4 = 50
     - unchanged
     - unchanged
   * - Source edges without breakpoints
     - +25 to +42 %
     - up to 1.4 points
   * - Gear
     - +35 %
     - halves +0.13 points
   * - trtol 3
     - −26 %
     - up to 0.25 points
   * - trtol 6
     - −42 %
     - up to 1.0 point
   * - chgtol 1e-13
     - −47 %
     - gain +1.0 point

The pulse spacing cannot shrink, because the dump comes back within 0.4 mV of its rest only 4.6 ns
after a pulse ends, and the charge of the next pulse follows it. One deck would put the bias block's
and the pump's 178 instances into the transient, which doubles the cost of each iteration (3.6 ms in
the first bench). The bench therefore keeps its stimulus, its step control and its two decks. Only a
looser truncation test thins the switching windows, and it moves the figures far more than the
bench's own error.

That error is not small. Runs at reltol 1e-4 and trtol 0.3 agree within 0.01 points with reltol
3e-5 at tt and cost about three times as much (45 s a run). Against them a change of time steps
moves a pulse's charge by up to 0.1 fC, so the bench reads its figures up to 0.3 points from the
converged ones, in either direction:

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Bench
     - Converged
   * - tt, nominal
     - gain, halves
     - 1.16 %, 0.52 %
     - 1.26 %, 0.55 %
   * - ss_hot, nominal
     - gain, halves
     - 1.83 %, 0.30 %
     - 2.04 %, 0.33 %
   * - ff_cold, nominal
     - gain, halves
     - 0.98 %, 0.32 %
     - 1.08 %, 0.50 %
   * - tt sample 7, ss_hot sample 6, ff_cold sample 5
     - gain
     - 4.18, 4.20, 4.66 %
     - 4.24, 4.33, 4.72 %
   * - tt sample 19, ss_hot sample 19, ff_cold sample 19
     - halves
     - 1.82, 1.84, 1.82 %
     - 1.92, 1.83, 1.75 %
   * - tt sample 16, ss_hot sample 20, ff_cold sample 16
     - halves
     - 1.54, 1.39, 1.65 %
     - 1.66, 1.09, 1.89 %

Both rows hold in every converged run, but the halves margin is 0.08 points at tt sample 19 and
0.11 points at ff_cold sample 16, not the 0.16 points that the bench shows.
