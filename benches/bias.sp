* Bias bench

* supplies
vdd vdd 0 pwl(0 {vdd} 1 {vdd})
vdl vdl 0 pwl(0 {vdd} 1 {vdd})
vlg vlg 0 pwl(0 {vdd} 1 {vdd})

* logic drivers
ven_s ens 0 pwl(0 {vdd} 0.5u {vdd} 0.50005u 0)
vs1_s s1s 0 pwl(0 {vdd} 2.5u {vdd} 2.50005u 0 3.5u 0 3.50005u {vdd})
vs0_s s0s 0 pwl(0 {vdd} 4.5u {vdd} 4.50005u 0)
xen_p en ens vlg vlg sg13_lv_pmos w=1u l=0.13u
xen_n en ens 0 0 sg13_lv_nmos w=0.5u l=0.13u
xs1_p vsel1 s1s vlg vlg sg13_lv_pmos w=1u l=0.13u
xs1_n vsel1 s1s 0 0 sg13_lv_nmos w=0.5u l=0.13u
xs0_p vsel0 s0s vlg vlg sg13_lv_pmos w=1u l=0.13u
xs0_n vsel0 s0s 0 0 sg13_lv_nmos w=0.5u l=0.13u

* block
xdut vdd 0 en ready vsel1 vsel0 vset ib_vco ib_div ib_buf ib_cp ib_mon ib_qnc bias
cready ready 0 5f

* current receivers, copies of the input devices of the blocks they feed
* The oscillator's tail diode, the divider's rebias resistor and diode, and the buffer's and the
* comparator's diodes set the output nodes' voltages as the blocks do.
vm_vco lvco ib_vco 0
xl_vco lvco lvco vdl vdl sg13_lv_pmos w=64u l=0.26u ng=16
vm_div ib_div ldiv 0
xl_div_r ldiv ldivn 0 rppd w=0.5u l=13u b=0
xl_div ldivn ldivn 0 0 sg13_lv_nmos w=6.6u l=0.5u
vm_buf ib_buf lbuf 0
xl_buf lbuf lbuf 0 0 sg13_lv_nmos w=6.6u l=0.5u
vm_mon ib_mon lmon 0
xl_mon lmon lmon 0 0 sg13_lv_nmos w=2u l=1u m=5
* The pump's reference device and its enable copy are diode-connected here. In the pump its
* amplifier holds the drain at the sink node, within 0.1 V of this gate voltage.
vm_cp ib_cp lcp 0
xl_cp lcp lcp lcps 0 sg13_lv_nmos w=6u l=1u ng=2 m=4
xl_cpe lcps vdl 0 0 sg13_lv_nmos w=2u l=0.13u m=4
* the cancelling DAC's input stack
xqnc_load_top ib_qnc ib_qnc qnc_load 0 sg13_lv_nmos w=16u l=0.5u ng=4
xqnc_load qnc_load qnc_load 0 0 sg13_lv_nmos w=32u l=8u ng=32

* second filter for its own R1, read in an AC run at 50 MHz with vtune held, where C1 is short
vprobe probe_in 0 dc 0.57 ac 1
xprobe 0 probe_in probe_tune lpf3
vprobe_tune probe_tune 0 dc 0.57

* pump's hold switch, about 300 ohm, and the loop filter with the oscillator's varactors
* The ideal switch stays closed except in the open-pump run, where it opens as hold falls.
vhold_ctl hold_ctl 0 pwl(0 {vdd} 1 {vdd})
shold vset vsw hold_ctl 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1m roff=1t
xr_hold vsw vhold 0 rppd w=2u l=2.1u
xfilter 0 vhold vtf lpf3
xc_var vtf 0 cap_cmim w=28u l=28u

* pump's preset gates, copies of xpreset_n and xpreset_p with hold low
* With hold low they are vset's only load, about 50 fF as the kit models them.
xopen_n vhold 0 vset 0 sg13_lv_nmos w=10u l=0.13u
xopen_p vhold vdd vset vdd sg13_lv_pmos w=80u l=0.13u ng=8

* initial rails, set to the zero-current state or to 0 V by the runs below
.param pg0={vdd}
.ic v(xdut.ngate)=0 v(xdut.pgate)={pg0}

* Damp the trapezoidal rule slightly, because plain trap alternated i(vm_vco) by 1 % from step to
* step at ff_cold while every node voltage was still, which read as an unsettled output.
.options method=trap xmu=0.49

