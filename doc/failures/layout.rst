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
