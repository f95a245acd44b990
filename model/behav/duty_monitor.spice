* Behavioural duty monitor

* Port                         Dir  Meaning
* vdd, vss                     in   supply
* mon_sel, mon_pol, mon_swap   in   phase, polarity and swap, digital
* code5 .. code0               in   string tap, digital
* cmp_clk                      in   comparator clock, digital
* cmp_out                      out  decision, digital, held while cmp_clk is low
* duty_p, duty_n               in   injected high fraction of each phase, as a voltage (0.45 V for 45 %)
* chain                        in   pulse-width error of the chain after the polarity stage, as a fraction
*                                   of the period in volts (0.01 V widens every pulse by 1 % of the period)
* offset                       in   comparator offset ahead of the swap, V
.subckt duty_monitor vdd vss mon_sel mon_pol mon_swap code5 code4 code3 code2 code1 code0 cmp_clk cmp_out
+ duty_p duty_n chain offset tau=4n tclk=200p

* convert the controls to 0 and 1 V
acontrols [mon_sel mon_pol mon_swap code5 code4 code3 code2 code1 code0]
+ [sel pol swap c5 c4 c3 c2 c1 c0] level
.model level dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p

* pick the phase, invert it on pol, then widen the pulse by the chain's error
bphase phase vss V = V(duty_p) + (V(duty_n) - V(duty_p)) * V(sel)
btarget target vss V = V(vdd, vss) * (V(phase) + (1 - 2 * V(phase)) * V(pol) + V(chain))

* average with one time constant
raverage target avg 1k
caverage avg vss {tau / 1k}

* ideal string taps
bvref vref vss V = V(vdd, vss) * (0.40 + 0.20 * (32 * V(c5) + 16 * V(c4) + 8 * V(c3) + 4 * V(c2)
+ + 2 * V(c1) + V(c0)) / 63)

* The swap exchanges the inputs ahead of the offset and inverts the decision, which changes the
* offset's sign as seen from avg and vref.
bdifference difference 0 V = V(avg) - V(vref) + V(offset) * (1 - 2 * V(swap))
adecide [difference] [decision] decide
.model decide adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
alatch decision cmp_clk null null cmp_out cmp_outb latch
.model latch d_dff clk_delay={tclk} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.ends duty_monitor
