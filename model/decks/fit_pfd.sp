Detector delays and pump charge

.include "@header@"
.include "@netlist@"

* set supply and bias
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

* Drive both clocks through 50 ohm with 50 ps edges, the divider late, early and aligned.
vref ref_src 0 PWL(@ref@)
rref ref_src ref 50
vdiv div_src 0 PWL(@div@)
rdiv div_src div 50

* detector into the pump at code 8, output held at the lock point
xpfd vdd 0 ref div up upb dn dnb pfd
vicp3 icp3 0 {vdd}
vicp2 icp2 0 0
vicp1 icp1 0 0
vicp0 icp0 0 0
vhold hold 0 0
vout out 0 @vout@
xcp vdd 0 up upb dn dnb icp3 icp2 icp1 icp0 out hold vset ib_cp cp

* clear both flops before the first edge
* Each flop's qb floats while its clock is low, so the operating point alone leaves it near
* mid-rail, where the dn flop's output inverter reads a set flop at the fs corners.
.ic v(xpfd.xref.qb)={vdd} v(xpfd.xdiv.qb)={vdd}

.options method=trap
.control
option temp=@temp@
tran 5p @tstop@ 0 5p
wrdata @waveform@ v(ref) v(div) v(up) v(dn) i(vout)
quit
.endc
.end
