* behavioural cancelling DAC with the fitted charge per step, cp_out loaded by the cell's 50 kOhm and 1 pF sense filter
xqnc vdd vss qnc4_d qnc3_d qnc2_d qnc1_d qnc0_d qnc_en_d qnc_clk icp3 icp2 icp1 icp0 ib_qnc cp_out qnc_dac_model @parameters@
xqnc_sense_r cp_out qnc_sense vss rppd w=0.5u l=100u b=0
xqnc_sense_c qnc_sense vss cap_cmim w=26u l=26u
