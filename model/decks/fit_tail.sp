Oscillator bias point

.include "@header@"
.include "@netlist@"

* set supply and controls
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsel1 vsel1 0 0
vsel0 vsel0 0 {vdd}
vband2 band2 0 {vdd}
vband1 band1 0 0
vband0 band0 0 0
vtune vtune 0 0.57

* meter the bias outputs into the oscillator and the divider
xbias vdd 0 en ready vsel1 vsel0 vset ib_vco ib_div ib_buf ib_cp ib_mon ib_qnc bias
xqnc_load_top ib_qnc ib_qnc qnc_load 0 sg13_lv_nmos w=16u l=0.5u ng=4 $ the cancelling DAC's input stack
xqnc_load qnc_load qnc_load 0 0 sg13_lv_nmos w=32u l=8u ng=32
vmeter_vco ib_vco ib_vco_load 0
vmeter_div ib_div ib_div_load 0
xvco vdd 0 tank_p tank_n vtune band2 band1 band0 ib_vco_load vco
xdiv2 vdd 0 tank_p tank_n i_p i_n q_p q_n ib_div_load div2_cml
vmeter_buf ib_buf ib_buf_load 0
xbuf_load ib_buf_load ib_buf_load 0 0 sg13_lv_nmos w=4u l=0.5u
xpump_load ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=0.5u

.control
option temp=@temp@
op
let vib = v(ib_vco)
let idiv = i(vmeter_div)
let ibuf = i(vmeter_buf)
echo "vib = $&vib"
echo "idiv = $&idiv"
echo "ibuf = $&ibuf"
quit
.endc
.end
