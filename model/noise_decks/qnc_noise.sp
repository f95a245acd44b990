Cancelling DAC output noise with cp_out held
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
@codes@

* word 0 and the enable through the logic's output resistance, the pulse low first
Rqnc4 0 qnc4 1k
Rqnc3 0 qnc3 1k
Rqnc2 0 qnc2 1k
Rqnc1 0 qnc1 1k
Rqnc0 0 qnc0 1k
Vqnc_en qnc_en_src 0 {vdd}
Rqnc_en qnc_en_src qnc_en 1k
Vqnc_clk qnc_clk_src 0 0
Rqnc_clk qnc_clk_src qnc_clk 500

* Tie the latch's held nodes to word 0, because a static pulse leaves them floating where the pulse
* holds them for only 2 ns.
Rheld4 xqnc.x4 0 1g
Rheld3 xqnc.x3 0 1g
Rheld2 xqnc.x2 0 1g
Rheld1 xqnc.x1 0 1g
Rheld0 xqnc.x0 0 1g

* bias and DAC
Xbias vdd 0 en ready vsel1 vsel0 vset ib_vco ib_div ib_buf ib_cp ib_mon ib_qnc bias
Xib_vco ib_vco ib_vco vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4
Xib_div ib_div ib_div 0 0 sg13_lv_nmos w=4u l=0.5u
Xib_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=0.5u
Xib_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=6u l=1u ng=2 m=4
Xqnc vdd 0 qnc4 qnc3 qnc2 qnc1 qnc0 qnc_en qnc_clk icp3 icp2 icp1 icp0 ib_qnc cp_out qnc_dac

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
alter Vqnc_clk dc = @vdd@
op
print i(Vsense)
noise v(sense) Vlock dec 10 1e4 2e10 1
setplot noise3
write @pulsing@
.endc
.end
