* Cancelling DAC's cell on the pump's output, for the pump's load fit
xdac vdd 0 qnc4 qnc3 qnc2 qnc1 qnc0 qnc_en qnc_clk icp3 icp2 icp1 icp0 ib_qnc out qnc_dac
