* Loop filter

* Port    Dir    Meaning
* vss     in     ground
* cp_out  in     pump output, C2 and the R1 C1 branch
* vtune   out    oscillator tune input, behind R3 and C3
.subckt lpf3 vss cp_out vtune
xzero_res cp_out nz vss rppd w=2u l=42.4u b=0 $ R1 5.51 kohm sets the 1.5 MHz crossover at the design gain with the pump's and the DAC's loads on cp_out
xzero_cap nz vss cap_cmim w=70.7u l=70.7u m=8 $ C1 60 pF, the most the area allows, puts the zero at 0.48 MHz; split below the 8 pF device limit
xripple_cap cp_out vss cap_cmim w=14.1u l=14.1u $ C2 0.3 pF, kept small because every picofarad here, the pump's 0.39 pF and the DAC's sense filter among them, costs margin
xpole_res cp_out vtune vss rppd w=1u l=7.85u b=0 $ R3 2.09 kohm, pole at 20 MHz with C3 and 1.8 pF of varactors
xpole_cap vtune vss cap_cmim w=36.5u l=36.5u $ C3 2.0 pF, the least the search tried, because with the varactors it loads cp_out below the R3 pole and takes the margin

* wire loads
cwire_out cp_out vss 5f $ estimate, pump to filter
cwire_zero nz vss 5f $ estimate, across the C1 array
cwire_tune vtune vss 20f $ estimate, filter to the oscillator's varactors
.ends lpf3
