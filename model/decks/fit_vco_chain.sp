* chain @name@, band bits through the logic's output resistance and vtune through 100 ohm
vband2_@name@ band2_src_@name@ 0 PWL(@band2@)
rband2_@name@ band2_src_@name@ band2_@name@ 1k
vband1_@name@ band1_src_@name@ 0 PWL(@band1@)
rband1_@name@ band1_src_@name@ band1_@name@ 1k
vband0_@name@ band0_src_@name@ 0 PWL(@band0@)
rband0_@name@ band0_src_@name@ band0_@name@ 1k
vtune_@name@ tune_src_@name@ 0 PWL(@vtune@)
rtune_@name@ tune_src_@name@ vtune_@name@ 100

* oscillator loaded by the divider and the buffer's input pair
iib_div_@name@ vdd ib_div_@name@ @idiv@
xvco_@name@ vdd 0 tank_p_@name@ tank_n_@name@ vtune_@name@ band2_@name@ band1_@name@ band0_@name@ ib_vco vco
xdiv2_@name@ vdd 0 tank_p_@name@ tank_n_@name@ i_p_@name@ i_n_@name@ q_p_@name@ q_n_@name@ ib_div_@name@ div2_cml
xq_p_@name@ q_p_@name@ 0 cap_cmim w=2.9u l=2.9u
xq_n_@name@ q_n_@name@ 0 cap_cmim w=2.9u l=2.9u
xi_p_@name@ 0 i_p_@name@ 0 0 sg13_lv_nmos w=6u l=0.18u ng=2
xi_n_@name@ 0 i_n_@name@ 0 0 sg13_lv_nmos w=6u l=0.18u ng=2

* Start the tank near its oscillating common mode and full swing
* A small kick about vdd/2 lets the swing grow for several nanoseconds, and the growing swing shifts the
* varactors' gates, which then relax for tens of nanoseconds into the first step. The tank oscillates
* about 0.38 vdd with about 0.4 vdd a side at the three sign-off corners, and the start takes 0.37 vdd.
.ic v(tank_p_@name@)={0.75*vdd} v(tank_n_@name@)={0.01*vdd}

