* Duty monitor, whole chain for one search
.include "@header@"
.include "@netlist@"

* copies of the buffer's monitor taps and their loads, as in the detector's deck
.subckt tap_copies vdd vss c_p c_n mon_p mon_n
xmonitor_down_p mon_p c_p vss vss sg13_lv_nmos w=1u l=0.13u
xmonitor_up_p mon_p c_p vdd vdd sg13_lv_pmos w=2u l=0.13u
xmonitor_down_n mon_n c_n vss vss sg13_lv_nmos w=1u l=0.13u
xmonitor_up_n mon_n c_n vdd vdd sg13_lv_pmos w=2u l=0.13u
cwire_p mon_p vss 1f
cwire_n mon_n vss 1f
xclock_in_p clock_b mon_p vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xclock_in_n clock_b mon_p vss vss sg13_lv_nmos w=0.8u l=0.13u
xclock_out_p clock clock_b vdd vdd sg13_lv_pmos w=6.0u l=0.13u
xclock_out_n clock clock_b vss vss sg13_lv_nmos w=3.0u l=0.13u
cwclock_b clock_b vss 0.5f
cwclock clock vss 3f
xtwin_p mon_twin mon_n vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xtwin_n mon_twin mon_n vss vss sg13_lv_nmos w=0.8u l=0.13u
.ends tap_copies

* supply and comparator bias
vdd vdd 0 {vdd}
iib vdd ib 50u

* phase drivers' outputs with c_p's edges, mon_p high for the level
.param period=500p
.param level=@level@
.param rise_time=45p
.param fall_time=35p
.param low_time={level*period/100-(rise_time+fall_time)/2}
vdrive_p c_p 0 pulse({vdd} 0 0 {fall_time} {rise_time} {low_time} {period})
vdrive_n c_n 0 pulse(0 {vdd} 0 {rise_time} {fall_time} {low_time} {period})
xtaps vdd 0 c_p c_n mon_p mon_n tap_copies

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
* KLU takes a fifth off the run
.options method=trap klu

.control
set num_threads=1
tran 2p @stop@ 0 @step_max@
wrdata @data@ v(cmp_clk) v(cmp_out) v(mon_p) v(avg) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
rusage totcputime
.endc
.end
