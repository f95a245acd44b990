Logic bench failures
====================

These failures were met while the logic bench (``tests/logic/logic_bench.py``) was built, on runs of the
whole logic co-simulated in the model at tt. Each section gives what failed, its cause and the fix that the
bench now carries.

Prescaler sampled up to a time step late
----------------------------------------

The first whole run listed 14 misses. Calibration at 13.67 ended in band 4, where the fit puts the spread's
centre nearest band 6. At 12.94 the pump code was 9 against 7 from the fit, because the lock-side count read
2550 against 2567.6. With half the gain, band 7 counted 1334 in 96 cycles at 0.57 V while the model's own
core clock gave 1325.1 over the same cycles.

The logic samples the prescaler's state at each reference edge, and the value it takes is the one from the
last analog time point. The reference reaches the logic as a digital vector, so nothing puts a time point on
its edges. Only 0.4 % of the edges in that run had one, and the gap back to the previous point had a median
of 0.35 ns, a 95th percentile of 1.42 ns and a largest value of 2.0 ns, the run's longest step. A gap over
1.4 ns is more than the 2.8 to 3.4 states that the unwrap in ``fmon_count`` allows below the integer part, so
such a sample was taken as 8 counts more. At 13.67 this turned the first 16-cycle count of band 4 from 214
to above the centre's 218 and sent the search down.

The bench now places a corner of the model's drift input 80 ps ahead of every reference edge, at level 0, so
that a time point falls there. The drift input blends the oscillator's two fits, and the bench gives both
the same fit, so the corners change nothing else. The 80 ps allow for the deck's 7 digits, which round a
time past 100 µs to 50 ps. Every count has since agreed with the fit within 2 (band 7 counted 1325 against
1325.1). The run costs about 4,200 time points a microsecond instead of 3,400. The model's own decks have
the same late sample, so this belongs in the loop deck in the end.

Lock drop counted at the bench's own reset
------------------------------------------

With the counts right, lock at 12.94 still showed one drop, and so did the spreading run. Both drops were
the reset pulse that ends each of these runs, whose bus row comes 2.3 ns before the reset's first edge while
the drops were counted up to that edge. Drops are now counted up to the edge before the reset.

Other finalist taken as the band across the centre
--------------------------------------------------

At 13.67 the search kept band 6, as the fit wants, but compared it with band 7 instead of band 5, and the
bench's count check failed on the other finalist. Band 6 counts 218.75 in 16 cycles against a centre of
218.19, less than a count apart, so the short count may decide bit 1 either way, as the register map says.
The bench now follows both branches of every decision whose count lies within a count of its reference and
accepts the other finalist of any branch that ends on the chosen band. The chosen band itself must still be
the nearest to the centre.

Defines for OpenVAF
-------------------

The prescaler with a start state (``tests/logic/fmon_start.va``) takes its defaults from macros, because the
loop deck gives its prescaler model nothing but ``fnom``. ``openvaf -D START=11`` compiled without an error
but left the default at 0, and so did ``-DSTART=11``. The bench now writes the ```define`` lines in front
of a copy of the source in the run folder and compiles that copy.

Bench over its share of the CI budget
-------------------------------------

The bench costs four to five and a half CPU-minutes against the two that the fault rerun allows it (324 s in
all beside a flow run and 238 s on a lighter load, from ``signoff sim signoff/sscg.toml logic --corner tt`` on
commits db9be6c and a0d9f4e, the model fitted to the schematic, with the same 185 checks read to the last
digit). In the first run the fits shared by every case took 68 s, 35 s of it in the oscillator's staircase,
and the Verilator build of the logic 12 s. The ten case runs simulate 255 µs in all and took 238 s, 96 s of it
in the spreading case, whose 94.5 µs are set by the triangle's period of 31.25 µs. Every run costs about 0.9 s
of CPU a simulated microsecond, at 4,200 time points and 5.5 Newton iterations a point, and 70 % of a run is
spent loading the loop deck's devices. Apart from the variant below, no case leaves idle time that another
case could use, so the cost can only come down in the loop deck itself, which the model owns.

Duty readings in the spreading run
----------------------------------

The ten duty readings fit into the first spreading period, where the bus is idle, and taking them there
removes the duty case's own run of 25.7 µs (25.5 s of CPU). In the same bench with the readings moved, the
merged run took 110.9 s against 96.5 s for the spreading run alone, because the behavioural monitor adds time
points while a reading runs, so the bench saved only 14 s of its 238 s of loop CPU. The readings would also be
taken in SPREAD instead of OFF, and the spreading figures moved by up to 2.3 ppm. The duty case keeps its own
run.
