* behavioural bias with the fitted presets and ready delay
xbias vdd vss en ready vsel1 vsel0 vset ib_vco ib_div ib_buf ib_cp ib_mon ib_qnc bias_model @parameters@
xqnc_load_top ib_qnc ib_qnc qnc_load vss sg13_lv_nmos w=16u l=0.5u ng=4 $ the cancelling DAC's input stack
xqnc_load qnc_load qnc_load vss vss sg13_lv_nmos w=32u l=8u ng=32