.control
set num_threads=1
echo "bias: en rises at 0.5 us, vsel 00, 10, 00, 01"
tran 1n 5.5u
let vs = v(vdd)[0]
let half = vs/2

* enable to ready
let en_t = vecmin(time + (v(en) lt half))
let rdy_t = vecmin(time + (v(ready) lt half))
let ready_us = (rdy_t - en_t)*1e6

* output currents
let wq = (time ge 2.0u) and (time le 2.4u)
let i_vco = i(vm_vco)
let i_div = i(vm_div)
let i_buf = i(vm_buf)
let i_cp = i(vm_cp)
let ib_vco_ua = mean(i_vco*wq)/mean(wq)*1e6
let ib_div_ua = mean(i_div*wq)/mean(wq)*1e6
let ib_buf_ua = mean(i_buf*wq)/mean(wq)*1e6
let ib_cp_ua = mean(i_cp*wq)/mean(wq)*1e6
let ib_mon_ua = mean(i(vm_mon)*wq)/mean(wq)*1e6

* lowest output level when ready asserts, against its settled value
let wr = (time ge rdy_t) and (time le rdy_t + 2n)
let lvl_vco = mean(i_vco*wr)/mean(wr)*1e6/ib_vco_ua
let lvl_div = mean(i_div*wr)/mean(wr)*1e6/ib_div_ua
let lvl_buf = mean(i_buf*wr)/mean(wr)*1e6/ib_buf_ua
let lvl_cp = mean(i_cp*wr)/mean(wr)*1e6/ib_cp_ua
let lvl_a = (lvl_vco + lvl_div - abs(lvl_vco - lvl_div))/2
let lvl_b = (lvl_buf + lvl_cp - abs(lvl_buf - lvl_cp))/2
let ready_level_pct = 50*(lvl_a + lvl_b - abs(lvl_a - lvl_b))

* last time each output is more than 1 percent off, from enable
let wc = time lt 2.0u
let vco_off = wc*(abs(i_vco*1e6/ib_vco_ua - 1) gt 0.01)
let div_off = wc*(abs(i_div*1e6/ib_div_ua - 1) gt 0.01)
let buf_off = wc*(abs(i_buf*1e6/ib_buf_ua - 1) gt 0.01)
let cp_off = wc*(abs(i_cp*1e6/ib_cp_ua - 1) gt 0.01)
let ib_vco_settle_us = (vecmax(time*vco_off) - en_t)*1e6
let ib_div_settle_us = (vecmax(time*div_off) - en_t)*1e6
let ib_buf_settle_us = (vecmax(time*buf_off) - en_t)*1e6
let ib_cp_settle_us = (vecmax(time*cp_off) - en_t)*1e6
let s_a = (ib_vco_settle_us + ib_div_settle_us + abs(ib_vco_settle_us - ib_div_settle_us))/2
let s_b = (ib_buf_settle_us + ib_cp_settle_us + abs(ib_buf_settle_us - ib_cp_settle_us))/2
let ib_settle_us = (s_a + s_b + abs(s_a - s_b))/2
let ready_margin_us = ready_us - ib_settle_us

* supply power, disabled and running
let woff = (time ge 0.2u) and (time le 0.45u)
let power_off_uw = -mean(i(vdd)*woff)/mean(woff)*vs*1e6
let power_mw = -mean(i(vdd)*wq)/mean(wq)*vs*1e3

* preset levels
* Take the 0.30 V level from the second 00 preset, 0.8 us after the step from 0.85 V, because the
* first one follows enable and is judged below against this level.
let w2 = (time ge 3.3u) and (time le 3.5u)
let w3 = (time ge 4.3u) and (time le 4.5u)
let w4 = (time ge 5.3u) and (time le 5.5u)
let vset_030_v = mean(v(vset)*w3)/mean(w3)
let vset_085_v = mean(v(vset)*w2)/mean(w2)
let vset_057_v = mean(v(vset)*w4)/mean(w4)

