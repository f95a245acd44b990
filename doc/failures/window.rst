Design window failures
======================

Each entry gives what failed, its cause and the fix.

Stand-in bias sink drew no current
----------------------------------

The first stand-in oscillator ran with its tail off. The reference source of the
bias sink pulled current out of the diode node instead of feeding it, so the
mirror never turned on. The reference now feeds the diode from its own supply,
and the same sink (``window_sink``) is used in every window bench.

Divider load drawn a million times too large
--------------------------------------------

The bank bench read a load of 0 fF. The side of the 40 fF ``cap_cmim`` was
computed in metres and then scaled to micrometres a second time, which gave a
plate of several metres. The side is now taken straight from the area density
of 1.5 fF/um².

Grid point that never started stopped the script
------------------------------------------------

A grid point with no oscillation has no frequency, and the tune range divided
by zero. Points that do not start now fail every frequency and swing line
before any range is formed, and ``tune_range`` refuses a zero frequency.

Window empty at tt with the first oscillator netlist
----------------------------------------------------

With the bank of the first ``analog/vco.spice`` (575 fF per side at code 0,
82 fF at code 7, no fixed capacitor), the low line of 3.62 GHz is met only above
about 200 µm of pair width. There the high line or the tank-voltage lines fail,
so no point meets every line. The window reports the point with the smallest
miss. The fix belongs in the oscillator (more bank or fixed capacitance), and
the window follows the netlist without changes of its own.

Model reads the band tops high and the swing low
------------------------------------------------

Against the transistor grid at tt, the top of band 7 is predicted 2 to 7 %
high and the swing 20 to 30 % low, while the bottom of band 0 agrees within
2 %. The pair's capacitance is taken at the balanced bias point and the
varactor is averaged over the predicted swing, so a low swing prediction also
leaves the varactor's large-signal capacitance low at the low-capacitance tune
end. The grid printout keeps both figures visible.

Points predicted inside miss the band top in simulation
-------------------------------------------------------

At ss_hot (wn 180 µm, Cv,max 0.70 pF) and at ff_cold (wn 120 µm, 1.30 pF and
wn 180 µm, 0.70 pF) the window predicted points inside that the transistor grid
places outside. Every one of them misses the high line, and some also miss the
fine line or the start-up line. This is the band-top error of the entry above,
and these three points were listed as misses by the bench. The entries on the
varactor gate and the pair capacitance below give its cause and fix.

Tail saturation read from channel-length modulation
---------------------------------------------------

The first tail limit took the drop of 5 % from the current at half the supply.
For the 0.26 µm tail this drop comes from channel-length modulation alone at
0.4 V, so every point failed the maximum tank-voltage line. The limit is now a
drop of 5 % below a line fitted to the saturated current, and the simulated
check uses the same line at the pair's balanced tail voltage.

Varactor gate taken for a tank node
-----------------------------------

The varactor bench moved the DC level of the tank nodes and read a flat C(V),
because the varactor gate is coupled through ``cap_cmim`` and held at vss by its
``rppd``. The large-signal average therefore did nothing, and the window missed
how far the gate swings into inversion at the low-capacitance tune end. The band
tops read 4 to 7 % high at tt. The bench now moves the gate's rest bias by
lifting the branch's vss, reads the gate node as well as the branch current, and
splits the coupling capacitor from the varactor. The tank takes the varactor's
own C(V) averaged over the gate swing, which is the tank swing scaled by the
coupling divider, in series with the coupling capacitor.

Pair capacitance and swing taken at balance
-------------------------------------------

With the varactor corrected, both band ends still read 2 to 4.5 % high, growing
with the pair width. The pair's capacitance was fitted at the balanced bias,
while the running devices swing into triode and cut-off. A driven-swing bench now
drives the tank nodes of the pair with a 4 GHz sine of 0.05 to 0.65 V and takes
the fundamental of the current. Its quadrature part gives the pair capacitance
at each amplitude, and its in-phase part gives the pair's large-signal
conductance. The amplitude that the large-signal capacitances use is where that
conductance cancels the rest of the tank's loss. The tank-voltage lines keep
the swing of equation 15, which reads 20 to 30 % low against the grid.

Frequency targets widened at tt
-------------------------------

The first window used 3.62 to 4.40 GHz at tt to leave room for the other
corners, and 3.86 to 4.14 GHz elsewhere. Once the point is chosen over all
corners together, the wider tt range counted the corners twice and left almost
no window at tt. Every corner now uses 3.86 to 4.14 GHz.

