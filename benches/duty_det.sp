* Chopped duty detector bench

* Clock and configuration
* The phase driver's node c_p is a ramp source whose 20-80 % edges match c_p at tt (27 ps rising,
* 21 ps falling), so every edge that reaches the detector comes from copies of the tap devices.
.param period=500p
.param level=50
.param sel_level=0
.param pol_level=0
.param start=0.6
.param rise_time=45p
.param fall_time=35p
.param low_time={level*period/100-(rise_time+fall_time)/2}

* Supply
vsup vdd 0 {vdd}

* Phase driver nodes, c_n the complement of c_p
* mon_p is c_p inverted, so c_p is low for the level's share of the period.
vdrive_p c_p 0 pulse({vdd} 0 0 {fall_time} {rise_time} {low_time} {period})
vdrive_n c_n 0 pulse(0 {vdd} 0 {rise_time} {fall_time} {low_time} {period})

* Monitor taps
xmonitor_down_p mon_p c_p 0 0 sg13_lv_nmos w=1u l=0.13u
xmonitor_up_p mon_p c_p vdd vdd sg13_lv_pmos w=2u l=0.13u
xmonitor_down_n mon_n c_n 0 0 sg13_lv_nmos w=1u l=0.13u
xmonitor_up_n mon_n c_n vdd vdd sg13_lv_pmos w=2u l=0.13u
cwire_p mon_p 0 1f
cwire_n mon_n 0 1f

* Prescaler clock input on mon_p, its twin on mon_n
xclock_in_p clock_b mon_p vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xclock_in_n clock_b mon_p 0 0 sg13_lv_nmos w=0.8u l=0.13u
xclock_out_p clock clock_b vdd vdd sg13_lv_pmos w=6.0u l=0.13u
xclock_out_n clock clock_b 0 0 sg13_lv_nmos w=3.0u l=0.13u
cwclock_b clock_b 0 0.5f
cwclock clock 0 3f
xtwin_p mon_twin mon_n vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xtwin_n mon_twin mon_n 0 0 sg13_lv_nmos w=0.8u l=0.13u

* Detector, sel and pol from static logic levels
vsel sel 0 {sel_level*vdd}
vpol pol 0 {pol_level*vdd}
xdut vdd 0 mon_p mon_n sel pol avg duty_det

* Start the filter near its settled value
* These sources hold the filter's nodes at start through 1e10 S in the operating point alone, as .ic
* would, and carry no current once time passes zero. Each configuration is then set by alter, without
* the reset that .ic needs, because a reset parses the whole netlist again (about 0.2 s of CPU a run).
vstart start 0 {start}
bstart_f1 xdut.f1 0 i=(time > 0 ? 0 : 1e10*(v(xdut.f1) - v(start)))
bstart_f2 xdut.f2 0 i=(time > 0 ? 0 : 1e10*(v(xdut.f2) - v(start)))
bstart_avg avg 0 i=(time > 0 ? 0 : 1e10*(v(avg) - v(start)))
.options method=trap
.csparam supply_level={vdd}
.csparam clock_period={period}
.csparam rise_edge={rise_time}
.csparam fall_edge={fall_time}

.control
set num_threads=1
let supply = supply_level
let half = supply/2
let low_mark = 0.2*supply
let high_mark = 0.8*supply

