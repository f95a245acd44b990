* Monitor comparator

.subckt comp vdd vss inp inn swap clk out ib

* Swap and clock drivers
xswap_inv_p swap_b swap vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static, a light load on the logic
xswap_inv_n swap_b swap vss vss sg13_lv_nmos w=0.3u l=0.13u $ as xswap_inv_p
xclk_inv1_p clk_b clk vdd vdd sg13_lv_pmos w=1.0u l=0.13u $ about 2 fF on cmp_clk
xclk_inv1_n clk_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u $ as xclk_inv1_p
xclk_inv2_p clk_i clk_b vdd vdd sg13_lv_pmos w=3.0u l=0.13u $ drives the latch tail and four reset switches in about 50 ps
xclk_inv2_n clk_i clk_b vss vss sg13_lv_nmos w=1.5u l=0.13u $ as xclk_inv2_p

* Input crossbar
xstraight_p_n inp swap_b gp vss sg13_lv_nmos w=1.0u l=0.13u $ a few kohm beside the tens of kohm of either source
xstraight_p_p inp swap gp vdd sg13_lv_pmos w=1.0u l=0.13u $ as xstraight_p_n
xstraight_n_n inn swap_b gn vss sg13_lv_nmos w=1.0u l=0.13u $ as xstraight_p_n
xstraight_n_p inn swap gn vdd sg13_lv_pmos w=1.0u l=0.13u $ as xstraight_p_n
xcross_p_n inp swap gn vss sg13_lv_nmos w=1.0u l=0.13u $ same switch, so either input sees four equal junctions
xcross_p_p inp swap_b gn vdd sg13_lv_pmos w=1.0u l=0.13u $ as xcross_p_n
xcross_n_n inn swap gp vss sg13_lv_nmos w=1.0u l=0.13u $ as xcross_p_n
xcross_n_p inn swap_b gp vdd sg13_lv_pmos w=1.0u l=0.13u $ as xcross_p_n

* Input followers
* Each gate behind the crossbar drives a PMOS follower with its own fixed current, so the gate's charge no
* longer moves with the pair's common source. Straight on the pair, a 16-code tap step moved the average
* by 1.4 codes through 12 fF of that coupling.
xfollow_ref pbias ib vss vss sg13_lv_nmos w=2u l=1u $ one unit, 10 uA into the follower mirror
xfollow_diode pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u $ long, so that the sources keep 10 uA up to fp of 1.05 V
xfollow_cap pbias vdd cap_cmim w=8.2u l=8.2u $ 0.1 pF, as xbias_cap; without it one ss_hot sample stopped at a clock edge
xfollow_src_p fp pbias vdd vdd sg13_lv_pmos w=8u l=1u $ as xfollow_diode
xfollow_src_n fn pbias vdd vdd sg13_lv_pmos w=8u l=1u $ as xfollow_diode
xfollow_p vss gp fp fp sg13_lv_pmos w=8u l=0.3u $ body on its source, so the gate sees no body effect; 0.4 V up to the pair
xfollow_n vss gn fn fn sg13_lv_pmos w=8u l=0.3u $ as xfollow_p

* Pre-amplifier, first stage
xbias_diode ib ib vss vss sg13_lv_nmos w=2u l=1u m=5 $ 50 uA, five units of 10 uA
xbias_cap ib vss cap_cmim w=8.2u l=8.2u $ 0.1 pF keeps the kick of both tails off the bias line
xpre_tail tail ib vss vss sg13_lv_nmos w=2u l=1u $ one unit, 10 uA
xpre_in_p pre_n fp tail vss sg13_lv_nmos w=12u l=0.3u $ 3.6 um2 for about 3 mV of pair offset, weak inversion
xpre_in_n pre_p fn tail vss sg13_lv_nmos w=12u l=0.3u $ as xpre_in_p
xpre_load_p vdd pre_p vss rppd w=0.5u l=77u b=0 $ 40 kohm, 0.2 V drop, stage gain 3.5 (ss_hot) to 5 (ff_cold)
xpre_load_n vdd pre_n vss rppd w=0.5u l=77u b=0 $ as xpre_load_p