Maximum tank-voltage line is a step at narrow pairs
---------------------------------------------------

A pair too narrow to carry the tail current at balance left the tail out of
saturation, so the vmax line gave it a margin of −100 % rather than a graded
one. The oscillator's hand-set width of 112 µm fell on that side at tt and
ss_hot. The entry on the graded line below replaces this rule.

Simulated start-up gain read on an opened loop
----------------------------------------------

The grid's start-up check opened the loop by driving the pair's gates from the
bench behind 1 H and 1 F, so the gates of the opposite side no longer loaded the
tank. Its phase crossed zero 20 to 25 % above the running frequency, and for the
top band of a narrow pair above the 6.5 GHz end of the sweep, where the gain read
0. The window's line also counted the pair's output conductance as tank loss,
which put its gain about 20 % under the ``vco_startup`` bench at the same point
(2.51 against 3.18 at ss_hot, wn 112 µm). Both now read the gain as the
``vco_startup`` bench does. The grid compares the biased tank's admittance at its
resonance with a copy whose tail is off, and the line divides the pair's net
negative conductance by the rest of the tank's loss.

Common window empty, tank-voltage step too strict
-------------------------------------------------

Chosen over tt, ss_hot and ff_cold together, no point of the plane met every
line. The best point (wn 170 µm, wvar 240 µm) missed the high line by 3.7 % at
ff_cold, 1.7 % at tt and 0.0 % at ss_hot, and the fine line by 1.9 % at ss_hot.
In the oscillator bench it missed f_high at every corner (3.988 GHz at tt) and
fine tuning (5.95 % at tt). The step of the vmax line kept the pair at 150 µm or
wider at ss_hot, and a wide pair's capacitance pulls the band top down. Points
at wn 120 µm (tt and ss_hot) and wn 60 µm (ff_cold) were predicted outside on
vmax and met every line in simulation. The entries below give the causes and
the fixes.

Maximum tank-voltage line graded by the tail's peak
---------------------------------------------------

In a pn pair the conducting PMOS pulls the tail node up behind the high tank
node, so the tail loses its headroom at the peaks of the swing, not at balance.
The balanced tail voltage therefore says little about a running point, and the
comparison of the peak-to-peak swing with vdd less the tail's saturation
voltage ignored where the swing sits.

The driven-swing bench now records the tail node at every width and amplitude,
and the amplitudes were refined to 0.05, 0.2, 0.35, 0.45, 0.5, 0.55, 0.6 and
0.65 V around the limit. Its drive floats on a 1 pF capacitor, so that the
common mode settles where it does in the running oscillator (0.05 to 0.1 V under
the balanced bias). With the common mode held at balance the tail read up to
0.05 V too high. The line takes the tail's headroom at the highest point of the
cycle, at the swing where the pair's large-signal conductance cancels the tank's
loss, and divides it by the tail's saturation voltage. The margin is that ratio
less one, so it is zero at the largest swing that equation 15 allows (V_tank,max),
varies continuously with the swing, and falls to −100 % as the tail node reaches
the supply. The worst band code and tune end sets it. The swing of equation 15
(I_bias/g_tank) reads 20 to 40 % under the grid, so it is kept for the minimum
line only.

The grid now reads the same quantity, the tail node's peak after settling at
each of its four cases, in place of the supply current against the tail's
saturated line. That current check passed every grid point, because the runs
ended while the tail still carried the surplus described in the next entry.

Grid runs ended before the tail gate settled
--------------------------------------------

The start-up kick pulls the tail gate down through the tail's gate-drain
capacitance, and the gate recovers with a time constant near 20 ns. The 10 ns
grid runs and the 3 ns driven-swing runs therefore read the tail current about
15 % high (3.04 mA against 2.64 mA settled at tt, wn 120 µm, 1.30 pF), with the
swing and the tail's peak high by 0.04 to 0.06 V. Both benches now hold the tail
gate at its bias point with 1 µF. The held 10 ns run reads 3.468 and 4.175 GHz
at that point, against 3.467 and 4.180 GHz from a 30 ns run without the hold.

Start-up line read low at ss_hot
--------------------------------

With the vmax line graded, the start-up line bounded the window at ss_hot and
called wn 120 µm, 1.00 pF outside (gain 2.85) while the grid read 3.11. The
hand-set point read 2.84 against 3.18 in ``vco_startup``. One muCox fitted over
every width puts equations 21 and 22 6 to 7 % under the core bench's gm at 110
to 140 µm, 12 to 14 % under at 20 µm and 7 to 8 % over at 260 µm, because the lv
devices leave the square law. muCox is now fitted at each width of the core
bench and interpolated, which brings the line within 3 % of the grid.

