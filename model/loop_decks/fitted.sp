Fitted loop, ten reference cycles from lock
.include "@header@"
.include "@netlist@"
.include "@behav@/mmd_model.spice"
.include "@behav@/qnc_dac_model.spice"
.include "@behav@/pfd_model.spice"
.include "@behav@/cp_model.spice"
.include "@behav@/bias_model.spice"

* supplies
vsupply vdd 0 {vdd}
vss vss 0 0

* Play the reference and the modulator's reset at the transistor run's own crossings, so that both
* runs compare against the same edges.
aclock [ref_d reset_d] clock
.model clock d_source input_file="@clock@"

* logic top, its other inputs at rest as in the transistor run
arest [ready_d fm3_d fm2_d fm1_d fm0_d div_d cmp_d psel penable pwrite paddr5 paddr4 paddr3 paddr2 paddr1 paddr0
+ pwdata31 pwdata30 pwdata29 pwdata28 pwdata27 pwdata26 pwdata25 pwdata24
+ pwdata23 pwdata22 pwdata21 pwdata20 pwdata19 pwdata18 pwdata17 pwdata16
+ pwdata15 pwdata14 pwdata13 pwdata12 pwdata11 pwdata10 pwdata9 pwdata8
+ pwdata7 pwdata6 pwdata5 pwdata4 pwdata3 pwdata2 pwdata1 pwdata0] rest
.model rest d_source input_file="@rest@"
alogic [ref_d reset_d ready_d fm3_d fm2_d fm1_d fm0_d div_d cmp_d psel penable pwrite
+ paddr5 paddr4 paddr3 paddr2 paddr1 paddr0
+ pwdata31 pwdata30 pwdata29 pwdata28 pwdata27 pwdata26 pwdata25 pwdata24
+ pwdata23 pwdata22 pwdata21 pwdata20 pwdata19 pwdata18 pwdata17 pwdata16
+ pwdata15 pwdata14 pwdata13 pwdata12 pwdata11 pwdata10 pwdata9 pwdata8
+ pwdata7 pwdata6 pwdata5 pwdata4 pwdata3 pwdata2 pwdata1 pwdata0]
+ [en_d vsel1_d vsel0_d hold_d band2_d band1_d band0_d icp3_d icp2_d icp1_d icp0_d p2 p1 p0
+ mon_sel mon_pol mon_swap mon_code5 mon_code4 mon_code3 mon_code2 mon_code1 mon_code0 cmp_clk
+ prdata31 prdata30 prdata29 prdata28 prdata27 prdata26 prdata25 prdata24
+ prdata23 prdata22 prdata21 prdata20 prdata19 prdata18 prdata17 prdata16
+ prdata15 prdata14 prdata13 prdata12 prdata11 prdata10 prdata9 prdata8
+ prdata7 prdata6 prdata5 prdata4 prdata3 prdata2 prdata1 prdata0 lock cal_err irq
+ qnc4_d qnc3_d qnc2_d qnc1_d qnc0_d qnc_en_d] null logic
.model logic d_cosim simulation="@logic_library@" delay=1p

* hold, released with the modulator's reset
vhold hold_src 0 PULSE({vdd} 0 @release@ 50p 50p 1 2)
rhold hold_src hold 1k

* preset codes through the logic's output impedance
ven en_src 0 {vdd}
ren en_src en 1k
vsel1 vsel1_src 0 0
rsel1 vsel1_src vsel1 1k
vsel0 vsel0_src 0 {vdd}
rsel0 vsel0_src vsel0 1k
vband2 band2_src 0 {vdd*@band2@}
rband2 band2_src band2 1k
vband1 band1_src 0 {vdd*@band1@}
rband1 band1_src band1 1k
vband0 band0_src 0 {vdd*@band0@}
rband0 band0_src band0 1k
vicp3 icp3_src 0 {vdd*@icp3@}
ricp3 icp3_src icp3 1k
vicp2 icp2_src 0 {vdd*@icp2@}
ricp2 icp2_src icp2 1k
vicp1 icp1_src 0 {vdd*@icp1@}
ricp1 icp1_src icp1 1k
vicp0 icp0_src 0 {vdd*@icp0@}
ricp0 icp0_src icp0 1k

* fitted bias, detector, pump and cancelling DAC, and the filter cell with the varactors' fitted load
@bias@
@detector@
@pump@
@qnc@
xlpf vss cp_out vtune lpf3
cvaractor vtune 0 @cin@

* Drive the fitted oscillator from the transistor run's own vtune, so that its phase errors compare
* the oscillator and dividers alone and the pump's differences stay out of them.
vreplay vtune_replay 0 PWL(@replay@)
vdrift drift 0 0
nosc vtune_replay band2 band1 band0 drift phase freq oscillator
.model oscillator vco_phase @oscillator@
xmmd phase freq p2 p1 p0 div qnc_clk mmd_model @divider@
.ic v(phase)=@phase@

* Shunt every node with 1 TOhm, because the behavioural pump leaves the filter floating at DC.
.options method=trap reltol=1e-3 rshunt=1e12
.control
set num_threads=1
tran @step@ @stop@ 0 @step@
wrdata @waveform@ v(phase) v(freq) v(vtune) v(cp_out) v(vtune_replay)
eprvcd ref_d div p2 p1 p0 > @events@
rusage all
.endc
.end