* settling of the filter node to 5 mV after each step
let f2 = mean(v(vhold)*w2)/mean(w2)
let f3 = mean(v(vhold)*w3)/mean(w3)
let f4 = mean(v(vhold)*w4)/mean(w4)
let s2 = (time gt 2.5u) and (time lt 3.5u)
let s3 = (time gt 3.5u) and (time lt 4.5u)
let s4 = (time gt 4.5u) and (time lt 5.5u)
let t2 = vecmax(time*s2*(abs(v(vhold) - f2) gt 5m)) - 2.5u
let t3 = vecmax(time*s3*(abs(v(vhold) - f3) gt 5m)) - 3.5u
let t4 = vecmax(time*s4*(abs(v(vhold) - f4) gt 5m)) - 4.5u
let t23 = (t2 + t3 + abs(t2 - t3))/2
let vset_settle_us = (t23 + t4 + abs(t23 - t4))/2*1e6
echo "bias: settling after the steps to 0.85, 0.30 and 0.57 V (s)" $&t2 $&t3 $&t4

* settling of the filter node to 5 mV of the buffer's level after enable, first preset 00
let s1 = (time gt en_t) and (time lt 2.5u)
let vset_first_settle_us = (vecmax(time*s1*(abs(v(vhold) - vset_030_v) gt 5m)) - en_t)*1e6
echo "bias: first preset after enable within 5 mV (us)" $&vset_first_settle_us
echo "bias: outputs within 1 % after enable (us), oscillator, divider, buffer, pump" $&ib_vco_settle_us $&ib_div_settle_us $&ib_buf_settle_us $&ib_cp_settle_us

* reference state for the start-up runs
set vsup = $&vs
let rdn_end = v(xdut.rdn)[length(time) - 1]
echo "bias: ready comparator node at the end (V)" $&rdn_end
set r_030 = $&vset_030_v
set r_057 = $&vset_057_v
set r_085 = $&vset_085_v
set r_vco = $&ib_vco_ua
set r_div = $&ib_div_ua
set r_buf = $&ib_buf_ua
set r_cp = $&ib_cp_ua
set run_a = $curplot

* open pump on vset, the same presets with hold low from 2 us
echo "bias: hold opens at 2 us, vset loaded by the open pump alone"
alter @vhold_ctl[pwl] = [ 0 $vsup 2u $vsup 2.00005u 0 ]
tran 1n 5.5u
* peak to peak in each window, the samples outside it set to the window's mean
let o2 = (time ge 3.2u) and (time le 3.5u)
let o3 = (time ge 4.2u) and (time le 4.5u)
let o4 = (time ge 5.2u) and (time le 5.5u)
let x2 = v(vset)*o2 + mean(v(vset)*o2)/mean(o2)*(1 - o2)
let x3 = v(vset)*o3 + mean(v(vset)*o3)/mean(o3)*(1 - o3)
let x4 = v(vset)*o4 + mean(v(vset)*o4)/mean(o4)*(1 - o4)
let ripple_085 = vecmax(x2) - vecmin(x2)
let ripple_030 = vecmax(x3) - vecmin(x3)
let ripple_057 = vecmax(x4) - vecmin(x4)
echo "bias: open-pump vset ripple from 0.7 to 1 us after each step to 0.85, 0.30 and 0.57 V (V)" $&ripple_085 $&ripple_030 $&ripple_057
let r_ab = (ripple_085 + ripple_030 + abs(ripple_085 - ripple_030))/2
let r_max = (r_ab + ripple_057 + abs(r_ab - ripple_057))/2
set r_ripple = $&r_max
alter @vhold_ctl[pwl] = [ 0 $vsup 1 $vsup ]

* start-up runs
* Each start holds its own preset code and is judged against that code's level in the first run.
* The all-zero start charges vset from 0 V to the highest preset and the zero-current start pulls it
* down from about 0.98 V to the lowest, which are the two longest moves. The ramp holds 01, the code
* that the sequencer drives while it waits for ready. A start counts as started once ready is high
* and every output has passed half its level.