Divider load kept as a capacitor
--------------------------------

The window's netlist now holds ``div2_cml``, but the grid still loads each tank
node with the 40 fF ``cap_cmim`` of the oscillator bench's budget. Four divider
copies take a grid transient from 7.8 s to 13.6 s at tt, which puts the window
bench near 5.9 minutes a corner at ss_hot, against a limit of 6. The real divider
loads the tank with about 30 fF per side and raises the grid frequencies by 0.3
to 0.4 %, so the capacitor errs toward a lower band top.

Band top still read high
------------------------

This one is open. After the corrections above the window reads the top of
band 7 1.2 to 3 % above the grid, more for wider pairs, and the bottom of band 0
about 1 % above it. The grid point at wn 120 µm, 1.30 pF is predicted inside at
ff_cold and misses the high line there in simulation (4.14 GHz target), and it
stays listed as a miss. At the chosen point the window's band top is 1.4 to
3.4 % above the ``vco`` bench, so the 1 % between the window's 4.14 GHz target and
the specification's 4.10 GHz does not cover it on its own. The point still
passes, because its least margin is over 3.5 % at every corner.

Chosen point
------------

Chosen over tt, ss_hot and ff_cold together, 16 points of the plane meet every
line at every corner. The point with the largest least margin is wn 130 µm,
wvar 260 µm, and it is the default of ``analog/vco.spice``. Its least margins
are 3.9 % (low line) at tt, 3.6 % (low line) at ss_hot and 4.1 % (high line)
at ff_cold. The oscillator benches give the following at that point.

=========  ==========  ==========  ===========  ========  =========
Corner     f_low GHz   f_high GHz  overlap MHz  fine %    loop gain
=========  ==========  ==========  ===========  ========  =========
tt         3.649       4.297       233.7        7.20
ss_hot     3.680       4.396       229.1        7.17      3.42
ff_cold    3.600       4.169       226.5        6.95
=========  ==========  ==========  ===========  ========  =========

Varactor model with one gate
----------------------------

The varactor bench took the network apart into one coupling capacitor and
one gate, and moved the gate's rest bias by lifting the branch's vss. With two
sections, two gates and a divider from vdd, there is no single gate to take
apart, and lifting vss moves the divider as well. The bench now measures the
whole network per side. A small-signal run at both tune ends gives the
capacitance lines that set wvar and Cv,max, and a driven run at 0.3 to
0.6 V of swing gives the fundamental capacitance and conductance at each
amplitude, which the tank interpolates at its running swing. All sections
scale together with wvar, so the paper's fixed Cv,max/Cv,min ratio still
holds across the plane.

Bench output read in the wrong columns
--------------------------------------

The window now writes its run folder's ``.spiceinit`` with the project's own
writer, which sets ``wr_singlescale`` and ``wr_vecnames``. Every table then
starts with a line of names and holds one scale column, so the readers that
skipped a scale column per vector read the wrong numbers. The readers now
require the header and index one scale column, and a table without the
header is refused.

Band top still read high with the sectioned varactor
----------------------------------------------------

This one stays open. With the driven varactor network the window reads the
committed point's band top 2.3 % (tt), 1.6 % (ss_hot) and 3.0 % (ff_cold)
above its own grid transient, and the band bottom 1.3 to 2.2 % above, within
the range the first varactor model gave. The bench prints the larger of the
two as ``line_error_pct``. The grid points at wn 120 um with 1.30 pF (tt) and
with 1.00 pF (ff_cold) are predicted inside and miss the high line in
simulation, and they stay listed as misses.

Window bench over its run-time budget
-------------------------------------

At tt the bench took 481 s of ngspice CPU over 25 runs, against the 5 minutes a
corner that the benches table allows. Four runs held almost all of it. The driven
varactor ran 16 networks for 60 ns, the start-up sweep put all 128 oscillators of
the grid into one AC deck, the driven pair was measured over cycles 8 to 12, and
each grid transient ran to 10 ns. The single start-up deck spent most of its time
outside the sweep itself, in netlist expansion (about 28 s) and in Sparse's first
ordering of the complex matrix (about 30 s), both of which grow faster than the
deck.

Each change was first tried on the tables of the 481 s run. A transient cut at a
given time, or a sweep thinned to every fourth point, is the shorter run itself,
so every line could be recomputed without a new simulation. The bench was then
run once with all the changes. The table gives the CPU of the two ``signoff sim``
runs and how far the figures fed by each change moved in the replay.

