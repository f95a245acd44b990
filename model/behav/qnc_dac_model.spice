* Behavioural cancelling DAC

* Port                         Dir  Meaning
* vdd, vss                     in   supply
* qnc4 .. qnc0                 in   word, two's complement, digital
* qnc_en                       in   enable, digital
* qnc_clk                      in   pulse from the divider, digital
* icp3 .. icp0                 in   pump code
* ib                           in   reference current, loaded only
* cp_out                       out  pump output
.subckt qnc_dac_model vdd vss qnc4 qnc3 qnc2 qnc1 qnc0 qnc_en qnc_clk icp3 icp2 icp1 icp0 ib cp_out
+ unit0=0.1953u unit1=0.3906u unit2=0.7813u unit3=1.5625u offset=0 edge=100p rib=10k

* Latch the word while the pulse is low
alatch_clock qnc_clk open latch_invert
.model latch_invert d_inverter rise_delay=1p fall_delay=1p
alatch4 qnc4 open null null held4 null latch
alatch3 qnc3 open null null held3 null latch
alatch2 qnc2 open null null held2 null latch
alatch1 qnc1 open null null held1 null latch
alatch0 qnc0 open null null held0 null latch
.model latch d_dlatch data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p ic=0

* Gate the pulse with the enable and each held bit with the pulse through alike gates, and give them edges
* Every bit then moves only at the pulse's own edges, on the same time points, and their equal ramps keep
* the pulse's area, so the word's changes between pulses add no time point to the run.
agate [qnc_clk qnc_en] on pulse_gate
.model pulse_gate d_and rise_delay=1p fall_delay=1p
agate_pulse [on on] gated_pulse pulse_gate
agate4 [held4 on] gated4 pulse_gate
agate3 [held3 on] gated3 pulse_gate
agate2 [held2 on] gated2 pulse_gate
agate1 [held1 on] gated1 pulse_gate
agate0 [held0 on] gated0 pulse_gate
abits [gated_pulse gated4 gated3 gated2 gated1 gated0] [pulse b4 b3 b2 b1 b0] pulse_ramp
.model pulse_ramp dac_bridge out_low=0 out_high=1 out_undef=0 t_rise={edge} t_fall={edge}

* Unit current of the pump code, the fitted charge per step of the word over the pulse
bunit unit 0 V = (v(icp3,vss) > v(vdd,vss)/2)*unit3 + (v(icp2,vss) > v(vdd,vss)/2)*unit2
+ + (v(icp1,vss) > v(vdd,vss)/2)*unit1 + (v(icp0,vss) > v(vdd,vss)/2)*unit0

* Source q units into cp_out during the pulse, q = -16 b4 + 8 b3 + 4 b2 + 2 b1 + b0
bout vdd cp_out I = v(unit)*(-16*v(b4) + 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0)) + offset*v(pulse)

* load the reference
rib ib vss {rib}
.ends qnc_dac_model
