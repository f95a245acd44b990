* Phase-domain divider

.subckt divider_phase vdd vss phase freq ref rst_n div
+ fnom=4e9 start=40 delay=300p edge=0.03 ramp=20p rout=500 cout=20f

* count edges in the logic
Asense [ref rst_n div] [ref_d rst_d div_d] sense
.model sense adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
Alogic [ref_d rst_d div_d] [s19 s18 s17 s16 s15 s14 s13 s12 s11 s10
+ s9 s8 s7 s6 s5 s4 s3 s2 s1 s0] null divider_cosim
Abits [s19 s18 s17 s16 s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0]
+ [a19 a18 a17 a16 a15 a14 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0] bit
.model bit dac_bridge out_low=0 out_high=1 out_undef=0 t_rise={ramp} t_fall={ramp}

* Ramp every bit with the same edge so that the weighted sum moves monotonically to the new count.
Bcount count 0 V = start + 524288*v(a19) + 262144*v(a18) + 131072*v(a17) + 65536*v(a16)
+ + 32768*v(a15) + 16384*v(a14) + 8192*v(a13) + 4096*v(a12) + 2048*v(a11) + 1024*v(a10)
+ + 512*v(a9) + 256*v(a8) + 128*v(a7) + 64*v(a6) + 32*v(a5) + 16*v(a4) + 8*v(a3) + 4*v(a2)
+ + 2*v(a1) + v(a0)

* compare delayed core phase with count
Bcore core 0 V = (fnom*(time - delay) + v(phase) - 1e9*delay*v(freq)) / 2 - v(count)

* shape output edge
Bedge raw vss V = v(vdd,vss) * (1 + tanh(v(core)/edge)) / 2
Rout raw div {rout}
Cout div vss {cout}
.ends divider_phase
