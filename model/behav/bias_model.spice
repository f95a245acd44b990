* Behavioural bias

* Port                   Dir  Meaning
* vdd, vss               in   supply
* en                     in   enable
* ready                  out  bias settled, tready after en
* vsel1, vsel0           in   preset select
* vset                   out  preset, a fraction of vdd
* ib_vco, ib_div, ib_buf out  idle, the oscillator, divider and buffer are behavioural too
* ib_mon                 out  idle, the monitor's comparator is not in the loop
* ib_cp                  out  source for a transistor pump
* ib_qnc                 out  a fifth of ib_cp, for a transistor cancelling DAC
.subckt bias_model vdd vss en ready vsel1 vsel0 vset ib_vco ib_div ib_buf ib_cp ib_mon ib_qnc
+ vlow=0.25 vmid=0.475 vhigh=0.7083 tready=200n rout=100 ibias=50u

* Select the preset as a fraction of vdd, vlow for 00, vmid for 01 and 11, vhigh for 10.
bset vsrc vss V = v(vdd,vss)*(v(vsel0,vss) > v(vdd,vss)/2 ? vmid : (v(vsel1,vss) > v(vdd,vss)/2 ? vhigh : vlow))
rset vsrc vset {rout}

* raise ready tready after en, drop it with en
asense [en] [en_d] sense
.model sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
adelay en_d ready_d delay
.model delay d_buffer rise_delay={tready} fall_delay=1p
adrive [ready_d] [ready] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p

* terminate the idle outputs and source the pump's reference
rvco ib_vco vdd 10k
rdiv ib_div vss 10k
rbuf ib_buf vss 10k
rmon ib_mon vss 10k
icp vdd ib_cp {ibias}
iqnc vdd ib_qnc {ibias/5}
.ends bias_model
