* behavioural cancelling DAC with the fitted charge per step
* cp_out carries the cell's 50 kOhm and 1 pF sense filter as plain elements, because the kit's rppd and
* cap_cmim there cost the lock run an eighth of its time.
xqnc vdd vss qnc4_d qnc3_d qnc2_d qnc1_d qnc0_d qnc_en_d qnc_clk icp3 icp2 icp1 icp0 ib_qnc cp_out qnc_dac_model @parameters@
rqnc_sense cp_out qnc_sense 50k
cqnc_sense qnc_sense vss 1p
