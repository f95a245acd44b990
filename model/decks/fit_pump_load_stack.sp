* Cancelling DAC's input stack alone on the bias, for the pump's load fit without the DAC's cell
xqnc_load_top ib_qnc ib_qnc qnc_load 0 sg13_lv_nmos w=16u l=0.5u ng=4
xqnc_load qnc_load qnc_load 0 0 sg13_lv_nmos w=32u l=8u ng=32
