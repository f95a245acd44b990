* Loop filter
.subckt lpf3 vss cp_out vtune
xr1 cp_out nz vss rppd w=2u l=39.0u b=0 $ R1 5.08 kohm sets the crossover at the nominal pump and oscillator gain
xc1 nz vss cap_cmim w=70.7u l=70.7u m=8 $ C1 60 pF puts the zero at 0.52 MHz, split below the 8 pF device limit
xc2 cp_out vss cap_cmim w=24.4u l=24.4u $ C2 0.9 pF, kept small because C3 and the varactors already load cp_out
xr3 cp_out vtune vss rppd w=1u l=10.9u b=0 $ R3 2.89 kohm, pole at 25 MHz with C3 and the varactors against MASH noise
xc3 vtune vss cap_cmim w=25.7u l=25.7u $ C3 1.0 pF, which the oscillator's 1.2 pF of varactors add to
.ends lpf3
