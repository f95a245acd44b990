* Loop filter

* Port    Dir    Meaning
* vss     in     ground
* cp_out  in     pump output, C2 and the R1 C1 branch
* vtune   out    oscillator tune input, behind R3 and C3
.subckt lpf3 vss cp_out vtune
xzero_res cp_out nz vss rppd w=2u l=43.6u b=0 $ R1 5.67 kohm sets the 1.5 MHz crossover at the design gain
xzero_cap nz vss cap_cmim w=70.7u l=70.7u m=8 $ C1 60 pF, the most the area allows, puts the zero at 0.47 MHz; split below the 8 pF device limit
xripple_cap cp_out vss cap_cmim w=14.1u l=14.1u $ C2 0.3 pF, kept small because every picofarad here costs margin that R3 C3 cannot give back
xpole_res cp_out vtune vss rppd w=1u l=7.35u b=0 $ R3 1.96 kohm, pole at 14 MHz with C3 and 1.8 pF of varactors, the lowest that keeps 45 deg at every corner
xpole_cap vtune vss cap_cmim w=51.6u l=51.6u $ C3 4.0 pF, large against the varactors' 1.2 to 2.4 pF so their spread moves the pole little

* wire loads
cwire_out cp_out vss 5f $ estimate, pump to filter
cwire_zero nz vss 5f $ estimate, across the C1 array
cwire_tune vtune vss 20f $ estimate, filter to the oscillator's varactors
.ends lpf3
