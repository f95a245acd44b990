Noise at the tune node with the loop open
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

* pump idle between comparisons
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* bias, pump, filter and oscillator as the loop top wires them
Xbias vdd 0 en ready vsel1 vsel0 vset ib_vco ib_div ib_buf ib_cp ib_mon ib_qnc bias
Xcp vdd 0 up upb dn dnb icp3 icp2 icp1 icp0 cp_out hold vset ib_cp cp

* cancelling DAC between pulses, enabled at word 0, its pulse low
Rqnc4 0 qnc4 1k
Rqnc3 0 qnc3 1k
Rqnc2 0 qnc2 1k
Rqnc1 0 qnc1 1k
Rqnc0 0 qnc0 1k
Vqnc_en qnc_en_src 0 {vdd}
Rqnc_en qnc_en_src qnc_en 1k
Rqnc_clk 0 qnc_clk 500
Xqnc vdd 0 qnc4 qnc3 qnc2 qnc1 qnc0 qnc_en qnc_clk icp3 icp2 icp1 icp0 ib_qnc cp_out qnc_dac
Xlpf 0 cp_out vtune lpf3
Xvco vdd 0 tank_p tank_n vtune band2 band1 band0 ib_vco vco
Xload_p 0 tank_p 0 0 sg13_lv_nmos w=30u l=0.13u ng=6
Xload_n 0 tank_n 0 0 sg13_lv_nmos w=30u l=0.13u ng=6

* Hold vtune at the lock point at DC only. The 10 kH choke is open above a few hundred hertz and
* adds no noise, where a resistor large enough would add its own below 100 kHz.
Lchoke vtune lock 10k
Vlock lock 0 @vtune@

* pump current for the transimpedance
Iprobe 0 cp_out dc 0 ac 1

* Weight each gate by its own section's pull on the frequency against vtune's, as the
* sensitivity run measured it at the lock point.
Beq tune_eq 0 V = v(vtune) + (@low_weight@)*(v(xvco.gate_low_p) + v(xvco.gate_low_n))
+ + (@high_weight@)*(v(xvco.gate_high_p) + v(xvco.gate_high_n))

.control
set num_threads=1
set filetype=ascii
op
print v(vtune) v(cp_out) v(vset) v(xvco.gate_low_p) v(xvco.gate_high_p) v(xvco.gate_tap)
ac dec 20 1e4 1e9
write @transimpedance@ v(vtune) v(cp_out)
noise v(tune_eq) Iprobe dec 10 1e4 1e8 1
setplot noise1
write @noise@
.endc
.end
