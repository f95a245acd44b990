Loop at ratio 13 + 1/3, started near lock

* include corner and cells
.include "@header@"
.include "@netlist@"
.include "@behav@/divider.spice"
.include "@behav@/pfd.spice"
.include "@behav@/cp.spice"
.include "@behav@/bias.spice"

.param fref=150e6 tref={1/fref}
.param tedge=@tedge@
.param trelease=@trelease@
.param tfirst=@tfirst@

* set supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* drive reference through 50 ohm
Vclock clock 0 PULSE(0 {vdd} {tfirst} {tedge} {tedge} {tref/2-tedge} {tref})
Rclock clock ref 50
Cref ref 0 5f

* set static controls through the logic's output resistance
Ven en_src 0 {vdd}
Ren en_src en 1k
Vsel1 vsel1_src 0 {vdd*@vsel1@}
Rsel1 vsel1_src vsel1 1k
Vsel0 vsel0_src 0 {vdd*@vsel0@}
Rsel0 vsel0_src vsel0 1k
Vicp3 icp3_src 0 {vdd*@icp3@}
Ricp3 icp3_src icp3 1k
Vicp2 icp2_src 0 {vdd*@icp2@}
Ricp2 icp2_src icp2 1k
Vicp1 icp1_src 0 {vdd*@icp1@}
Ricp1 icp1_src icp1 1k
Vicp0 icp0_src 0 {vdd*@icp0@}
Ricp0 icp0_src icp0 1k
Vband2 band2_src 0 {vdd*@band2@}
Rband2 band2_src band2 1k
Vband1 band1_src 0 {vdd*@band1@}
Rband1 band1_src band1 1k
Vband0 band0_src 0 {vdd*@band0@}
Rband0 band0_src band0 1k

* hold at vset, then release
Vhold hold_src 0 PWL(0 {vdd} {trelease} {vdd} {trelease+100p} 0)
Rhold hold_src hold 1k

* Pulse the reset low, because the two-state logic starts at zero and only a falling edge loads its reset values.
Vrst rst_n 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 2n 0 2.1n {vdd})

* place bias, detector, pump and filter
Xbias vdd vss en ready vsel1 vsel0 vset ib_vco ib_div ib_buf ib_cp ib_mon ib_qnc @bias@
Xqnc_load_top ib_qnc ib_qnc qnc_load vss sg13_lv_nmos w=16u l=0.5u ng=4 $ the cancelling DAC's input stack
Xqnc_load qnc_load qnc_load vss vss sg13_lv_nmos w=32u l=8u ng=32
* Swap the detector's inputs, as the loop top does, because the oscillator's gain is negative.
Xpfd vdd vss div ref up upb dn dnb @pfd@
Xcp vdd vss up upb dn dnb icp3 icp2 icp1 icp0 cp_out hold vset ib_cp @cp@
Xlpf vss cp_out vtune @lpf@

* load the bias outputs of the behavioural blocks as their mirrors would
Xib_vco ib_vco ib_vco vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4
Xib_div ib_div ib_div vss vss sg13_lv_nmos w=4u l=0.5u
Xib_buf ib_buf ib_buf vss vss sg13_lv_nmos w=4u l=0.5u

* start oscillator at zero phase
Nosc vtune band2 band1 band0 0 phase freq oscillator
.model oscillator vco_phase @oscillator@
.ic v(phase)=0

* place divider and modulator
Xdiv vdd vss phase freq ref rst_n div divider_phase @divider@
.model divider_cosim d_cosim simulation="@logic_library@" delay=@width@ irreversible=1

.options method=trap reltol=@reltol@ noinit
.save v(phase) v(freq) v(vtune) v(cp_out) v(ref) v(div)
.tran @tstep@ @tstop@ 0 @tmax@

* measure starting lag over one pattern
.meas tran ref4 when v(ref)={vdd/2} rise=4
.meas tran ref5 when v(ref)={vdd/2} rise=5
.meas tran ref6 when v(ref)={vdd/2} rise=6
.meas tran div4 when v(div)={vdd/2} rise=4
.meas tran div5 when v(div)={vdd/2} rise=5
.meas tran div6 when v(div)={vdd/2} rise=6

* measure over last 64 periods
.meas tran phase_first find v(phase) at=@twindow@
.meas tran phase_last find v(phase) at=@tstop@
.meas tran vtune_mean avg v(vtune) from=@twindow@ to=@tstop@

.control
run
linearize v(phase) v(freq) v(vtune) v(cp_out)
set wr_singlescale
set wr_vecnames
wrdata @waveform@ v(phase) v(freq) v(vtune) v(cp_out)
rusage all
quit
.endc
.end