* start-up from all nodes at 0 V with en high, vsel 10
echo "bias: start-up from all nodes at 0 V, vsel 10"
alterparam pg0 = 0
reset
alter @ven_s[pwl] = [ 0 0 2u 0 ]
alter @vs1_s[pwl] = [ 0 0 2u 0 ]
alter @vs0_s[pwl] = [ 0 $vsup 2u $vsup ]
tran 4n 2u uic
let we = time ge 1.8u
let d_vset = abs(mean(v(vset)*we)/mean(we) - $r_085)*1e3
let e_vco = abs(mean(i(vm_vco)*we)/mean(we)*1e6/$r_vco - 1)*100
let e_div = abs(mean(i(vm_div)*we)/mean(we)*1e6/$r_div - 1)*100
let e_buf = abs(mean(i(vm_buf)*we)/mean(we)*1e6/$r_buf - 1)*100
let e_cp = abs(mean(i(vm_cp)*we)/mean(we)*1e6/$r_cp - 1)*100
let e_a = (e_vco + e_div + abs(e_vco - e_div))/2
let e_b = (e_buf + e_cp + abs(e_buf - e_cp))/2
let d_current = (e_a + e_b + abs(e_a - e_b))/2
let ok = (d_current lt 50) and (v(ready)[length(time) - 1] gt $vsup/2)
echo "bias: all-zero start, vset off its level (mV), worst output off (%), started" $&d_vset $&d_current $&ok
set vset_b = $&d_vset
set cur_b = $&d_current
set ok_b = $&ok

* start-up on a 2 us supply ramp with en high, vsel 01
echo "bias: start-up on a supply ramp, vsel 01"
alter @vdd[pwl] = [ 0 0 2u $vsup ]
alter @vdl[pwl] = [ 0 0 2u $vsup ]
alter @vlg[pwl] = [ 0 0 2u $vsup ]
alter @vs1_s[pwl] = [ 0 0 2u $vsup ]
alter @vs0_s[pwl] = [ 0 0 2u 0 ]
tran 4n 4u uic
let we = time ge 3.8u
let d_vset = abs(mean(v(vset)*we)/mean(we) - $r_057)*1e3
let e_vco = abs(mean(i(vm_vco)*we)/mean(we)*1e6/$r_vco - 1)*100
let e_div = abs(mean(i(vm_div)*we)/mean(we)*1e6/$r_div - 1)*100
let e_buf = abs(mean(i(vm_buf)*we)/mean(we)*1e6/$r_buf - 1)*100
let e_cp = abs(mean(i(vm_cp)*we)/mean(we)*1e6/$r_cp - 1)*100
let e_a = (e_vco + e_div + abs(e_vco - e_div))/2
let e_b = (e_buf + e_cp + abs(e_buf - e_cp))/2
let d_current = (e_a + e_b + abs(e_a - e_b))/2
let ok = (d_current lt 50) and (v(ready)[length(time) - 1] gt $vsup/2)
echo "bias: ramp start, vset off its level (mV), worst output off (%), started" $&d_vset $&d_current $&ok
set vset_d = $&d_vset
set cur_d = $&d_current
set ok_d = $&ok

* start-up from the zero-current state with en high, vsel 00
echo "bias: start-up from the zero-current state, vsel 00"
alterparam pg0 = $vsup
reset
alter @vdd[pwl] = [ 0 $vsup 2u $vsup ]
alter @vdl[pwl] = [ 0 $vsup 2u $vsup ]
alter @vlg[pwl] = [ 0 $vsup 2u $vsup ]
alter @ven_s[pwl] = [ 0 0 2u 0 ]
alter @vs1_s[pwl] = [ 0 $vsup 2u $vsup ]
alter @vs0_s[pwl] = [ 0 $vsup 2u $vsup ]
tran 4n 4u
let pgate_0 = v(xdut.pgate)[0]
let ngate_0 = v(xdut.ngate)[0]
echo "bias: rails at the start (V)" $&pgate_0 $&ngate_0
let we = time ge 3.8u
let d_vset = abs(mean(v(vset)*we)/mean(we) - $r_030)*1e3
let e_vco = abs(mean(i(vm_vco)*we)/mean(we)*1e6/$r_vco - 1)*100
let e_div = abs(mean(i(vm_div)*we)/mean(we)*1e6/$r_div - 1)*100
let e_buf = abs(mean(i(vm_buf)*we)/mean(we)*1e6/$r_buf - 1)*100
let e_cp = abs(mean(i(vm_cp)*we)/mean(we)*1e6/$r_cp - 1)*100
let e_a = (e_vco + e_div + abs(e_vco - e_div))/2
let e_b = (e_buf + e_cp + abs(e_buf - e_cp))/2
let d_current = (e_a + e_b + abs(e_a - e_b))/2
let ok = (d_current lt 50) and (v(ready)[length(time) - 1] gt $vsup/2)
echo "bias: zero-current start, vset off its level (mV), worst output off (%), started" $&d_vset $&d_current $&ok
set vset_c = $&d_vset
set cur_c = $&d_current
set ok_c = $&ok

