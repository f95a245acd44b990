* Behavioural bias

.subckt bias_behav vdd vss en ready vsel1 vsel0 vset ib_vco ib_div ib_buf ib_cp ib_mon ib_qnc
+ vlow=0.30 vmid=0.57 vhigh=0.85 ibias=50u rout=100

* select preset voltage
Bset vsrc vss V = (v(vsel0,vss) > v(vdd,vss)/2 ? vmid : (v(vsel1,vss) > v(vdd,vss)/2 ? vhigh : vlow))
Rset vsrc vset {rout}

* raise ready with en
Bready ready vss V = v(en,vss) > v(vdd,vss)/2 ? v(vdd,vss) : 0

* sink the oscillator's reference, source the others
Ivco ib_vco vss {ibias}
Idiv vdd ib_div {ibias}
Ibuf vdd ib_buf {ibias}
Icp vdd ib_cp {ibias}
Imon vdd ib_mon {ibias}
Iqnc vdd ib_qnc {ibias/5}
.ends bias_behav
