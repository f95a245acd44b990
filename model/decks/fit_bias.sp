Bias start and ready flag

.include "@header@"
.include "@netlist@"

* raise the enable with a real edge after the supply
vdd vdd 0 {vdd}
ven en_src 0 PWL(0 0 @ton@ 0 {@ton@+50p} {vdd})
ren en_src en 1k
vsel1 vsel1 0 0
vsel0 vsel0 0 {vdd}
xbias vdd 0 en ready vsel1 vsel0 vset ib_vco ib_div ib_buf ib_cp ib_mon ib_qnc bias
xqnc_load_top ib_qnc ib_qnc qnc_load 0 sg13_lv_nmos w=16u l=0.5u ng=4 $ the cancelling DAC's input stack
xqnc_load qnc_load qnc_load 0 0 sg13_lv_nmos w=32u l=8u ng=32
xvco_load ib_vco ib_vco vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4
xdiv_load ib_div ib_div 0 0 sg13_lv_nmos w=4u l=0.5u
xbuf_load ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=0.5u
xpump_load ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=0.5u
cready ready 0 2f

.options method=trap
.control
option temp=@temp@
tran 1n @tstop@ 0 2n
meas tran ready_rise when v(ready)=@half@ rise=1
let delay = ready_rise - @ton@
echo "ready_delay = $&delay"
quit
.endc
.end
