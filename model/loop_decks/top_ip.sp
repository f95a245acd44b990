* IP top, loop and monitor

* monitor controls through the logic's output impedance
amonitor_rest [mon_swap mon_code5 mon_code4 mon_code3 mon_code2 mon_code1 mon_code0 cmp_clk]
+ [mon_swap_b mon_code5_b mon_code4_b mon_code3_b mon_code2_b mon_code1_b mon_code0_b cmp_clk_b] word
rswap mon_swap_b mon_swap_a 1k
rcode5 mon_code5_b mon_code5_a 1k
rcode4 mon_code4_b mon_code4_a 1k
rcode3 mon_code3_b mon_code3_a 1k
rcode2 mon_code2_b mon_code2_a 1k
rcode1 mon_code1_b mon_code1_a 1k
rcode0 mon_code0_b mon_code0_a 1k
rcmp_clk cmp_clk_b cmp_clk_a 1k

* IP top
xip vdd 0 ref en ready vsel1 vsel0 hold band2 band1 band0 icp3 icp2 icp1 icp0
+ p2 p1 p0 qnc4 qnc3 qnc2 qnc1 qnc0 qnc_en clk_p clk_n div_clk fm3 fm2 fm1 fm0
+ mon_sel_a mon_pol_a mon_swap_a mon_code5_a mon_code4_a mon_code3_a mon_code2_a mon_code1_a mon_code0_a
+ cmp_clk_a cmp_out sscg_analog
ccmp_out cmp_out 0 2f $ a synchroniser input of the logic
