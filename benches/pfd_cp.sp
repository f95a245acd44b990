* PFD and charge pump bench

.options method=trap trtol=1
.param per={1/150e6} t0=2n
.param code=8 vtset=0.57 rload=10 clkon=1 holdon=0 offset=0 presets=0 window=4u
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.param lo={vdd*(1-clkon)}
.param tpre1={0.1u+(1-presets)} tpre2={0.1u+window+(1-presets)} tpre3={0.1u+2*window+(1-presets)}

* Blocks under test, the filter and the oscillator's varactors on the pump
vdd vdd 0 {vdd}
xpfd vdd 0 refin divin up upb dn dnb pfd
xcp vdd 0 up upb dn dnb icp3 icp2 icp1 icp0 cp_out hold vset ib cp offset={offset}
xlpf 0 cp_out vtune lpf3
xvaractor vtune 0 cap_cmim w=28u l=28u

* Bias block on its own supply, so power_mw is the detector's and the pump's alone
vbias vbias 0 {vdd}
xbias vbias 0 en ready vsel1 vsel0 vset ib_vco ib_div ib_buf ib ib_mon ib_qnc bias
xload_vco ib_vco ib_vco vbias vbias sg13_lv_pmos w=8u l=1u ng=4
xload_div ib_div ib_div 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=1u ng=2
xqnc_load_top ib_qnc ib_qnc qnc_load 0 sg13_lv_nmos w=16u l=0.5u ng=4 $ the cancelling DAC's input stack
xqnc_load qnc_load qnc_load 0 0 sg13_lv_nmos w=32u l=8u ng=32

* Reference edges through an inverter on its own supply
vdrive vdrive 0 {vdd}
vref_source ref_source 0 PULSE({vdd} {lo} {t0-25p} 50p 50p {per/2-50p} {per+(1-clkon)})
xref_p refin ref_source vdrive vdrive sg13_lv_pmos w=2u l=0.13u
xref_n refin ref_source 0 0 sg13_lv_nmos w=1u l=0.13u

* Divider edges: a lead cycle, then 0, +500, -500, 0, +20, -20, +100, -100 ps and aligned
* The pattern averages to zero phase error, so the replica loop stays balanced as it would in lock.
vdiv_source div_source 0 PWL(0 {vdd}
+ {t0+0*per-25p} {vdd} {t0+0*per+25p} {lo} {t0+0*per+per/2-25p} {lo} {t0+0*per+per/2+25p} {vdd}
+ {t0+1*per-25p} {vdd} {t0+1*per+25p} {lo} {t0+1*per+per/2-25p} {lo} {t0+1*per+per/2+25p} {vdd}
+ {t0+2*per+500p-25p} {vdd} {t0+2*per+500p+25p} {lo} {t0+2*per+500p+per/2-25p} {lo} {t0+2*per+500p+per/2+25p} {vdd}
+ {t0+3*per-500p-25p} {vdd} {t0+3*per-500p+25p} {lo} {t0+3*per-500p+per/2-25p} {lo} {t0+3*per-500p+per/2+25p} {vdd}
+ {t0+4*per-25p} {vdd} {t0+4*per+25p} {lo} {t0+4*per+per/2-25p} {lo} {t0+4*per+per/2+25p} {vdd}
+ {t0+5*per+20p-25p} {vdd} {t0+5*per+20p+25p} {lo} {t0+5*per+20p+per/2-25p} {lo} {t0+5*per+20p+per/2+25p} {vdd}
+ {t0+6*per-20p-25p} {vdd} {t0+6*per-20p+25p} {lo} {t0+6*per-20p+per/2-25p} {lo} {t0+6*per-20p+per/2+25p} {vdd}
+ {t0+7*per+100p-25p} {vdd} {t0+7*per+100p+25p} {lo} {t0+7*per+100p+per/2-25p} {lo} {t0+7*per+100p+per/2+25p} {vdd}
+ {t0+8*per-100p-25p} {vdd} {t0+8*per-100p+25p} {lo} {t0+8*per-100p+per/2-25p} {lo} {t0+8*per-100p+per/2+25p} {vdd}
+ {t0+9*per-25p} {vdd} {t0+9*per+25p} {lo} {t0+9*per+per/2-25p} {lo} {t0+9*per+per/2+25p} {vdd}
+ {t0+10*per-25p} {vdd} {t0+10*per+25p} {lo} {t0+10*per+per/2-25p} {lo} {t0+10*per+per/2+25p} {vdd}
+ {t0+11*per-25p} {vdd} {t0+11*per+25p} {lo} {t0+11*per+per/2-25p} {lo} {t0+11*per+per/2+25p} {vdd})
xdiv_p divin div_source vdrive vdrive sg13_lv_pmos w=2u l=0.13u
xdiv_n divin div_source 0 0 sg13_lv_nmos w=1u l=0.13u

