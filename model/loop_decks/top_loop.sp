* Loop top with the monitor's loads

* loop
xpll vdd 0 ref en ready vsel1 vsel0 hold band2 band1 band0 icp3 icp2 icp1 icp0
+ p2 p1 p0 qnc4 qnc3 qnc2 qnc1 qnc0 qnc_en clk_p clk_n div_clk mon_p mon_n vtune fm3 fm2 fm1 fm0 ib_mon pll

* detector and the comparator's bias diode
* The string and the comparator are left out, because they are static while the search is idle.
xdetector vdd 0 mon_p mon_n mon_sel_a mon_pol_a average duty_det
xbias_mon ib_mon ib_mon 0 0 sg13_lv_nmos w=2u l=1u m=5 $ the comparator's bias diode
