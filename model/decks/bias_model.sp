* behavioural bias with the fitted presets and ready delay
xbias vdd vss en ready vsel1 vsel0 vset ib_vco ib_div ib_buf ib_cp ib_mon ib_qnc bias_model @parameters@
