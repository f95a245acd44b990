* Duty monitor, whole chain for one search
.include "@header@"
.include "@netlist@"

* copies of the buffer's phase drivers, monitor taps and their loads
* The complement comes from an ideal source, so mon_n falls where mon_p rises.
.subckt tap_copies vdd vss src mon_p mon_n
esource_n src_n vss vdd src 1
xstage_down_p c_p src vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ as the buffer's xstage_down_p
xstage_up_p c_p src vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ as the buffer's xstage_up_p
xdriver_down_p clk_p c_p vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ the driver's gate load on c_p
xdriver_up_p clk_p c_p vdd vdd sg13_lv_pmos w=19u l=0.13u ng=4 $ as xdriver_down_p
cclock_p clk_p vss 100f $ core-clock load
xfeedback_down fb c_p vss vss sg13_lv_nmos w=1u l=0.13u $ feedback tap
xfeedback_up fb c_p vdd vdd sg13_lv_pmos w=2u l=0.13u $ feedback tap
cfeedback fb vss 10f $ the divider's input
xmonitor_down_p mon_p c_p vss vss sg13_lv_nmos w=1u l=0.13u $ monitor tap
xmonitor_up_p mon_p c_p vdd vdd sg13_lv_pmos w=2u l=0.13u $ monitor tap
xprescaler_p pre_p mon_p vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ the prescaler's clock input
xprescaler_n pre_p mon_p vss vss sg13_lv_nmos w=0.8u l=0.13u $ as xprescaler_p
cwire_p mon_p vss 1f
xstage_down_n c_n src_n vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ as xstage_down_p
xstage_up_n c_n src_n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ as xstage_up_p
xdriver_down_n clk_n c_n vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ as xdriver_down_p
xdriver_up_n clk_n c_n vdd vdd sg13_lv_pmos w=19u l=0.13u ng=4 $ as xdriver_up_p
cclock_n clk_n vss 100f $ as cclock_p
xdummy_down dummy c_n vss vss sg13_lv_nmos w=1u l=0.13u $ dummy tap, balances fb
xdummy_up dummy c_n vdd vdd sg13_lv_pmos w=2u l=0.13u $ as xdummy_down
cdummy dummy vss 10f $ as cfeedback
xmonitor_down_n mon_n c_n vss vss sg13_lv_nmos w=1u l=0.13u $ monitor tap
xmonitor_up_n mon_n c_n vdd vdd sg13_lv_pmos w=2u l=0.13u $ monitor tap
xtwin_p pre_n mon_n vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ the prescaler's twin load
xtwin_n pre_n mon_n vss vss sg13_lv_nmos w=0.8u l=0.13u $ as xtwin_p
cwire_n mon_n vss 1f
.ends tap_copies

* supply and comparator bias
vdd vdd 0 {vdd}
iib vdd ib 50u

* phase source and taps
vsource src 0 pulse(0 {vdd} @pulse@)
xtaps vdd 0 src mon_p mon_n tap_copies

* monitor under test
xdetector vdd 0 mon_p mon_n sel pol avg duty_det
xstring vdd 0 code5 code4 code3 code2 code1 code0 vref rstring
xcomparator vdd 0 avg vref swap cmp_clk cmp_out ib comp
cwire_out cmp_out 0 2f

* reference, reset and one start
vref_clk ref_clk 0 pulse(0 {vdd} 0 100p 100p @ref_high@ @ref_period@)
vreset rst_n 0 pwl(0 0 @reset_release@ 0 @reset_rise@ {vdd})
vstart start 0 pwl(0 0 @start_rise@ 0 @start_end@ {vdd})

* search logic, co-simulated
ainputs [@inputs_analog@] [@inputs@] sense
.model sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
alogic [@inputs@] [@outputs@] null duty_sar
.model duty_sar d_cosim simulation="@library@" delay=100p

* polarity, straight or inverted for the second run
apolarity mon_pol_d pol_d polarity
.model polarity d_@pol_gate@ rise_delay=1p fall_delay=1p

* logic outputs through a gate's output resistance
acontrols [cmp_clk_d mon_code5_d mon_code4_d mon_code3_d mon_code2_d mon_code1_d mon_code0_d
+ mon_swap_d mon_sel_d pol_d] [clk_l c5_l c4_l c3_l c2_l c1_l c0_l swap_l sel_l pol_l] controls
.model controls dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p
rclk clk_l cmp_clk 1k
rc5 c5_l code5 1k
rc4 c4_l code4 1k
rc3 c3_l code3 1k
rc2 c2_l code2 1k
rc1 c1_l code1 1k
rc0 c0_l code0 1k
rswap swap_l swap 1k
rsel sel_l sel 1k
rpol pol_l pol 1k

* start the filter at the settled average
.ic v(xdetector.f1)=@settled@ v(xdetector.f2)=@settled@ v(avg)=@settled@
.options method=trap

.control
set num_threads=1
tran 2p @stop@ 0 @step_max@
wrdata @data@ v(cmp_clk) v(cmp_out) v(mon_p) v(avg) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
rusage totcputime
.endc
.end
