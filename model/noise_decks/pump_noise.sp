Pump output noise with vtune held
.include "@header@"
.include "@netlist@"

* supply and static controls through the logic's output resistance
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vsel1 vsel1_src 0 0
Rsel1 vsel1_src vsel1 1k
Vsel0 vsel0_src 0 {vdd}
Rsel0 vsel0_src vsel0 1k
Vhold hold_src 0 0
Rhold hold_src hold 1k
@codes@

* detector outputs, idle first
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* bias and pump
Xbias vdd 0 en ready vsel1 vsel0 vset ib_vco ib_div ib_buf ib_cp ib_mon ib_qnc bias
Xqnc_load_top ib_qnc ib_qnc qnc_load 0 sg13_lv_nmos w=16u l=0.5u ng=4 $ the cancelling DAC's input stack
Xqnc_load qnc_load qnc_load 0 0 sg13_lv_nmos w=32u l=8u ng=32
Xcp vdd 0 up upb dn dnb icp3 icp2 icp1 icp0 cp_out hold vset ib_cp cp
Xib_vco ib_vco ib_vco vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4
Xib_div ib_div ib_div 0 0 sg13_lv_nmos w=4u l=0.5u
Xib_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=0.5u

* Hold cp_out at the lock point and read its current through a noiseless transresistance.
Vlock lock 0 dc @vtune@ ac 1
Vsense cp_out lock 0
Hsense sense 0 Vsense 1

.control
set num_threads=1
set filetype=ascii
op
print i(Vsense)
noise v(sense) Vlock dec 10 1e4 2e10 1
setplot noise1
write @idle@
alter Vdn dc = @vdd@
alter Vdnb dc = 0
op
print i(Vsense)
noise v(sense) Vlock dec 10 1e4 2e10 1
setplot noise3
write @sinking@
.endc
.end
