Divider and buffer delays

.include "@header@"
.include "@netlist@"

* set supply and the bias block's currents into the divider and the buffer
vdd vdd 0 {vdd}
iib_div vdd ib_div @idiv@
iib_buf vdd ib_buf @ibuf@

* Ramp the multi-modulus divider's supply from zero, because its dynamic nodes leave the
* operating point undefined.
vmmd vdd_mmd 0 PWL(0 0 0.5n {vdd})

* Drive the divider with the tank's swing at 4 GHz through about the tank's own impedance.
vtank_p tank_src_p 0 SIN(@tank_cm@ @tank_swing@ 4e9 0 0 0)
vtank_n tank_src_n 0 SIN(@tank_cm@ @tank_swing@ 4e9 0 0 180)
rtank_p tank_src_p tank_p 100
rtank_n tank_src_n tank_n 100

* chain of divider, buffer and multi-modulus divider at N = 13
xdiv2 vdd 0 tank_p tank_n i_p i_n q_p q_n ib_div div2_cml
xq_p q_p 0 cap_cmim w=2.9u l=2.9u
xq_n q_n 0 cap_cmim w=2.9u l=2.9u
xbuf vdd 0 i_p i_n clk_p clk_n fb mon_p mon_n ib_buf clkbuf
xload_p clk_p 0 cap_cmim w=8.1u l=8.1u
xload_n clk_n 0 cap_cmim w=8.1u l=8.1u
xmon_p 0 mon_p 0 0 sg13_lv_nmos w=4u l=0.13u
xmon_n 0 mon_n 0 0 sg13_lv_nmos w=4u l=0.13u
vp2 p2 0 PWL(0 0 0.5n {vdd})
vp1 p1 0 0
vp0 p0 0 PWL(0 0 0.5n {vdd})
xmmd vdd_mmd 0 fb p2 p1 p0 div_clk qnc_clk mmd
* Power the detector's input from the divider's ramped supply. On vdd, its PMOS gate leaves
* div_clk of the unpowered divider with no usable solution at ss_cold.
xdetector_load pfd_in div_clk vdd_mmd vdd_mmd sg13_lv_pmos w=4u l=0.13u
xdetector_load_n pfd_in div_clk 0 0 sg13_lv_nmos w=2u l=0.13u
cwire div_clk 0 5f
* Load qnc_clk with the cancelling DAC's latch clock and switch drivers, about 15 fF, powered like the
* detector's input
xdac_load qnc_load qnc_clk vdd_mmd vdd_mmd sg13_lv_pmos w=5u l=0.13u
xdac_load_n qnc_load qnc_clk 0 0 sg13_lv_nmos w=2.5u l=0.13u
cwire_qnc qnc_clk 0 5f

.options method=trap
.control
option temp=@temp@
tran 10p @tstop@ 0 10p
wrdata @waveform@ v(tank_p) v(tank_n) v(fb) v(div_clk) v(qnc_clk)
quit
.endc
.end
