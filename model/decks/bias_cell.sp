* bias cell, its oscillator, divider and buffer outputs loaded by their mirrors
xbias vdd vss en ready vsel1 vsel0 vset ib_vco ib_div ib_buf ib_cp ib_mon ib_qnc bias
xqnc_load_top ib_qnc ib_qnc qnc_load vss sg13_lv_nmos w=16u l=0.5u ng=4 $ the cancelling DAC's input stack
xqnc_load qnc_load qnc_load vss vss sg13_lv_nmos w=32u l=8u ng=32
xib_vco ib_vco ib_vco vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4
xib_div ib_div ib_div vss vss sg13_lv_nmos w=4u l=0.5u
xib_buf ib_buf ib_buf vss vss sg13_lv_nmos w=4u l=0.5u
