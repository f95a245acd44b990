Logic failures
==============

Misaligned carries in the pipelined MASH
----------------------------------------

The first ``mash2.sv`` fed the second accumulator from the registered residue
of the first but used ``carry1`` with only its own register. The mean of N was
still right, so a mean check alone would have passed, but the testbench's
double sum of the output error drifted by thousands of LSBs, which showed that
the first stage's error was no longer cancelled. The cause was that carry2
arrives one cycle after carry1 for the same residue. ``carry1`` now passes
through a second register (``carry1_last``), and the double sum stays within
(-1, 0] in every case.

``$isunknown`` on a concatenation in Icarus
-------------------------------------------

In Icarus 13, ``$isunknown({divide, p, rst_n})`` returned 1 while every bit
was known, which made the reset test fail on good outputs. The same call on a
single variable is correct. The testbench now tests for unknown bits with a
reduction XOR (``(^value) === 1'bx``), which is exact for this purpose.

Assignment pattern on an unpacked array in Icarus
-------------------------------------------------

``histogram = '{default: 0};`` is a syntax error in Icarus 13. The testbench
clears the array with a ``foreach`` loop instead.

vlnggen with SystemVerilog sources
----------------------------------

``vlnggen`` takes the library name from the first argument that ends in
``.v``. With only ``.sv`` sources it wrote a hidden file named ``.so``. It
also exits with status 0 after a Verilator error, so a failed build looked
like a good one. Its shim frees the Verilator context at the end of setup and
keeps the last output levels in one static table. ``model/cosim/build.tcl``
therefore runs Verilator and the compiler itself, with its own
``shim.cpp`` that keeps the context and the levels with each instance. It
stops on any non-zero status, requires one input and one output vector, and
checks that the library exports ``Cosim_setup``.

Second d_cosim instance in one deck
-----------------------------------

A deck with two ``d_cosim`` instances ended in a segmentation fault inside
ngspice 45, after the warning ``Duplicate value 1 in cm_irreversible()`` for
the second instance. It happened with the stock shim and with our own, and
with two copies of the library under different model names. Setting
``irreversible=0`` stopped the crash, but then no output ever changed. No fix
was found, so every deck holds exactly one ``d_cosim`` instance and all the
logic it needs sits in one top.

Limit-cycle check at 0x555555
-----------------------------

The first limit-cycle check looked for a short period in the output at
fraction 0x555555, with and without dither. Both runs showed the same
near-period of 3, so the check failed with dither on. The cause is that
0x555555 is odd, so the undithered first accumulator already has the full
period of 2^24 cycles, and a one-LSB dither changes little over 65,536
cycles. An exact limit cycle appears at fractions with few set bits. The
check now uses 1/2 (exactly periodic without dither, broken with it) and 1/4.

Stale frequency reading after a window change
---------------------------------------------

The first top-level testbench read +4,710 ppm from ``FREQ_ERROR`` in lock,
and +39,695 ppm where +76,923 ppm was due. A new window length took effect only
at the next window boundary, so the reading still came from the first window
after reset, whose pipeline was not yet filled, and then from a window that
straddled the change. A write to ``MONITOR`` now restarts the window and
clears ``STATUS.FREQ_VALID`` until a whole window has been read.

Phase window judged on N = 12 alone
-----------------------------------

The lock detector first sampled div_clk at the falling reference edge only in
cycles with N = 12, whose pulse is 2 ns high. With a static offset of 1.6 ns
late the detector kept lock in the behavioural loop, because at 13 + 1/3 the
modulator gives N = 12 in rare clusters, and none came in thousands of
cycles. The window now judges N = 12 and 13 (p1 low), which covers about half
of all cycles at every ratio from 12.94 to 13.67. The late edge is then
0.83 ns for N = 13, against at most 0.42 ns of rise in those cycles in the
behavioural loop, so one late sample a run is allowed and the second fails
it.

Chained arithmetic at 150 MHz
-----------------------------

A first synthesis of the top with Yosys and ABC on the slow Liberty, timed by
OpenSTA with a 5 % derate, had paths up to 5.6 ns over the 6.67 ns period.
Each was two or three wide adders in series in one cycle:

* ``band_search`` subtracted the reference sum from the count, took both
  magnitudes and compared them (4.6 ns over). It now accumulates the
  difference directly, to 14 fractional bits, and picks the nearer band from
  the sign of the two differences' sum, registered a cycle earlier.
* ``ssc_tri`` added the error, compared it and added the step with the carry
  (4.1 ns over). The carry now comes from one compare of the error register
  against half the period less the remainder, and the offset takes it a cycle
  later.
* ``freq_mon`` multiplied by 10^6 in 41 bits before a binary division (1.7 ns
  over). It now divides in decimal, six digits of a 25-bit non-restoring step
  whose add or subtract is chosen by the register's own sign.
* ``seq`` compared 16-bit timers in its next-state logic, which fanned out
  into the search's start and clear (2.8 ns over). The timers now count down
  with a registered expiry flag, and start and clear are registered.

The worst path is now 0.44 ns positive before any buffering, and it is an
unbuffered net of fanout 68 that the flow will repair.

Enumerations in a conditional operator in Icarus
------------------------------------------------

``phase <= (position == 1) ? IDLE : RISE;`` is an error in Icarus 13 ("This
assignment requires an explicit cast"), while Verilator accepts it. The state
assignments use ``if`` and ``else`` instead.

Automatic variables in a forked block in Icarus
-----------------------------------------------

Icarus 13 rejects an ``automatic`` declaration inside ``fork ... join_none``
("Overriding the default variable lifetime is not yet supported"). The
prescaler model in the counter testbench delivers each state with a delayed
non-blocking assignment instead.

Testbench inputs changed on the clock edge
------------------------------------------

The first ``ssc_tri`` testbench set ``clear`` and ``run`` right after
``@(posedge ref_clk)``, in the same time step as the edge, and the triangle
started from the old depth in some cases. Every testbench now waits 0.1 ns
after the edge before it drives an input.

Band search walking past a right answer
---------------------------------------

The first walk rule stepped on whenever both finalists lay more than one count on one side of the
target. At tt the model bench's band 4 lies about one count below the spread's centre, so its short count
sent the search to bands 3 and 4, both below, and the search counted band 5 before it kept band 4. That
walk changed nothing and cost 105 cycles, and lock from reset came at 7.93 µs against 7.05 µs (model bench
on main at 07541ab). The search now walks only while the target also lies past the midpoint from the
nearer finalist to the next band, judged from the farther finalist's distance on the other side. A search
whose counts are right never walks, and one that a wrong count sent two bands off still does
(``band_search_tb``).

Duty reading neither busy nor valid for a cycle
-----------------------------------------------

After the chop, ``DUTY_RESULT`` read BUSY 0 and VALID 0 in the first cycle after a reading ended, because the
valid flag was set from done one cycle after busy fell, so a program polling BUSY could take a finished
reading for an invalid one. The logic bench's chopped duty case found it when it read that cycle (10 of 185
checks failed). VALID now reads the flag or done, and ``regs_tb`` checks that cycle.

Cancelling word past the shim's 64 bits
---------------------------------------

With ``qnc[4:0]`` and ``qnc_en`` appended, the output vector of ``sscg_cosim`` grows from 59 to 65 bits.
Verilator then declares it as a wide port, and ``model/cosim/build.tcl`` stops with "port outputs is wider
than 64 bits", because ``shim.cpp`` moves each vector as one 64-bit word. The wrapper leaves both outputs
open for now, so the model's decks still carry 59 outputs. Carrying them needs a shim that steps through the
words of a wide port, after which the wrapper and the four ``alogic`` lines each gain the six bits at their
end.

A new modulator output in the other modulator tops
--------------------------------------------------

Verilator 5.046 reports a port missing from an instance (``PINMISSING``) by default, and the warning stops
the build. Adding ``qnc`` to ``mash2`` therefore broke ``mash2_cosim`` and the behavioural divider logic,
which place the modulator with named ports. Each now lists ``.qnc ()``, and every new output of ``mash2``
must be listed there too.

Clamped divide values in the top's word check
---------------------------------------------

The first check of the word's step in ``sscg_logic_tb`` missed in 101 of 51,814 cycles. One was the first
cycle after reset, where the check took the word's input from before the release, which the modulator never
adds. The others came in the case whose ratio (14.4) lies above band 7's reach, where N + 2 exceeds 15 and
the modulator clamps it, so the word follows the unclamped N on purpose. The check now takes a zero input in
reset and sets clamped values apart (97 in that run).