* Run each configuration for one whole period after 0.5 ns of start-up
* The settled average is the mean of the drive node, because the filter carries no DC current. The
* driver's output resistance pulls that mean towards the filter by a share k of their difference, so
* each run starts the filter at a prediction and is repeated from its own mean when the prediction
* leaves more than 0.04 mV.
let levels = vector(3)
let levels[0] = 50
let levels[1] = 45
let levels[2] = 55
let duty_tap = vector(24)
let average = vector(12)
let first_mean = 0
let first_start = 0
let config = 0
let level_now = 0
let phase_duty = 0
let guess = 0
let reference = 0
let read_before = 0
let offset = 0
let step = 0
let passes = 0
let repeat = 0
let slot = 0
let tap_index = 0
let rise_ps = 0
let fall_ps = 0
let error_mv = 0
let shown_average = 0
let shown_p = 0
let shown_n = 0
let high_time = 0
let edge_min = 1e3
let edge_max = 0
let start_error = 0
let share = 0
let runs = 0
let sel_index = 0
while sel_index < 2
  let pol_index = 0
  while pol_index < 2
    let level_index = 0
    while level_index < 3
      let config = 6*sel_index + 3*pol_index + level_index
      let level_now = levels[level_index]
      let phase_duty = level_now
      if sel_index = 1
        let phase_duty = 100 - level_now
      end

      * predict the start
      * The first run starts 10 % of the supply low, so that its repeat measures k. Phase p's other runs
      * step from level 50 as the straight runs did, or take the chain's offset from the straight run.
      * Phase n's runs start from phase p's run at the same tap duty, corrected by the taps' difference.
      if config = 0
        let guess = supply*(phase_duty/100 - 0.1)
      else
        if sel_index = 1
          let reference = 3*pol_index
          if level_index = 1
            let reference = reference + 2
          end
          if level_index = 2
            let reference = reference + 1
          end
          let read_before = duty_tap[2*reference]
          let step = duty_tap[2*(3*pol_index + level_index) + 1] - read_before
          if pol_index = 1
            let step = -step
          end
          let guess = supply*(average[reference] + step)/100
        else
          if level_index = 0
            let reference = config - 3
            let read_before = duty_tap[2*reference]
            let offset = average[reference] - read_before
            let guess = supply*(100 - read_before + offset)/100
          else
            let reference = config - level_index
            let step = level_now - levels[0]
            if pol_index = 1
              let step = average[reference - 3] - average[config - 3]
            end
            if config = 2
              let step = average[0] - average[1]
            end
            let guess = supply*(average[reference] + step)/100
          end
        end
      end

      let passes = 0
      let repeat = 1
      while repeat = 1
        let low_time = level_now*clock_period/100 - (rise_edge + fall_edge)/2
        let sel_volts = sel_index*supply
        let pol_volts = pol_index*supply
        alter @vdrive_p[pulse] = [ $&supply 0 0 $&fall_edge $&rise_edge $&low_time $&clock_period ]
        alter @vdrive_n[pulse] = [ 0 $&supply 0 $&rise_edge $&fall_edge $&low_time $&clock_period ]
        alter vsel dc = $&sel_volts
        alter vpol dc = $&pol_volts
        alter vstart dc = $&guess
        tran 2p 1.1n 0 10p
        let runs = runs + 1
        let passes = passes + 1
        meas tran drive_mean avg v(xdut.drive) from=0.5n to=1n > /dev/null

        * taps at their 50 % crossings, and their 20-80 % edges
        let tap_index = 0
        foreach tap mon_p mon_n
          meas tran tap_rise when v($tap)=$&half rise=1 from=0.5n > /dev/null
          meas tran tap_fall when v($tap)=$&half fall=1 from=0.5n > /dev/null
          let high_time = tap_fall - tap_rise
          if high_time < 0
            let high_time = high_time + clock_period
          end
          let slot = 2*config + tap_index
          let duty_tap[$&slot] = 100*high_time/clock_period
          meas tran rise_low when v($tap)=$&low_mark rise=1 from=0.5n > /dev/null
          meas tran rise_high when v($tap)=$&high_mark rise=1 from=$&rise_low > /dev/null
          meas tran fall_high when v($tap)=$&high_mark fall=1 from=0.5n > /dev/null
          meas tran fall_low when v($tap)=$&low_mark fall=1 from=$&fall_high > /dev/null
          let rise_ps = 1e12*(rise_high - rise_low)
          let fall_ps = 1e12*(fall_low - fall_high)
          if rise_ps < edge_min
            let edge_min = rise_ps
          end
          if fall_ps < edge_min
            let edge_min = fall_ps
          end
          if rise_ps > edge_max
            let edge_max = rise_ps
          end
          if fall_ps > edge_max
            let edge_max = fall_ps
          end
          let tap_index = tap_index + 1
        end

        * learn k from the first configuration's two passes
        let repeat = 0
        if config = 0
          if passes = 1
            let first_mean = drive_mean
            let first_start = guess
            let repeat = 1
          else
            let share = (drive_mean - first_mean)/(guess - first_start)
          end
        end
        let error_mv = 1e3*share*(guess - drive_mean)/(1 - share)
        if repeat = 0
          if abs(error_mv) > 0.04
            if passes < 3
              let repeat = 1
            end
          end
        end
        let guess = drive_mean
      end
      if abs(error_mv) > start_error
        let start_error = abs(error_mv)
      end
      let average[$&config] = 100*drive_mean/supply
      let shown_average = average[config]
      let shown_p = duty_tap[2*config]
      let shown_n = duty_tap[2*config + 1]
      echo sel $&sel_index pol $&pol_index level $&level_now read in $&passes passes, average $&shown_average %, taps $&shown_p % and $&shown_n %
      let level_index = level_index + 1
    end
    let pol_index = pol_index + 1
  end
  let sel_index = sel_index + 1
