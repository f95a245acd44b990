* Chopped duty-cycle detector

.subckt duty_det vdd vss mon_p mon_n sel pol avg

* select lines
xsel_n_down sel_n sel vss vss sg13_lv_nmos w=0.3u l=0.13u $ static, a light load on the logic
xsel_n_up sel_n sel vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ static
xsel_b_down sel_b sel_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ static
xsel_b_up sel_b sel_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ static

* polarity lines
xpol_n_down pol_n pol vss vss sg13_lv_nmos w=0.3u l=0.13u $ static, a light load on the logic
xpol_n_up pol_n pol vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ static
xpol_b_down pol_b pol_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ static
xpol_b_up pol_b pol_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ static

* phase selection
* Each tap always sees one gate on and one off, into m when it is read and into the spare node dm
* when it is not, and dm carries an exact copy of m's load. A tap's load is then 7.1 fF at tt
* whatever sel and pol are.
xpick_p_down mon_p sel_n m vss sg13_lv_nmos w=0.6u l=0.13u $ wider gates load the tap more than they speed m
xpick_p_up mon_p sel_b m vdd sg13_lv_pmos w=1.2u l=0.13u $ twice the NMOS, as in the tap itself
xpick_n_down mon_n sel_b m vss sg13_lv_nmos w=0.6u l=0.13u $ as xpick_p_down
xpick_n_up mon_n sel_n m vdd sg13_lv_pmos w=1.2u l=0.13u $ as xpick_p_up
xspare_p_down mon_p sel_b dm vss sg13_lv_nmos w=0.6u l=0.13u $ as xpick_p_down
xspare_p_up mon_p sel_n dm vdd sg13_lv_pmos w=1.2u l=0.13u $ as xpick_p_up
xspare_n_down mon_n sel_n dm vss sg13_lv_nmos w=0.6u l=0.13u $ as xpick_p_down
xspare_n_up mon_n sel_b dm vdd sg13_lv_pmos w=1.2u l=0.13u $ as xpick_p_up

* input stage
* The only gate on m, so that the phase leaves the gates through one stage whose edges are its own.
* Its pulse-width error is not chopped.
xinput_down a m vss vss sg13_lv_nmos w=1.2u l=0.13u $ 3.3 um of gate, about half of the tap's 7.1 fF
xinput_up a m vdd vdd sg13_lv_pmos w=2.1u l=0.13u $ of the ratios tried, the least change of error from 45 to 55 % at ss_hot

* polarity stage, straight through b or inverted from a
xflip_down b a vss vss sg13_lv_nmos w=1u l=0.13u $ its error is halved by the chop
xflip_up b a vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ as xflip_down
xstraight_down b pol_n y1 vss sg13_lv_nmos w=0.5u l=0.13u $ on while pol is low
xstraight_up b pol_b y1 vdd sg13_lv_pmos w=0.9u l=0.13u $ as xstraight_down
xinvert_down a pol_b y1 vss sg13_lv_nmos w=0.5u l=0.13u $ on while pol is high
xinvert_up a pol_n y1 vdd sg13_lv_pmos w=0.9u l=0.13u $ as xinvert_down

* spare polarity gates
* a and b each drive one gate into y1 or into yd whatever pol is, so their edges do not move with pol.
xstraight_spare_down b pol_b yd vss sg13_lv_nmos w=0.5u l=0.13u $ as xstraight_down
xstraight_spare_up b pol_n yd vdd sg13_lv_pmos w=0.9u l=0.13u $ as xstraight_down
xinvert_spare_down a pol_n yd vss sg13_lv_nmos w=0.5u l=0.13u $ as xinvert_down
xinvert_spare_up a pol_b yd vdd sg13_lv_pmos w=0.9u l=0.13u $ as xinvert_down
xspare_load_down spare_out yd vss vss sg13_lv_nmos w=0.5u l=0.13u $ copy of xchain2
xspare_load_up spare_out yd vdd vdd sg13_lv_pmos w=0.9u l=0.13u $ copy of xchain2

