* Phase-domain multi-modulus divider

* Port        Dir  Meaning
* phase       in   oscillator's excess phase, cycles (vco_phase)
* freq        in   oscillator's excess frequency, GHz (vco_phase)
* p2, p1, p0  in   divider word N - 8, digital
* div         out  divided clock, digital
* qnc_clk     out  cancelling DAC's pulse, digital
.subckt mmd_model phase freq p2 p1 p0 div qnc_clk fnom=4e9 delay=300p high=1.5n width=2n lag=20p

* find the crossing of the count
nedge phase freq c3 c2 c1 c0 arm mmd_edge_model
.model mmd_edge_model mmd_edge fnom={fnom}
asense [arm] [arm_d] sense
.model sense adc_bridge in_low=0.5 in_high=0.5 rise_delay={delay-2p} fall_delay=1p

* Stretch each crossing into the output pulse, which ignores the edge sensor until it ends.
ahigh high tie
.model tie d_pullup load=0
apulse high arm_d null restart div div_n pulse
.model pulse d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
aend div restart length
.model length d_buffer rise_delay={high} fall_delay=1p

* Cut the cancelling pulse from the start of each output pulse, four core periods long
aearly div early pulse_lag
.model pulse_lag d_buffer rise_delay={lag} fall_delay={lag}
alate div late pulse_end
.model pulse_end d_buffer rise_delay={lag+width} fall_delay={lag+width}
aended late ended pulse_invert
.model pulse_invert d_inverter rise_delay=1p fall_delay=1p
acut [early ended] qnc_clk pulse_cut
.model pulse_cut d_and rise_delay=1p fall_delay=1p

* add N = 8 + p to the count register at each output edge, modulo 16
akeep0 [c0_d p0] k0 carry_and
asum0 [c0_d p0] s0 sum_xor
agen1 [c1_d p1] g1 carry_and
aprop1 [c1_d p1] t1 sum_xor
apass1 [t1 k0] m1 carry_and
acarry1 [g1 m1] k1 carry_or
asum1 [t1 k0] s1 sum_xor
agen2 [c2_d p2] g2 carry_and
aprop2 [c2_d p2] t2 sum_xor
apass2 [t2 k1] m2 carry_and
acarry2 [g2 m2] k2 carry_or
asum2 [t2 k1] s2 sum_xor
asum3 [c3_d k2] s3 sum_xnor
.model carry_and d_and rise_delay=1p fall_delay=1p
.model carry_or d_or rise_delay=1p fall_delay=1p
.model sum_xor d_xor rise_delay=1p fall_delay=1p
.model sum_xnor d_xnor rise_delay=1p fall_delay=1p
acount3 s3 div null null c3_d c3_n count
acount2 s2 div null null c2_d c2_n count
acount1 s1 div null null c1_d c1_n count
acount0 s0 div null null c0_d c0_n count
.model count d_dff clk_delay=10p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0

* Move every count bit within one picosecond, so that no time point sees a half-written count.
aregister [c3_d c2_d c1_d c0_d] [c3 c2 c1 c0] register
.model register dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=1p t_fall=1p
.ends mmd_model