* Enable, hold and preset select through inverters
* The preset sequence is 0.57 V, then 0.30, 0.85 and 0.57 V at tpre1, tpre2 and tpre3.
ven_source en_source 0 0
xen_p en en_source vdrive vdrive sg13_lv_pmos w=1u l=0.13u
xen_n en en_source 0 0 sg13_lv_nmos w=0.5u l=0.13u
vhold_source hold_source 0 {vdd*(1-holdon)}
xhold_p hold hold_source vdrive vdrive sg13_lv_pmos w=2u l=0.13u
xhold_n hold hold_source 0 0 sg13_lv_nmos w=1u l=0.13u
vsel0_source sel0_source 0 PWL(0 0 {tpre1} 0 {tpre1+50p} {vdd} {tpre3} {vdd} {tpre3+50p} 0)
xsel0_p vsel0 sel0_source vdrive vdrive sg13_lv_pmos w=1u l=0.13u
xsel0_n vsel0 sel0_source 0 0 sg13_lv_nmos w=0.5u l=0.13u
vsel1_source sel1_source 0 PWL(0 {vdd} {tpre2} {vdd} {tpre2+50p} 0)
xsel1_p vsel1 sel1_source vdrive vdrive sg13_lv_pmos w=1u l=0.13u
xsel1_n vsel1 sel1_source 0 0 sg13_lv_nmos w=0.5u l=0.13u

* Pump code through the logic's output resistance
vcode3 code3 0 {b3*vdd}
vcode2 code2 0 {b2*vdd}
vcode1 code1 0 {b1*vdd}
vcode0 code0 0 {b0*vdd}
xcode3 code3 icp3 0 rppd w=0.5u l=2u
xcode2 code2 icp2 0 rppd w=0.5u l=2u
xcode1 code1 icp1 0 rppd w=0.5u l=2u
xcode0 code0 icp0 0 rppd w=0.5u l=2u

* Pump output held for current, or left to the filter for the presets
* Hold the node through 10 ohm, because a source straight on the node rings from step to step
* under trap and spoils its current.
vt vtheld 0 {vtset}
rt vtheld cp_out {rload}

* Second filter for its own R1, read in an AC run at each temperature with vtune held
* At 50 MHz C1 is 53 ohm against R1's 5.7 kohm, so R1 is the real part of what remains once
* the R3 branch is taken out, to within 0.01 %.
vprobe probe_in 0 dc 0.57 ac 1
xprobe 0 probe_in probe_tune lpf3
vprobe_tune probe_tune 0 dc 0.57

* Start the detector's flops reset, as the first aligned edges would leave them
.ic v(xpfd.xref.qb)={vdd} v(xpfd.xdiv.qb)={vdd}

* Temperature of each run
btemp temp_probe 0 V=temper
rtemp temp_probe 0 1k
.csparam supply={vdd}

.control
set num_threads=1
echo "pfd_cp: codes 1 to 15, the tune window, -40 and 125 C, the offset and the presets"

* Keep every result in the constants plot, which every later plot sees
setplot const
let per = 1/150e6
let t0 = 2n
let half = supply/2
let failed = 0
let window = 4u

