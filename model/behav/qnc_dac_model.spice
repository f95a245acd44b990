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

* Gate the pulse with the enable, and give it and the held word edges
* The pulse's equal ramps keep its area, and the word, which changes between pulses, ramps slowly, so
* that neither forces short time steps.
agate [qnc_clk qnc_en] on pulse_gate
.model pulse_gate d_and rise_delay=1p fall_delay=1p
apulse [on] [pulse] pulse_ramp
.model pulse_ramp dac_bridge out_low=0 out_high=1 out_undef=0 t_rise={edge} t_fall={edge}
abits [held4 held3 held2 held1 held0] [b4 b3 b2 b1 b0] word_ramp
.model word_ramp dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=0.5n t_fall=0.5n

* Unit current of the pump code, the fitted charge per step of the word over the pulse
bunit unit 0 V = (v(icp3,vss) > v(vdd,vss)/2)*unit3 + (v(icp2,vss) > v(vdd,vss)/2)*unit2
+ + (v(icp1,vss) > v(vdd,vss)/2)*unit1 + (v(icp0,vss) > v(vdd,vss)/2)*unit0

* Source q units into cp_out during the pulse, q = -16 b4 + 8 b3 + 4 b2 + 2 b1 + b0
bout vdd cp_out I = v(pulse)*(v(unit)*(-16*v(b4) + 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0)) + offset)

* load the reference
rib ib vss {rib}
.ends qnc_dac_model
