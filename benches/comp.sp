* Monitor comparator offset and swap bench

* Give each comparison a slot of four ref cycles, cmp_clk high in the second
.param tref=6.6667n
.param tcmp={4*tref}
.param tedge=80p
.param tmove={2*tref}

* Levels
.param level=0.5
.param vtap={level*vdd}
.param quarter={0.05*vdd/63}
.param preset=20m
.param range=64m
.param below=0.5m
.param sweep_step=0.1m

* Slots: straight search, decision trials, straight sweep, swap wait, swapped search, swapped sweep
.param nsar=10
.param nsweep=12
.param nwait=2
.param sar1=1
.param trial={sar1+nsar}
.param sweep1={trial+3}
.param wait2={sweep1+nsweep}
.param sar2={wait2+nwait}
.param sweep2={sar2+nsar}
.param slots={sweep2+nsweep+1}
.param tsweep={nsweep*tcmp}
.param top={vtap+nsweep*sweep_step}

* Supply and bias
vsup vdd 0 {vdd}
iib vdd ib 50u

* Clock and swap through logic-like drivers
vclk clk_src 0 pulse(0 {vdd} {tref} {tedge} {tedge} {tref-tedge} {tcmp})
rclk clk_src clk 1k
cclk clk 0 5f
vswap swap_src 0 pwl(0 0 {wait2*tcmp+tmove} 0 {wait2*tcmp+tmove+tedge} {vdd})
rswap swap_src swap 1k
cswap swap 0 5f

* Search the trip on the tap side, as the logic does
* Each search slot moves the tap by half the previous move, up while out is low and down while it is
* high. The move falls in the reset phase, after out has settled and 10 ns before the next clock edge.
vsar1 window1 0 pulse(0 1 {sar1*tcmp+2.5*tref} 100p 100p {tref-100p} {tcmp} {nsar})
vsar2 window2 0 pulse(0 1 {sar2*tcmp+2.5*tref} 100p 100p {tref-100p} {tcmp} {nsar})
bstep 0 search i={1p*range/tref}*(1-2*v(out)/{vdd})*(
+ v(window1)*pow(2,-1-floor((time-{sar1*tcmp})/{tcmp}))
+ + v(window2)*pow(2,-1-floor((time-{sar2*tcmp})/{tcmp})))
csearch search 0 1p
rsearch search 0 1e12

* Offset the tap for the decision trials, then hold it below the trip for each sweep
* The trials are 20 mV below, a quarter step above and a quarter step below the straight trip.
vtrial trial_offset 0 pwl(0 0
+ {(trial-1)*tcmp+tmove} 0 {(trial-1)*tcmp+tmove+1n} {preset}
+ {trial*tcmp+tmove} {preset} {trial*tcmp+tmove+1n} {-quarter}
+ {(trial+1)*tcmp+tmove} {-quarter} {(trial+1)*tcmp+tmove+1n} {quarter}
+ {(trial+2)*tcmp+tmove} {quarter} {(trial+2)*tcmp+tmove+1n} {below}
+ {wait2*tcmp+tmove} {below} {wait2*tcmp+tmove+1n} 0
+ {(sweep2-1)*tcmp+tmove} 0 {(sweep2-1)*tcmp+tmove+1n} {below})

* String tap on inn
btap tap_src 0 v={vtap}-v(search)+v(trial_offset)
rtap tap_src inn_ext 40k
ctap inn_ext 0 40f
vmeter_inn inn_ext inn 0

* Detector output on inp, ramped up by one sweep step a slot in each sweep
vdet det_src 0 pwl(0 {vtap}
+ {(sweep1-1)*tcmp+tmove} {vtap} {(sweep1-1)*tcmp+tmove+tsweep} {top}
+ {wait2*tcmp+tmove} {top} {wait2*tcmp+tmove+1n} {vtap}
+ {(sweep2-1)*tcmp+tmove} {vtap} {(sweep2-1)*tcmp+tmove+tsweep} {top})
rdet det_src inp_ext 50k
cdet inp_ext 0 0.5p
vmeter_inp inp_ext inp 0

* Comparator, its output loaded by a synchroniser input and route
xdut vdd 0 inp inn swap clk out ib comp
cout out 0 10f

* Tighten reltol because at the default, decisions within 0.3 mV of the trip came out of order in some
* mismatch samples.
.options method=gear reltol=3e-4
.csparam tref_v={tref}
.csparam tcmp_v={tcmp}
.csparam trial_v={trial}
.csparam sweep1_v={sweep1}
.csparam sweep2_v={sweep2}
.csparam nsweep_v={nsweep}
.csparam sweep_step_v={sweep_step}
.csparam tstop={slots*tcmp}

.control
set num_threads=1
tran 2n $&tstop
let half = v(vdd)[0]/2

