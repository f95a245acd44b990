* bias cell, its oscillator, divider and buffer outputs loaded by their mirrors
xbias vdd vss en ready vsel1 vsel0 vset ib_vco ib_div ib_buf ib_cp ib_mon ib_qnc bias
xib_vco ib_vco ib_vco vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4
xib_div ib_div ib_div vss vss sg13_lv_nmos w=4u l=0.5u
xib_buf ib_buf ib_buf vss vss sg13_lv_nmos w=4u l=0.5u
