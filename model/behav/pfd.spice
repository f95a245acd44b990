* Behavioural phase-frequency detector

.subckt pfd_behav vdd vss ref div up upb dn dnb
+ treset=150p tclk=15p tedge=25p

* sense inputs
Asense [ref div] [refd divd] sense
.model sense adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=5p fall_delay=5p

* set flops, reset both
Ahigh high tie
.model tie d_pullup load=0
Aup high refd null reset upq upn flop
Adn high divd null reset dnq dnn flop
.model flop d_dff clk_delay={tclk} set_delay=10p reset_delay=10p rise_delay=5p fall_delay=5p ic=0
Areset [upq dnq] reset both
.model both d_and rise_delay={treset} fall_delay=10p

* drive outputs
Adrive [upq upn dnq dnn] [up upb dn dnb] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise={tedge} t_fall={tedge}
.ends pfd_behav
