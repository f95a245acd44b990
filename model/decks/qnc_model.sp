* behavioural cancelling DAC with the fitted charge per step
xqnc vdd vss qnc4_d qnc3_d qnc2_d qnc1_d qnc0_d qnc_en_d qnc_clk icp3 icp2 icp1 icp0 ib_qnc cp_out qnc_dac_model @parameters@
