* cancelling DAC cell
* Drive the word and enable through the logic's output resistance, and the pulse through the divider's
* output stage, as the loop top wires them.
aqnc_word [qnc4_d qnc3_d qnc2_d qnc1_d qnc0_d qnc_en_d] [qnc4_a qnc3_a qnc2_a qnc1_a qnc0_a qnc_en_a] qnc_word
.model qnc_word dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p
rqnc4 qnc4_a qnc4 1k
rqnc3 qnc3_a qnc3 1k
rqnc2 qnc2_a qnc2 1k
rqnc1 qnc1_a qnc1 1k
rqnc0 qnc0_a qnc0 1k
rqnc_en qnc_en_a qnc_en 1k
aqnc_pulse [qnc_clk] [qnc_pulse_src] qnc_pulse
.model qnc_pulse dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=40p t_fall=40p
rqnc_pulse qnc_pulse_src qnc_pulse_a 500
cqnc_wire qnc_pulse_a vss 5f
xqnc vdd vss qnc4 qnc3 qnc2 qnc1 qnc0 qnc_en qnc_pulse_a icp3 icp2 icp1 icp0 ib_qnc cp_out qnc_dac