end

* Report each level's tap duties, settled averages and chop residuals
* A phase's duty is the mean of the two runs that read it. tap_shift_pt is the largest change of a
* tap's duty between the runs that read it and those that read the other phase.
let worst = 0
let shift = 0
let level_index = 0
while level_index < 3
  let name = levels[level_index]
  let read_p = (duty_tap[2*level_index] + duty_tap[2*(level_index + 3)])/2
  let other_p = (duty_tap[2*(level_index + 6)] + duty_tap[2*(level_index + 9)])/2
  let read_n = (duty_tap[2*(level_index + 6) + 1] + duty_tap[2*(level_index + 9) + 1])/2
  let other_n = (duty_tap[2*level_index + 1] + duty_tap[2*(level_index + 3) + 1])/2
  let p_straight = average[level_index]
  let p_inverted = average[level_index + 3]
  let n_straight = average[level_index + 6]
  let n_inverted = average[level_index + 9]
  let residual_p = 50 + (p_straight - p_inverted)/2 - read_p
  let residual_n = 50 + (n_straight - n_inverted)/2 - read_n
  echo duty_p_{$&name} = $&read_p
  echo duty_n_{$&name} = $&read_n
  echo avg_p_{$&name}_s = $&p_straight
  echo avg_p_{$&name}_i = $&p_inverted
  echo avg_n_{$&name}_s = $&n_straight
  echo avg_n_{$&name}_i = $&n_inverted
  echo chop_p_{$&name}_pt = $&residual_p
  echo chop_n_{$&name}_pt = $&residual_n
  if abs(residual_p) > worst
    let worst = abs(residual_p)
  end
  if abs(residual_n) > worst
    let worst = abs(residual_n)
  end
  if abs(read_p - other_p) > shift
    let shift = abs(read_p - other_p)
  end
  if abs(read_n - other_n) > shift
    let shift = abs(read_n - other_n)
  end
  let level_index = level_index + 1
end
echo chop_residual_pt = $&worst
echo tap_shift_pt = $&shift
echo tap_edge_min_ps = $&edge_min
echo tap_edge_max_ps = $&edge_max
echo start_error_mv = $&start_error
echo start_share = $&share
echo runs = $&runs

* Read the CPU time from the process's own accounting
* This ngspice's rusage gives elapsed time alone, so the deck reads user and system ticks (USER_HZ,
* 100 a second on Linux) from /proc.
set cpu_ticks = ( `cut -d ' ' -f 14-15 /proc/\$\$/stat` )
let user_ticks = $cpu_ticks[1]
let system_ticks = $cpu_ticks[2]
let cpu_seconds = (user_ticks + system_ticks)/100
echo cpu_s = $&cpu_seconds
.endc
.end