* Pre-amplifier, second stage
* The latch kicks this stage's outputs by about 0.3 V when its tail turns on. This stage and the
* followers keep that off the inputs, whose sources can differ widely in capacitance, so that the kick
* cannot turn into an offset that the swap leaves.
xamp_tail tail2 ib vss vss sg13_lv_nmos w=2u l=1u $ one unit, 10 uA
xamp_in_p amp_n pre_p tail2 vss sg13_lv_nmos w=2u l=0.3u $ its 7 mV of pair offset is divided by the first stage's gain
xamp_in_n amp_p pre_n tail2 vss sg13_lv_nmos w=2u l=0.3u $ as xamp_in_p
xamp_load_p vdd amp_p vss rppd w=0.5u l=77u b=0 $ 40 kohm, latch inputs at 0.9 to 1.07 V, both stages' gain 9 to 16
xamp_load_n vdd amp_n vss rppd w=0.5u l=77u b=0 $ as xamp_load_p

* StrongARM latch
xlatch_tail ltail clk_i vss vss sg13_lv_nmos w=2.0u l=0.13u $ fast discharge of both branches
xlatch_in_p xp amp_p ltail vss sg13_lv_nmos w=1.0u l=0.13u $ small for a small kick, its offset is divided by both stages' gain
xlatch_in_n xn amp_n ltail vss sg13_lv_nmos w=1.0u l=0.13u $ as xlatch_in_p
xlatch_cross_n1 lat_n lat_p xp vss sg13_lv_nmos w=1.0u l=0.13u $ regeneration, minimum length
xlatch_cross_n2 lat_p lat_n xn vss sg13_lv_nmos w=1.0u l=0.13u $ as xlatch_cross_n1
xlatch_cross_p1 lat_n lat_p vdd vdd sg13_lv_pmos w=1.0u l=0.13u $ as xlatch_cross_n1
xlatch_cross_p2 lat_p lat_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u $ as xlatch_cross_n1
xreset_out_p lat_n clk_i vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ precharge has three ref cycles
xreset_out_n lat_p clk_i vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ as xreset_out_p
xreset_mid_p xp clk_i vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ clears the inner nodes too, so no decision is remembered
xreset_mid_n xn clk_i vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ as xreset_mid_p

* Latch output buffers
* The latch drives these inverters and nothing else. A gate of the output latch loads lat_p and lat_n
* by an amount that depends on the held state, which gave 7 mV of hysteresis at the inputs.
xsense_p_p set lat_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ same load on both latch sides whatever the held state
xsense_p_n set lat_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ as xsense_p_p
xsense_n_p clear lat_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ as xsense_p_p
xsense_n_n clear lat_p vss vss sg13_lv_nmos w=0.3u l=0.13u $ as xsense_p_p

* Output latch
xsr_set_a qb_top set vdd vdd sg13_lv_pmos w=1.0u l=0.13u $ NOR pulls qb low on set, series pmos twice the nmos
xsr_set_b qb q qb_top vdd sg13_lv_pmos w=1.0u l=0.13u $ as xsr_set_a
xsr_set_c qb set vss vss sg13_lv_nmos w=0.5u l=0.13u $ as xsr_set_a
xsr_set_d qb q vss vss sg13_lv_nmos w=0.5u l=0.13u $ as xsr_set_a
xsr_clear_a q_top clear vdd vdd sg13_lv_pmos w=1.0u l=0.13u $ mirror of xsr_set_a
xsr_clear_b q qb q_top vdd sg13_lv_pmos w=1.0u l=0.13u $ as xsr_clear_a
xsr_clear_c q clear vss vss sg13_lv_nmos w=0.5u l=0.13u $ as xsr_clear_a
xsr_clear_d q qb vss vss sg13_lv_nmos w=0.5u l=0.13u $ as xsr_clear_a

* Output selection
xpick_q_n q swap_b pick vss sg13_lv_nmos w=0.5u l=0.13u $ q while swap is low
xpick_q_p q swap pick vdd sg13_lv_pmos w=0.5u l=0.13u $ as xpick_q_n
xpick_qb_n qb swap pick vss sg13_lv_nmos w=0.5u l=0.13u $ qb while swap is high, as xpick_q_n
xpick_qb_p qb swap_b pick vdd sg13_lv_pmos w=0.5u l=0.13u $ as xpick_qb_n

* Output driver
xout_inv1_p out_b pick vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ light load on the output latch
xout_inv1_n out_b pick vss vss sg13_lv_nmos w=0.3u l=0.13u $ as xout_inv1_p
xout_inv2_p out out_b vdd vdd sg13_lv_pmos w=1.4u l=0.13u $ a synchroniser input and about 10 fF of route
xout_inv2_n out out_b vss vss sg13_lv_nmos w=0.7u l=0.13u $ as xout_inv2_p
.ends comp