* List the clocked runs: code, tune voltage, temperature (-999 keeps the corner's) and offset steps
* Negative values stand in parentheses, because compose reads "-999 -999" as one subtraction.
compose run_code values 8 1 2 3 4 5 6 7 9 10 11 12 13 14 15 8 8 15 15 8 8 8 8
compose run_vt values 0.57 0.57 0.57 0.57 0.57 0.57 0.57 0.57 0.57 0.57 0.57 0.57 0.57 0.57 0.57 0.30 0.85 0.30 0.85 0.57 0.57 0.57 0.57
compose run_temp values (-999) (-999) (-999) (-999) (-999) (-999) (-999) (-999) (-999) (-999) (-999) (-999) (-999) (-999) (-999) (-999) (-999) (-999) (-999) (-40) 125 (-999) (-999)
compose run_offset values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 8 (-8)
let runs = length(run_code)
let run_up = vector(runs)
let run_down = vector(runs)
let run_q1 = vector(runs)
let r1_temp = vector(3)
let probe = 0
let q_run0 = vector(11)
let wrst_run0 = -1
let wup_run0 = -1
let wdn_run0 = -1
let pwr_run0 = 0
let tcorner = -999
let step_out = vector(3)
let step_c1 = vector(3)
let source_vds = vector(2)
let source_vdsat = vector(2)
let sink_vds = vector(2)
let sink_vdsat = vector(2)

* Load the netlist once for every run at the same offset
* Code, tune voltage and temperature reach the loaded circuit through alter and option, so only
* a new offset, whose source and sink groups are built with the netlist, needs a reset. A reset
* costs about a second of netlist expansion, a sixth of a short run.
let loaded_offset = 0
save all @n.xcp.xsource.nsg13_lv_pmos[vdss] @n.xcp.xsink3.nsg13_lv_nmos[vdss]

let run = 0
while run < runs
  let code = run_code[run]
  let vt = run_vt[run]
  let trun = run_temp[run]
  let steps = run_offset[run]

  * Reuse the corner's own run where the corner already sits at a drift run's temperature
  let reuse = 0
  if run > 0 and abs(trun - tcorner) < 0.01 and code = 8 and abs(vt - 0.57) < 1m and steps = 0
    let reuse = 1
    let run_up[run] = run_up[0]
    let run_down[run] = run_down[0]
    let run_q1[run] = run_q1[0]
    echo "pfd_cp: code 8 at 0.57 V and $&trun C is the corner's own run"
    let probe = 1 + (trun gt 0)
    let r1_temp[probe] = r1_temp[0]
  end

  if reuse = 0
    if steps ne loaded_offset
      alterparam offset = $&steps
      reset
      let loaded_offset = steps

      * Save both saturation voltages after reset, which drops every save
      save all @n.xcp.xsource.nsg13_lv_pmos[vdss] @n.xcp.xsink3.nsg13_lv_nmos[vdss]
    end

    * Drive the code and the tune voltage
    let level3 = floor(code/8)*supply
    let level2 = (floor(code/4) - 2*floor(code/8))*supply
    let level1 = (floor(code/2) - 2*floor(code/4))*supply
    let level0 = (code - 2*floor(code/2))*supply
    alter vcode3 dc = $&level3
    alter vcode2 dc = $&level2
    alter vcode1 dc = $&level1
    alter vcode0 dc = $&level0
    alter vt dc = $&vt

    * Set the run's own temperature, and give the corner's back after a drift run
    if trun > -999
      option temp = $&trun
    end
    if trun = -999 and run > 0
      option temp = $&tcorner
    end

    * Run the first for the charge curve and the power, the offset runs for the aligned cycle after
    * the lead, and the rest for three cycles after it
    let ncyc = 4
    if run = 0
      let ncyc = 11
    end
    if steps ne 0
      let ncyc = 2
    end
    let tstop = t0 + (ncyc - 1)*per + per/2 + 100p
    if run = 0
      tran 20p $&tstop 0 20p
    else
      tran 20p $&tstop 0 100p
    end
    let tnow = v(temp_probe)[0]
    if run = 0
      let tcorner = tnow
    end
    if trun > -999 and abs(tnow - trun) > 0.01
      echo "pfd_cp: run $&run ran at $&tnow C instead of $&trun C"
      let failed = failed + 1
    end

    * Integrate the charge of each cycle
    let q = vector(11)
    let k = 0
    while k < ncyc
      let a = t0 + k*per - per/2
      let b = t0 + k*per + per/2
      let qk = 1
      meas tran qk integ i(vt) from=$&a to=$&b > /dev/null
      if qk = 1
        let failed = failed + 1
      end
      let q[k] = qk
      let k = k + 1
    end

    * Take the currents from the extra 500 ps of each pulse
    let run_q1[run] = q[1]
    if steps = 0
      let run_up[run] = (q[2] - q[1])/500p
      let run_down[run] = (q[1] - q[3])/500p
      let iupu = run_up[run]*1e6
      let idnu = run_down[run]*1e6
      echo "pfd_cp: code $&code, $&vt V, $&tnow C: up $&iupu uA, down $&idnu uA"
    else
      let q1_fc = q[1]*1e15
      echo "pfd_cp: $&steps offset steps, $&tnow C: aligned cycle $&q1_fc fC"
    end

    * Average the source's and the MSB sink's drain voltage and saturation voltage over the aligned cycle
    if code = 15 and abs(vt - 0.57) > 0.1
      let side = 0
      if vt > 0.57
        let side = 1
      end
      let a = t0 + per/2
      let b = t0 + 3*per/2
      let up_ds = supply - v(xcp.src)
      let up_dsat = @n.xcp.xsource.nsg13_lv_pmos[vdss]
      let down_ds = v(xcp.sink) - v(xcp.s3)
      let down_dsat = @n.xcp.xsink3.nsg13_lv_nmos[vdss]
      let mean_up_ds = -1
      let mean_up_dsat = -1
      let mean_down_ds = -1
      let mean_down_dsat = -1
      meas tran mean_up_ds avg up_ds from=$&a to=$&b > /dev/null
      meas tran mean_up_dsat avg up_dsat from=$&a to=$&b > /dev/null
      meas tran mean_down_ds avg down_ds from=$&a to=$&b > /dev/null
      meas tran mean_down_dsat avg down_dsat from=$&a to=$&b > /dev/null
      if mean_up_ds < 0 or mean_up_dsat < 0 or mean_down_ds < 0 or mean_down_dsat < 0
        let failed = failed + 1
      end
      let source_vds[side] = mean_up_ds
      let source_vdsat[side] = mean_up_dsat
      let sink_vds[side] = mean_down_ds
      let sink_vdsat[side] = mean_down_dsat
      let up_mv = mean_up_ds*1e3
      let up_sat_mv = mean_up_dsat*1e3
      let down_mv = mean_down_ds*1e3
      let down_sat_mv = mean_down_dsat*1e3
      echo "pfd_cp: code 15 at $&vt V: source $&up_mv mV across and $&up_sat_mv mV to saturate, sink unit $&down_mv mV and $&down_sat_mv mV"
    end

    if run = 0
      let q_run0 = q

      * Measure the reset pulse and both pulse widths at zero phase error
      let a = t0 + 10*per - 100p
      let wrst = -1
      let wup = -1
      let wdn = -1
      meas tran wrst trig v(xpfd.rst) val=$&half rise=1 td=$&a targ v(xpfd.rst) val=$&half fall=1 td=$&a > /dev/null
      meas tran wup trig v(up) val=$&half rise=1 td=$&a targ v(up) val=$&half fall=1 td=$&a > /dev/null
      meas tran wdn trig v(dn) val=$&half rise=1 td=$&a targ v(dn) val=$&half fall=1 td=$&a > /dev/null
      if wrst < 0 or wup < 0 or wdn < 0
        let failed = failed + 1
      end
      let wrst_run0 = wrst
      let wup_run0 = wup
      let wdn_run0 = wdn

      * Average the supply over one aligned cycle
      let a = t0 + 10*per - per/2
      let b = t0 + 11*per - per/2
      let isup = 1
      meas tran isup avg i(vdd) from=$&a to=$&b > /dev/null
      if isup > 0
        let failed = failed + 1
      end
      let pwr_run0 = -isup*supply
    end

    * Read R1 of the second filter at the corner's temperature, -40 and 125 C
    * The probe filter sits between its own sources, so the clocked circuit around it does not
    * move its operating point, and the AC run can follow the clocked run at its temperature.
    if (run = 0) or (trun > -999 and steps = 0)
      let probe = 0
      if trun > -999
        let probe = 1 + (trun gt 0)
      end
      ac lin 1 50meg 50meg
      let r1_temp[probe] = 1/real(-i(vprobe) - i(vprobe_tune))
      let r1_ohm = r1_temp[probe]
      if trun > -999
        echo "pfd_cp: R1 $&r1_ohm ohm at $&trun C"
      else
        echo "pfd_cp: R1 $&r1_ohm ohm at the corner's temperature"
      end
    end
  end
  let run = run + 1
end

* Step the presets under hold with the filter on the pump
echo "pfd_cp: presets 0.57 to 0.30, 0.30 to 0.85 and 0.85 to 0.57 V under hold"
alterparam code = 8
alterparam vtset = 0.57
alterparam offset = 0
alterparam rload = 1e12
alterparam clkon = 0
alterparam holdon = 1
alterparam presets = 1
alterparam window = $&window
reset
let tend = 0.1u + 3*window
tran 10n $&tend 0 10n
let k = 0
while k < 3
  let ts = 0.1u + k*window
  let te = ts + window
  let wf = (time ge te - 0.2u) and (time le te)
  let fout = mean(v(cp_out)*wf)/mean(wf)
  let fc1 = mean(v(xlpf.nz)*wf)/mean(wf)
  let win = (time gt ts) and (time lt te)
  let step_out[k] = vecmax(time*win*(abs(v(cp_out) - fout) gt 1m)) - ts
  let step_c1[k] = vecmax(time*win*(abs(v(xlpf.nz) - fc1) gt 1m)) - ts
  let so = step_out[k]*1e9
  let sc = step_c1[k]*1e9
  echo "pfd_cp: preset step $&k settles in $&so ns at the pump output and $&sc ns on C1"
  if step_c1[k] > window - 0.5u
    echo "pfd_cp: preset step $&k had not settled by the end of its window"
    let failed = failed + 1
  end
  let k = k + 1
end

* Figures
if failed > 0
  echo "pfd_cp: $&failed measurements failed"
else
  let icp_ua = (run_up[0] + run_down[0])/2*1e6
  let run = 0
  while run < 15
    let code = run_code[run]
    set c = $&code
    let up_code{$c}_ua = run_up[run]*1e6
    let down_code{$c}_ua = run_down[run]*1e6
    let run = run + 1
  end
  let up_clocked = run_up[0,18]
  let down_clocked = run_down[0,18]
  let mm = abs(up_clocked - down_clocked)/((up_clocked + down_clocked)/2)*100
  let mismatch_pct = vecmax(mm)
  let mismatch_057_pct = vecmax(mm[0,14])
  let ir_cold = (run_up[19] + run_down[19])/2*r1_temp[1]
  let ir_hot = (run_up[20] + run_down[20])/2*r1_temp[2]
  let icp_r1_drift_pct = 50*abs(ir_hot - ir_cold)/((ir_hot + ir_cold)/2)
  let icp_r1_cold_mv = ir_cold*1e3
  let icp_r1_hot_mv = ir_hot*1e3
  let icp_r1_mv = (run_up[0] + run_down[0])/2*r1_temp[0]*1e3
  let offset_source_ua = (run_q1[21] - run_q1[0])/per*1e6
  let offset_sink_ua = (run_q1[22] - run_q1[0])/per*1e6
  let offset_step_ua = (offset_source_ua - offset_sink_ua)/16
  let reset_pulse_ps = wrst_run0*1e12
  let up_width_ps = wup_run0*1e12
  let down_width_ps = wdn_run0*1e12
  let charge_m100_fc = q_run0[8]*1e15
  let charge_m20_fc = q_run0[6]*1e15
  let charge_0_fc = q_run0[9]*1e15
  let charge_p20_fc = q_run0[5]*1e15
  let charge_p100_fc = q_run0[7]*1e15
  let lock_offset_ps = -q_run0[9]/((q_run0[5] - q_run0[6])/40p)*1e12
  let vset_settle_us = vecmax(step_out)*1e6
  let c1_settle_us = vecmax(step_c1)*1e6
  let power_mw = pwr_run0*1e3
  let source_margin_030_mv = (source_vds[0] - source_vdsat[0])*1e3
  let source_margin_085_mv = (source_vds[1] - source_vdsat[1])*1e3
  let sink_margin_030_mv = (sink_vds[0] - sink_vdsat[0])*1e3
  let sink_margin_085_mv = (sink_vds[1] - sink_vdsat[1])*1e3
  print icp_ua icp_r1_mv mismatch_pct mismatch_057_pct
  print up_code1_ua up_code2_ua up_code3_ua up_code4_ua up_code5_ua up_code6_ua up_code7_ua up_code8_ua
  print up_code9_ua up_code10_ua up_code11_ua up_code12_ua up_code13_ua up_code14_ua up_code15_ua
  print down_code1_ua down_code2_ua down_code3_ua down_code4_ua down_code5_ua down_code6_ua down_code7_ua down_code8_ua
  print down_code9_ua down_code10_ua down_code11_ua down_code12_ua down_code13_ua down_code14_ua down_code15_ua
  print icp_r1_cold_mv icp_r1_hot_mv icp_r1_drift_pct
  print reset_pulse_ps up_width_ps down_width_ps lock_offset_ps
  print charge_m100_fc charge_m20_fc charge_0_fc charge_p20_fc charge_p100_fc
  print offset_source_ua offset_sink_ua offset_step_ua
  print vset_settle_us c1_settle_us power_mw
  print source_margin_030_mv source_margin_085_mv sink_margin_030_mv sink_margin_085_mv
end

* Read the run's CPU time from the process's own accounting (USER_HZ ticks in /proc)
set cpu_ticks = ( `cut -d ' ' -f 14-15 /proc/\$\$/stat` )
let cpu_seconds = ($cpu_ticks[1] + $cpu_ticks[2]) / 100
echo cpu_s = $&cpu_seconds
.endc

.end