* Find the trip of each sweep
* Decisions may chatter for a few slots at the trip, so the trip is the middle of the band between the
* first high and the last low decision. A band wider than five sweep steps counts as no trip, and so
* does a sweep that does not start low and end high. Both read 999.
let offsets = vector(2)
let bands = vector(2)
let sweep_slots = vector(2)
let sweep_slots[0] = sweep1_v
let sweep_slots[1] = sweep2_v
let m = 0
while m < 2
  let first = sweep_slots[m]
  let t_low = first*tcmp_v + 2*tref_v
  let t_end = (first + nsweep_v)*tcmp_v
  let t_high = t_end - 1e-9
  let out_low = -1
  let out_high = -1
  let t_up = -1
  let t_last_fall = -1
  meas tran out_low find v(out) at=$&t_low > /dev/null
  meas tran out_high find v(out) at=$&t_high > /dev/null
  meas tran t_up when v(out)=$&half rise=1 from=$&t_low to=$&t_end > /dev/null
  let offsets[m] = 999
  let bands[m] = 999
  if out_low < half & out_high > half & t_up > 0
    meas tran t_last_fall when v(out)=$&half fall=last from=$&t_up to=$&t_end > /dev/null
    let t_high_at = floor(t_up/tcmp_v)*tcmp_v + tref_v
    let t_low_at = t_high_at - tcmp_v
    if t_last_fall > 0
      let t_low_at = floor(t_last_fall/tcmp_v)*tcmp_v + tref_v
    end
    meas tran p_high find v(inp) at=$&t_high_at > /dev/null
    meas tran n_high find v(inn) at=$&t_high_at > /dev/null
    meas tran p_low find v(inp) at=$&t_low_at > /dev/null
    meas tran n_low find v(inn) at=$&t_low_at > /dev/null
    let band = 1e3*(p_low - n_low - p_high + n_high)
    if band < 0
      let band = 0
    end
    if band <= 5*sweep_step_v*1e3
      let offsets[m] = 500*(p_high - n_high + p_low - n_low)
      let bands[m] = band
    end
  end
  echo sweep $&m searched
  let m = m + 1
end
let chatter_mv = bands[0]
if bands[1] > chatter_mv
  let chatter_mv = bands[1]
end
let offset_mv = offsets[0]
let offset_swapped_mv = offsets[1]
let swap_residual_mv = (offset_mv + offset_swapped_mv)/2

* Time the decisions a quarter step either side of the trip, each after an opposite one
let decision_ns = 999
let t_from = (trial_v + 1)*tcmp_v
let t_to = t_from + 2*tref_v
let t_clk = -1
let t_rise = -1
meas tran t_clk when v(clk)=$&half rise=1 from=$&t_from to=$&t_to > /dev/null
meas tran t_rise when v(out)=$&half rise=1 from=$&t_from to=$&t_to > /dev/null
let t_from = t_from + tcmp_v
let t_to = t_to + tcmp_v
let t_clk_next = -1
let t_fall = -1
meas tran t_clk_next when v(clk)=$&half rise=1 from=$&t_from to=$&t_to > /dev/null
meas tran t_fall when v(out)=$&half fall=1 from=$&t_from to=$&t_to > /dev/null
if t_clk > 0 & t_rise > 0 & t_clk_next > 0 & t_fall > 0
  let decision_ns = 1e9*(t_rise - t_clk)
  if t_fall - t_clk_next > t_rise - t_clk
    let decision_ns = 1e9*(t_fall - t_clk_next)
  end
end
echo decisions timed

* Measure the kick of the first sweep decision on each input
* The kick is the largest charge that has passed a pin within 3 ns of the clock edge, either way.
let t_at = sweep1_v*tcmp_v + tref_v
let t_late = t_at + 3e-9
let charge_inp = integ(i(vmeter_inp))
let charge_inn = integ(i(vmeter_inn))
meas tran q_inp find charge_inp at=$&t_at > /dev/null
meas tran q_inp_max max charge_inp from=$&t_at to=$&t_late > /dev/null
meas tran q_inp_min min charge_inp from=$&t_at to=$&t_late > /dev/null
meas tran q_inn find charge_inn at=$&t_at > /dev/null
meas tran q_inn_max max charge_inn from=$&t_at to=$&t_late > /dev/null
meas tran q_inn_min min charge_inn from=$&t_at to=$&t_late > /dev/null
meas tran inp_max max v(inp) from=$&t_at to=$&t_late > /dev/null
meas tran inp_min min v(inp) from=$&t_at to=$&t_late > /dev/null
meas tran inn_max max v(inn) from=$&t_at to=$&t_late > /dev/null
meas tran inn_min min v(inn) from=$&t_at to=$&t_late > /dev/null
let kick_inp_fc = 1e15*(q_inp_max - q_inp)
if q_inp - q_inp_min > q_inp_max - q_inp
  let kick_inp_fc = 1e15*(q_inp - q_inp_min)
end
let kick_inn_fc = 1e15*(q_inn_max - q_inn)
if q_inn - q_inn_min > q_inn_max - q_inn
  let kick_inn_fc = 1e15*(q_inn - q_inn_min)
end
let kick_inp_mv = 1e3*(inp_max - inp_min)
let kick_inn_mv = 1e3*(inn_max - inn_min)

print offset_mv offset_swapped_mv swap_residual_mv chatter_mv decision_ns
print kick_inp_fc kick_inn_fc kick_inp_mv kick_inn_mv

* Read the run's CPU time from the process's own accounting (USER_HZ ticks in /proc)
set cpu_ticks = ( `cut -d ' ' -f 14-15 /proc/\$\$/stat` )
let cpu_seconds = ($cpu_ticks[1] + $cpu_ticks[2]) / 100
echo cpu_s = $&cpu_seconds
.endc
.end
