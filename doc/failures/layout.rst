Layout flow failures
====================

These failures were met while the drawn cells were brought into the sign-off and the benches. Each section
gives what failed, its cause and the fix the flow now carries.

Extraction stopped at a spacing error
-------------------------------------

A first trial cell had two Metal1 shapes of different nets 0.05 µm apart. Magic's extraction of it never
finished, and both LVS and extraction ran into signoff's 3-minute time-out. The close pair gave an
infinite coupling capacitance in Magic's output. Every drawn cell is therefore brought to zero DRC errors
before its LVS is read, and the planted layout fault is a missing via, which LVS catches in seconds.

Per-finger netlist too slow and too heavy
-----------------------------------------

Magic's netlist gives every finger a device of its own. The extracted divider made the ``vco`` testbench
take 375 s at tt against 143 s with the schematic, and the loop bench took 1087 s at tt against 784 s.
The kit's models also give each single-finger device the whole outer fringe capacitance, which they divide
by the finger count of a multi-finger device. The benches now simulate the merged netlist of
``layout/merge_fingers.py`` (150 s and 895 s in the same benches), as the Drawn cells note describes.

Build could not extract before the merged netlist existed
---------------------------------------------------------

With ``extracted`` naming the merged netlist, ``signoff extract`` refused to run because that file did not
exist yet, so the build wrote no netlist and every bench of the drawn cells failed (clean-clone CI run of
3bf70a6). Each configuration now names the merged netlist through a ``[vars]`` entry, which the build
empties with ``-D`` while it extracts that cell.

Extracted cells read faster than their schematics
-------------------------------------------------

The merged extraction halved 6.0 GHz at ss_hot, the top of the ``div2`` sweep, while the divider's schematic
stopped at 5.8 GHz (design review, finding R29). ``signoff extract`` writes every device with
``pre_layout=0``, which takes a third of the overlap and 20 nm to 30 nm of the charge length out of the kit's
MOS model, and the capacitance-only extraction gives back a few tenths of a femtofarad. Every gate was
therefore 21 % to 37 % light in every bench that holds a drawn cell (finding R40). The merge now writes the
netlist that the benches simulate with ``pre_layout=1``, which counts Magic's gate-drain coupling on top of
the model's overlap and is the slower bound. A second copy at the tool's own setting is printed beside the
judged figures, as the Drawn cells note describes.

Buffer on the slower reading at ss_hot
--------------------------------------

On the ``pre_layout=1`` netlist the buffer's worst sample at ss_hot is 2.08 points from 50 % (7 of 20
samples over the 1.0-point bar of ``buf_duty_corners``), against 0.77 points on the tool's
``pre_layout=0`` netlist (``clkbuf`` testbench of ``signoff/clkbuf.toml``, 20 samples, commit 4bca250).
Both phases sit 1.0 point low on average. Behind the drawn divider in the ``duty`` testbench of
``signoff/sscg.toml`` the buffer switches on every third half-period of the divider's output at ss_hot
(crossings every 0.75 ns against 0.25 ns), so ``duty_low``, ``duty_high`` and ``phase_skew`` get no value
at any sample. Swapping each cell to its ``pre_layout=0`` netlist in a scratch run of sample 1 shows that
the buffer alone causes it. The divider itself still meets ``div2_fmax`` at 4.8 GHz against 4.6 GHz. The
cause lies in the buffer's heavier gates at the slow corner, and the fix belongs to the buffer's circuit.
The buffer's slicer latch and the cross-coupling at its stages were removed and a pair added at its
outputs (buffer failure note, "Slower gate reading at ss_hot"), and every duty row now holds on this reading.