==============  ===========  =======  =======  ============================================  ==========================================================
Run             Runs         Before   After    Change                                        Movement
==============  ===========  =======  =======  ============================================  ==========================================================
swing           1            39.5 s   20.7 s   cycles 4 to 7 measured in place of 8 to 12    design margin −0.0006 pt
varactor_swing  1            126.1 s  41.1 s   40 ns, levels 0.4, 0.5 and 0.6 V, KLU         design margin −0.008 pt, line error +0.004 pt
startup         1, then 16   95.4 s   24.6 s   one deck per grid point, 101 points (40 MHz)  start-up gain ≤ 0.0004
grid            17           217.0 s  182.7 s  stop 8.5 ns, window 6.5 to 8.5 ns             frequency ≤ 0.19 MHz, swing ≤ 0.3 mV, line error −0.001 pt
others          5            2.9 s    2.3 s    none
total           25, then 40  481 s    272 s
==============  ===========  =======  =======  ============================================  ==========================================================

Against the 481 s run, the run with every change moved the design margin by
−0.007 pt (−10.39 % both), the line error by +0.001 pt (2.37 % both) and the
corner's least margin by −0.0002 pt. The corner point, the verdict of every grid
point and the disagreement did not change. The unchanged 10 ns deck of the
committed point took 11.3 s in the 481 s run and 12.1 to 12.5 s when it was
timed again after the 272 s run, so that figure is not flattered by a quiet host.
The whole command took 281 s of CPU. A second run of the same decks gave the same
figures in 344 s (233.4 s for the grid, 50.8 s for the driven varactor), while the
same 8.5 ns deck took 9.2 to 11.8 s from one run to the next. The bench therefore
meets 300 s at tt with about 10 % to spare on a quiet host and misses it on a
loaded one.

Note the following points before you shorten these runs further.

- The grid's frequency still rises by up to 1 MHz/ns at 10 ns, because the swing
  shifts the mean of the varactor gates at start-up and the gate resistors pull it
  back with time constants of 12 to 25 ns. A window ending earlier reads lower
  (−1.5 MHz at the committed band top for a 4 to 8 ns window, +0.035 pt of line
  error), so the shorter window keeps the old centre of 7.5 ns. Its 2 ns hold five
  rising crossings down to 2.5 GHz.
- The same gate settling sets the driven varactor's length. Against a 200 ns run,
  the capacitance per µm at 0.3 V tune and 0.6 V swing is 0.017 % low at
  60 ns and 0.043 % low at 40 ns. At 30 ns the design margin moves by 0.017 pt
  and at 20 ns by 0.034 pt.
- The level at 0.3 V was dropped because running swings over the plane lie
  between 0.41 and 0.63 V. Dropping 0.5 V instead moved the design margin by
  0.13 pt.
- The time steps stay. Trapezoidal integration reads an LC resonance low by about
  (ωh)²/12, 0.15 % at 4.3 GHz with the grid's 5 ps, and a driven capacitor high by
  about the same amount, so a longer step moves every frequency line.
- KLU gave nothing in the grid and driven-pair runs, and the start-up decks of one
  point are small enough for Sparse.
- CPU time on this host varies by up to 40 % between runs of the same deck, and
  the grid decks of one run took 7.8 to 14.9 s.

Band top read 2 to 3 % high
---------------------------

The window read the band top of the committed point 2.4 % high and the bottom
1.8 % high at tt against its own transient, and the grid points 2 to 5 % high,
more at wider pairs. Three causes were measured at tt on the schematic.

- The 40 fF cmim load stood for a divider that measures 24 fF per side at a
  0.5 V swing. The divider bench now drives ``div2_cml`` from the netlist that
  signoff supplies, with the buffer's input as a cmim on each output, and the
  tank takes its capacitance and conductance at the running swing. A divider
  with ``clkbuf`` and its loads on i_p and i_n reads within 0.1 fF and 2 uS of
  one with cmim dummies at every corner. The grid points keep a cmim of the
  divider's capacitance at 0.5 V, and the committed point's transient carries
  four dividers.
- The resonance was taken as 1/sqrt(Ls C), which leaves out the coil's series
  resistance. With Ls and Rs in series the tank resonates at
  sqrt(1/(Ls C) - (Rs/Ls)^2), about 0.4 % lower for a Q of 10.
