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
end. This is a known limit of the equations and is left visible in the grid
printout. It has not changed a verdict at tt.

Points predicted inside miss the band top in simulation
-------------------------------------------------------

At ss_hot (wn 180 µm, Cv,max 0.70 pF) and at ff_cold (wn 120 µm, 1.30 pF and
wn 180 µm, 0.70 pF) the window predicted points inside that the transistor grid
places outside. Every one of them misses the high line, and some also miss the
fine line or the start-up line. This is the band-top error of the entry above,
and these three points are listed as misses by the bench. The equations have
not been corrected for it yet.

Tail saturation read from channel-length modulation
---------------------------------------------------

The first tail limit took the drop of 5 % from the current at half the supply.
For the 0.26 µm tail this drop comes from channel-length modulation alone at
0.4 V, so every point failed the maximum tank-voltage line. The limit is now a
drop of 5 % below a line fitted to the saturated current, and the simulated
check uses the same line at the pair's balanced tail voltage.
