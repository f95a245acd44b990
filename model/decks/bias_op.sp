Bias operating point, enabled

.include "@header@"
.include "@netlist@"

* hold the enable high from the start, with the preset at 0.57 V
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsel1 vsel1 0 0
vsel0 vsel0 0 {vdd}
xbias vdd 0 en ready vsel1 vsel0 vset ib_vco ib_div ib_buf ib_cp ib_mon ib_qnc bias
xqnc_load_top ib_qnc ib_qnc qnc_load 0 sg13_lv_nmos w=16u l=0.5u ng=4 $ the cancelling DAC's input stack
xqnc_load qnc_load qnc_load 0 0 sg13_lv_nmos w=32u l=8u ng=32
xvco_load ib_vco ib_vco vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4
xdiv_load ib_div ib_div 0 0 sg13_lv_nmos w=4u l=0.5u
xbuf_load ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=0.5u
xpump_load ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=0.5u

.control
option temp=@temp@
op
print all
quit
.endc
.end
