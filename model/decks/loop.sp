Behavioural loop with the logic co-simulated

* include corner, cells and behavioural blocks
.include "@header@"
.include "@netlist@"
.include "@behav@/mmd_model.spice"
.include "@behav@/pfd_model.spice"
.include "@behav@/cp_model.spice"
.include "@behav@/bias_model.spice"
.include "@behav@/qnc_dac_model.spice"

* set supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Play the reference's edges from the run's clock file, so that every edge time is exact.
aclock [ref_d] clock
.model clock d_source input_file="@clock@"

* Play the reset and the register bus from the run's vector file, aligned to the reference.
abus [rst_n psel penable pwrite paddr5 paddr4 paddr3 paddr2 paddr1 paddr0
+ pwdata31 pwdata30 pwdata29 pwdata28 pwdata27 pwdata26 pwdata25 pwdata24
+ pwdata23 pwdata22 pwdata21 pwdata20 pwdata19 pwdata18 pwdata17 pwdata16
+ pwdata15 pwdata14 pwdata13 pwdata12 pwdata11 pwdata10 pwdata9 pwdata8
+ pwdata7 pwdata6 pwdata5 pwdata4 pwdata3 pwdata2 pwdata1 pwdata0] bus
.model bus d_source input_file="@bus@"

* tie the monitor comparator low
acompare cmp_out low
.model low d_pulldown load=0

* sense the bias flag
aready [ready] [ready_d] ready_sense
.model ready_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p

* co-simulate the whole logic top
alogic [ref_d rst_n ready_d fm3_d fm2_d fm1_d fm0_d div cmp_out psel penable pwrite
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
+ qnc4_d qnc3_d qnc2_d qnc1_d qnc0_d qnc_en_d] null sscg
.model sscg d_cosim simulation="@logic_library@" delay=@logic_delay@

* drive the analog controls through the logic's output resistance and a gate's load
@controls@
+ [en_a vsel1_a vsel0_a hold_a band2_a band1_a band0_a icp3_a icp2_a icp1_a icp0_a] controls
.model controls dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p
ren en_a en 1k
rvsel1 vsel1_a vsel1 1k
rvsel0 vsel0_a vsel0 1k
rhold hold_a hold 1k
rband2 band2_a band2 1k
rband1 band1_a band1 1k
rband0 band0_a band0 1k
ricp3 icp3_a icp3 1k
ricp2 icp2_a icp2 1k
ricp1 icp1_a icp1 1k
ricp0 icp0_a icp0 1k
cen en 0 2f
cvsel1 vsel1 0 2f
cvsel0 vsel0 0 2f
chold hold 0 2f
cband2 band2 0 2f
cband1 band1 0 2f
cband0 band0 0 2f
cicp3 icp3 0 2f
cicp2 icp2 0 2f
cicp1 icp1 0 2f
cicp0 icp0 0 2f

* place bias, detector, pump, cancelling DAC and the filter cell
@bias@
@detector@
@pump@
@qnc@
xlpf vss cp_out vtune lpf3

* place oscillator, divider and prescaler in the phase domain
vdrift drift 0 PWL(@drift@)
nosc vtune band2 band1 band0 drift phase freq oscillator
.model oscillator vco_phase @oscillator@
xmmd phase freq p2 p1 p0 div qnc_clk mmd_model @divider@
nfmon phase fm3 fm2 fm1 fm0 prescaler
.model prescaler fmon_edge fnom=@fnom@
afm [fm3 fm2 fm1 fm0] [fm3_d fm2_d fm1_d fm0_d] fm_sense
.model fm_sense adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
.ic v(phase)=@phase@ @preset@

* Shunt every node with 1 TOhm, because the behavioural pump leaves the filter floating at DC.
.options method=trap reltol=@reltol@ xtrtol=7 rshunt=1e12
.control
tran @tstep@ @tstop@ 0 @tmax@
wrdata @waveform@ v(phase) v(freq) v(vtune) v(cp_out) v(vset)
eprvcd rst_n div en_d hold_d vsel1_d vsel0_d band2_d band1_d band0_d icp3_d icp2_d icp1_d icp0_d
+ lock cal_err irq psel penable pwrite
+ prdata31 prdata30 prdata29 prdata28 prdata27 prdata26 prdata25 prdata24
+ prdata23 prdata22 prdata21 prdata20 prdata19 prdata18 prdata17 prdata16
+ prdata15 prdata14 prdata13 prdata12 prdata11 prdata10 prdata9 prdata8
+ prdata7 prdata6 prdata5 prdata4 prdata3 prdata2 prdata1 prdata0 > @events@
rusage all
quit
.endc
.end
