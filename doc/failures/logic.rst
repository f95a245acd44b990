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