* copy of m's load on dm
xspare_input_down spare_a dm vss vss sg13_lv_nmos w=1.2u l=0.13u $ copy of xinput_down
xspare_input_up spare_a dm vdd vdd sg13_lv_pmos w=2.1u l=0.13u $ copy of xinput_up
xspare_flip_down spare_b spare_a vss vss sg13_lv_nmos w=1u l=0.13u $ copy of xflip_down
xspare_flip_up spare_b spare_a vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ copy of xflip_up
xspare_straight_down spare_b pol_n spare_y1 vss sg13_lv_nmos w=0.5u l=0.13u $ copy of xstraight_down
xspare_straight_up spare_b pol_b spare_y1 vdd sg13_lv_pmos w=0.9u l=0.13u $ copy of xstraight_up
xspare_invert_down spare_a pol_b spare_y1 vss sg13_lv_nmos w=0.5u l=0.13u $ copy of xinvert_down
xspare_invert_up spare_a pol_n spare_y1 vdd sg13_lv_pmos w=0.9u l=0.13u $ copy of xinvert_up
xspare_straight_spare_down spare_b pol_b spare_yd vss sg13_lv_nmos w=0.5u l=0.13u $ copy of xstraight_spare_down
xspare_straight_spare_up spare_b pol_n spare_yd vdd sg13_lv_pmos w=0.9u l=0.13u $ copy of xstraight_spare_up
xspare_invert_spare_down spare_a pol_n spare_yd vss sg13_lv_nmos w=0.5u l=0.13u $ copy of xinvert_spare_down
xspare_invert_spare_up spare_a pol_b spare_yd vdd sg13_lv_pmos w=0.9u l=0.13u $ copy of xinvert_spare_up
xspare_yd_down spare_yd_out spare_yd vss vss sg13_lv_nmos w=0.5u l=0.13u $ copy of xspare_load_down
xspare_yd_up spare_yd_out spare_yd vdd vdd sg13_lv_pmos w=0.9u l=0.13u $ copy of xspare_load_up
xspare_y1_down spare_y2 spare_y1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ copy of xchain2_down
xspare_y1_up spare_y2 spare_y1 vdd vdd sg13_lv_pmos w=0.9u l=0.13u $ copy of xchain2_up

* shared chain
* Fan-out of two at each stage, so that every node settles within a 45 % phase at ss_hot and the
* chain's error stays the same for D and 1 - D, which the chop then removes.
xchain2_down y2 y1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ light load on the polarity gates
xchain2_up y2 y1 vdd vdd sg13_lv_pmos w=0.9u l=0.13u $ as xchain2_down
xchain3_down y3 y2 vss vss sg13_lv_nmos w=1u l=0.13u $ fan-out of two
xchain3_up y3 y2 vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ fan-out of two
xchain4_down y4 y3 vss vss sg13_lv_nmos w=2u l=0.13u $ fan-out of two
xchain4_up y4 y3 vdd vdd sg13_lv_pmos w=3.6u l=0.13u $ fan-out of two
xdriver_down drive y4 vss vss sg13_lv_nmos w=4u l=0.13u $ pulls the drive mean by 0.47 % of the filter's offset from it at tt
xdriver_up drive y4 vdd vdd sg13_lv_pmos w=7.2u l=0.13u $ as xdriver_down
cwdrive drive vss 0.5f $ wire-load estimate

* three-pole low-pass
* Three equal sections leave 0.1 steps of ripple at 2 GHz with the comparator on avg. A 10-point change of
* sel settles to 0.1 steps in 60 ns at tt and to 0.06 steps in 73 ns at ss_hot.
xfilter1_r drive f1 vss rppd w=0.5u l=96u b=0 $ 50 kohm
xfilter1_c f1 vss cap_cmim w=3.2u l=3.2u $ 15 fF, plus the resistor ends
xfilter2_r f1 f2 vss rppd w=0.5u l=96u b=0 $ as xfilter1_r
xfilter2_c f2 vss cap_cmim w=3.2u l=3.2u $ as xfilter1_c
xfilter3_r f2 avg vss rppd w=0.5u l=96u b=0 $ as xfilter1_r
xfilter3_c avg vss cap_cmim w=3.2u l=3.2u $ as xfilter1_c
.ends duty_det