- The driven-swing bench read the pair about 10 % low. An oscillator split
  into its groups, each behind its own ammeter (band 7, 0.30 V, tt), gave
  927 fF for the pair at 0.558 V, 765 fF for the varactor network, 71 fF for
  the bank and its switches and 41 fF for the load, where the window gave
  868, 760, 71 and 41 fF. The bank and its switches were therefore already in
  the tank equations. The running tank carries a third harmonic of 8 % of its
  swing, and the pair replayed with the recorded waveform read 922 fF, with its
  fundamental alone 833 fF and with the third harmonic added 917 fF. A tank
  common mode on 3.6 pF instead of 1 pF and a drive at 4.3 GHz instead of 4 GHz
  each moved it by under 1 %.

The swing bench now runs twice. The first run's third-harmonic current, into a
tank that resonates at the drive (j (8/3)/(omega Ls) per side at three times
the frequency), gives the third harmonic that the second run adds to the
drive, and the pair's capacitance is read from the second run at every width,
because the harmonic grows with the pair and bends its line over the width.
The window then reads the committed point 0.2 % low at the top and 0.4 % high
at the bottom against its transient with the divider (``line_error_pct`` =
0.38), and 0.5 % and 0.02 % low against the oscillator bench, at tt on the
schematic divider. The disagreement at wn = 120 um and 1.30 pF is gone, and
the grid points lie within 1.3 % of their transients at tt and 0.6 % at
ss_hot. At ff_cold the window reads the points of the smallest varactor up to
2.4 % low, and no verdict changes.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``line_error_pct``
     - Window, committed point
     - Oscillator bench
     - Disagreements
   * - tt
     - 0.38
     - 3.694 to 4.306 GHz
     - 3.695 to 4.329 GHz
     - 0
   * - ss_hot
     - 0.36
     - 3.737 to 4.421 GHz
     - 3.734 to 4.433 GHz
     - 0
   * - ff_cold
     - 0.48
     - 3.635 to 4.178 GHz
     - 3.635 to 4.202 GHz
     - 0

Every figure in the table comes from the schematic divider. With the extracted
divider (31 to 33 fF per side) the line error is 0.38, 0.36 and 0.47 % at tt,
ss_hot and ff_cold, with no disagreement, and the window's band top lies 0.5,
0.3 and 0.6 % below the oscillator bench's.

Window bench over its budget
----------------------------

The second swing run, the divider bench and the four dividers of the committed
point's transient added about 40 s a corner. The grid transients were cut from
8.5 to 6.5 ns, the driven varactor from 40 to 30 ns, and the driven pair's
step from 2.5 to 5 ps, which moved the pair's capacitance by 0.1 %. The bench
then took 320, 302 and 338 s of CPU at tt, ss_hot and ff_cold, 16.0 minutes
against the 15 planned, and 375, 365 and 381 s (18.7 minutes) with the
extracted divider.

Route to the divider left out of the tank's load
------------------------------------------------

The window loaded the tank with the drawn divider's netlist alone, although the
top level must run the tank about 46 µm a side to the divider's two inputs,
which land 67 µm apart. The route is not drawn yet, so the divider bench and
the committed point's transient now carry an estimate of it. Each side is taken
as a 2 µm TopMetal1 line, as wide as the divider's landing, beside the other
side at 4 µm. The kit's nominal Magic extraction table gives 3.96 fF a side to
substrate and 1.72 fF between the sides, 7.39 fF a side in differential mode.
The grid's cmim load follows from the divider bench, so it includes the route.

At tt the divider and route then read 34.9 fF a side at 0.5 V of swing. The
committed point runs at 3.672 to 4.303 GHz in its transient against the
window's 3.686 to 4.294 GHz, and ``line_error_pct`` is 0.39 with no
disagreement over the 16 grid points (``window`` bench at commit 3185588,
schematic oscillator, extracted divider).

Grid and start-up decks merged to save their loading
----------------------------------------------------

Each grid transient and each start-up sweep is its own ngspice run, so merging
them was tried to share the netlist loading. It costs more. ngspice's netlist
expansion and parsing, and Sparse's first ordering, grow faster than the deck.
One start-up sweep took 1.15 s of CPU, four in one deck 6.4 s and all sixteen
51.4 s. Two grid points in one transient took 12.8 s against 5.9 s for one,
because every oscillator then iterates until the slowest has converged (5,216
Newton iterations against 4,832 for a deck of half the size), and four took
26.1 s over 1,436 time points instead of 1,335. These are scratch runs of the
bench's own decks at tt. The decks stay one grid point each.
