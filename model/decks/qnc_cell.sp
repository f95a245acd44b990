* drive the cancelling DAC's word and enable through the logic's output resistance
aqnc_drive [qnc4_d qnc3_d qnc2_d qnc1_d qnc0_d qnc_en_d] [qnc4_a qnc3_a qnc2_a qnc1_a qnc0_a qnc_en_a] qnc_drive
.model qnc_drive dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p
rqnc4 qnc4_a qnc4 1k
rqnc3 qnc3_a qnc3 1k
rqnc2 qnc2_a qnc2 1k
rqnc1 qnc1_a qnc1 1k
rqnc0 qnc0_a qnc0 1k
rqnc_en qnc_en_a qnc_en 1k
cqnc4 qnc4 0 2f
cqnc3 qnc3 0 2f
cqnc2 qnc2 0 2f
cqnc1 qnc1 0 2f
cqnc0 qnc0 0 2f
cqnc_en qnc_en 0 2f

* drive its pulse through the divider's output stage
aqnc_clk_drive [qnc_clk] [qnc_clk_src] qnc_clk_drive
.model qnc_clk_drive dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=40p t_fall=40p
rqnc_clk qnc_clk_src qnc_clk_a 500
cqnc_clk_wire qnc_clk_a 0 5f

* cancelling DAC cell
xqnc vdd vss qnc4 qnc3 qnc2 qnc1 qnc0 qnc_en qnc_clk_a icp3 icp2 icp1 icp0 ib_qnc cp_out qnc_dac
