* Clock generator analog top

* Port                          Dir  Meaning
* vdd, vss                      in   supply
* ref_clk                       in   150 MHz reference
* en                            in   bias enable
* ready                         out  bias settled
* vsel1, vsel0                  in   preset level under hold
* hold                          in   ties the tune node to the preset
* band2, band1, band0           in   bank code, 0 lowest frequency
* icp3, icp2, icp1, icp0        in   pump code, 12.5 uA a step
* p2, p1, p0                    in   divider word N - 8
* qnc4 ... qnc0                 in   cancelling word, two's complement
* qnc_en                        in   cancelling DAC enable
* clk_p, clk_n                  out  2 GHz core clock, both phases
* div_clk                       out  divided clock
* fm3, fm2, fm1, fm0            out  prescaler state, Johnson code
* mon_sel                       in   monitor phase, high for clk_n
* mon_pol                       in   detector polarity, high inverts the phase
* mon_swap                      in   exchanges the comparator's inputs
* mon_code5 ... mon_code0       in   string tap
* cmp_clk                       in   comparator clock, high evaluates
* cmp_out                       out  high while the phase's average lies above the tap
.subckt sscg_analog vdd vss ref_clk en ready vsel1 vsel0 hold band2 band1 band0 icp3 icp2 icp1 icp0
+ p2 p1 p0 qnc4 qnc3 qnc2 qnc1 qnc0 qnc_en clk_p clk_n div_clk fm3 fm2 fm1 fm0
+ mon_sel mon_pol mon_swap mon_code5 mon_code4 mon_code3 mon_code2 mon_code1 mon_code0 cmp_clk cmp_out

* Loop
Xloop vdd vss ref_clk en ready vsel1 vsel0 hold band2 band1 band0 icp3 icp2 icp1 icp0
+ p2 p1 p0 qnc4 qnc3 qnc2 qnc1 qnc0 qnc_en clk_p clk_n div_clk mon_p mon_n vtune fm3 fm2 fm1 fm0 ib_mon pll

* Duty-cycle monitor
Xdetector vdd vss mon_p mon_n mon_sel mon_pol average duty_det
Xstring vdd vss mon_code5 mon_code4 mon_code3 mon_code2 mon_code1 mon_code0 tap rstring
Xcomparator vdd vss average tap mon_swap cmp_clk cmp_out ib_mon comp
.ends sscg_analog