* every output at -40 and 125 C, en high and vsel 01
echo "bias: outputs at -40 and 125 C"
alter @vdd[pwl] = [ 0 $vsup 1 $vsup ]
alter @vdl[pwl] = [ 0 $vsup 1 $vsup ]
alter @vlg[pwl] = [ 0 $vsup 1 $vsup ]
alter @ven_s[pwl] = [ 0 0 1 0 ]
alter @vs1_s[pwl] = [ 0 $vsup 1 $vsup ]
alter @vs0_s[pwl] = [ 0 0 1 0 ]
set ok_t = 1
option temp = -40
op
if i(vm_vco) < 20u or i(vm_cp) < 20u
  echo "bias: the references did not start at -40 C"
  set ok_t = 0
end
set vco_cold = "$&i(vm_vco)"
set div_cold = "$&i(vm_div)"
set buf_cold = "$&i(vm_buf)"
set cp_cold = "$&i(vm_cp)"
ac lin 1 50meg 50meg
let r1 = 1/real(-i(vprobe) - i(vprobe_tune))
set r1_cold = "$&r1"
option temp = 125
op
if i(vm_vco) < 20u or i(vm_cp) < 20u
  echo "bias: the references did not start at 125 C"
  set ok_t = 0
end
set vco_hot = "$&i(vm_vco)"
set div_hot = "$&i(vm_div)"
set buf_hot = "$&i(vm_buf)"
set cp_hot = "$&i(vm_cp)"
ac lin 1 50meg 50meg
let r1 = 1/real(-i(vprobe) - i(vprobe_tune))
set r1_hot = "$&r1"

* figures
* A drift is half the change from -40 to 125 C, against the mean of the two ends.
setplot $run_a
let startup_ok = $ok_b * $ok_c * $ok_d * $ok_t
let v_bd = ($vset_b + $vset_d + abs($vset_b - $vset_d))/2
let start_vset_error_mv = (v_bd + $vset_c + abs(v_bd - $vset_c))/2
let c_bd = ($cur_b + $cur_d + abs($cur_b - $cur_d))/2
let start_current_error_pct = (c_bd + $cur_c + abs(c_bd - $cur_c))/2
let vset_ripple_mv = $r_ripple*1e3
let ib_vco_cold_ua = $vco_cold*1e6
let ib_vco_hot_ua = $vco_hot*1e6
let ib_vco_drift_pct = 50*abs($vco_hot - $vco_cold)/(($vco_hot + $vco_cold)/2)
let ib_div_cold_ua = $div_cold*1e6
let ib_div_hot_ua = $div_hot*1e6
let ib_div_drift_pct = 50*abs($div_hot - $div_cold)/(($div_hot + $div_cold)/2)
let ib_buf_drift_pct = 50*abs($buf_hot - $buf_cold)/(($buf_hot + $buf_cold)/2)
let ib_cp_cold_ua = $cp_cold*1e6
let ib_cp_hot_ua = $cp_hot*1e6
let ib_cp_drift_pct = 50*abs($cp_hot - $cp_cold)/(($cp_hot + $cp_cold)/2)
let ir_cold = $cp_cold*$r1_cold
let ir_hot = $cp_hot*$r1_hot
let ib_cp_r1_drift_pct = 50*abs(ir_hot - ir_cold)/((ir_hot + ir_cold)/2)
print ready_us ready_level_pct ready_margin_us ib_settle_us ib_vco_settle_us ib_cp_settle_us startup_ok
print start_vset_error_mv start_current_error_pct
print ib_vco_ua ib_div_ua ib_buf_ua ib_cp_ua ib_mon_ua
print ib_vco_cold_ua ib_vco_hot_ua ib_vco_drift_pct ib_div_cold_ua ib_div_hot_ua ib_div_drift_pct ib_buf_drift_pct
print ib_cp_cold_ua ib_cp_hot_ua ib_cp_drift_pct ib_cp_r1_drift_pct
print vset_030_v vset_057_v vset_085_v vset_settle_us vset_first_settle_us vset_ripple_mv power_mw power_off_uw

* Read the run's CPU time from the process's own accounting (USER_HZ ticks in /proc)
set cpu_ticks = ( `cut -d ' ' -f 14-15 /proc/\$\$/stat` )
let cpu_seconds = ($cpu_ticks[1] + $cpu_ticks[2]) / 100
echo cpu_s = $&cpu_seconds
.endc
.end
