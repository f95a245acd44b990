* Multi-modulus divider bench

.param fclk=2e9
.param fast=0
.param tclk={1/fclk}
.param tedge=40p

* Ramp the supplies from zero because the dynamic nodes leave the operating point undefined
vsup vdd 0 pwl(0 0 0.5n {vdd})
vblock vdd_mmd 0 pwl(0 0 0.5n {vdd})

* Drive clk through a kit inverter as the clock buffer tap would
vclk_src clk_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
Xcp clk_meter clk_src vdd vdd sg13_lv_pmos w=4u l=0.13u
Xcn clk_meter clk_src 0 0 sg13_lv_nmos w=2u l=0.13u
vclk_meter clk_meter clk 0

Xdut vdd_mmd 0 clk p2 p1 p0 div_clk qnc_clk mmd

* Load div_clk with a detector input, a logic input and wire
Xlp pfd_in div_clk vdd vdd sg13_lv_pmos w=4u l=0.13u
Xln pfd_in div_clk 0 0 sg13_lv_nmos w=2u l=0.13u
Xgp logic_in div_clk vdd vdd sg13_lv_pmos w=1u l=0.13u
Xgn logic_in div_clk 0 0 sg13_lv_nmos w=0.5u l=0.13u
* wire-load estimate of the div_clk route
cwire div_clk 0 5f

* Load qnc_clk with the DAC's latch clock and switch drivers, about 15 fF, and wire
Xqp dac_in qnc_clk vdd vdd sg13_lv_pmos w=5u l=0.13u
Xqn dac_in qnc_clk 0 0 sg13_lv_nmos w=2.5u l=0.13u
* wire-load estimate of the qnc_clk route
cqwire qnc_clk 0 5f

* Schedule p in clk cycles
* Each value is sampled at three div_clk rises, and every change sits mid-cycle so that a start a few cycles early or late moves no sample.
* The main run steps p through 3 4 5 6 7 0 and the fast run through 7 3.
.param ta={fast ? 32 : 26}
.param tb={fast ? 1e4 : 60.5}
.param tc={fast ? 1e4 : 98}
.param td={fast ? 1e4 : 138.5}
.param te={fast ? 1e4 : 182}
vraw2 raw2 0 pwl(0 {fast} {ta*tclk} {fast} {ta*tclk+10p} {1-fast} {te*tclk} {1-fast} {te*tclk+10p} 0)
vraw1 raw1 0 pwl(0 1 {ta*tclk} 1 {ta*tclk+10p} {fast} {tc*tclk} {fast} {tc*tclk+10p} 1 {te*tclk} 1 {te*tclk+10p} 0)
vraw0 raw0 0 pwl(0 1 {ta*tclk} 1 {ta*tclk+10p} {fast} {tb*tclk} {fast} {tb*tclk+10p} 1
+ {tc*tclk} 1 {tc*tclk+10p} 0 {td*tclk} 0 {td*tclk+10p} 1 {te*tclk} 1 {te*tclk+10p} 0)

* Register p four cycles after each div_clk rise as the logic would
aclk [div_clk] [div_digital] div_adc
.model div_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
araw [raw2 raw1 raw0] [rawd2 rawd1 rawd0] raw_adc
.model raw_adc adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1p fall_delay=1p)
aq2 rawd2 div_digital nul nul q2 q2_n p_reg
aq1 rawd1 div_digital nul nul q1 q1_n p_reg
aq0 rawd0 div_digital nul nul q0 q0_n p_reg
.model p_reg d_dff(clk_delay={4*tclk} set_delay=1p reset_delay=1p ic=0)
anul nul zero_digital
.model zero_digital d_pulldown(load=1e-15)

* Drive p through kit inverters with real edges
adac [q2_n q1_n q0_n] [pn2 pn1 pn0] p_dac
.model p_dac dac_bridge(out_low=0 out_high={vdd} t_rise={tedge} t_fall={tedge})
Xp2p p2 pn2 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xp2n p2 pn2 0 0 sg13_lv_nmos w=0.5u l=0.13u
Xp1p p1 pn1 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xp1n p1 pn1 0 0 sg13_lv_nmos w=0.5u l=0.13u
Xp0p p0 pn0 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xp0n p0 pn0 0 0 sg13_lv_nmos w=0.5u l=0.13u

.options method=trap

.control
set num_threads=1

foreach fc 2e9 2.4e9
  let f = $fc
  let tc = 1/f
  let ts = tc/50
  let tstop = 240*tc
  let fastv = 0
  if f gt 2.2e9
    let tstop = 98*tc
    let fastv = 1
  end
  echo "mmd: clock $fc Hz, fast schedule $&fastv"
  alterparam fclk = $fc
  alterparam fast = $&fastv
  reset
  tran $&ts $&tstop 0 $&ts uic

  * Find the supply level and threshold
  meas tran vdd_level avg v(vdd) from=$&tc to=$&tstop > /dev/null
  let vth = vdd_level/2

  * Measure the clock period at the pin
  let tfirst = -1
  let tlast = -1
  meas tran tfirst when v(clk)=$&vth rise=10 > /dev/null
  meas tran tlast when v(clk)=$&vth rise=80 > /dev/null
  let tper = (tlast - tfirst)/70
  if tfirst lt 0 or tlast lt 0
    let tper = tc
    echo "mmd: clock edges not found"
  end

  * Count div_clk rises first so that no measure runs past the last one
  * Round each count, because a mean times a length can fall just short of the whole number.
  let above = v(div_clk) gt vth
  let npoints = length(above)
  let nlast = npoints - 1
  let nprev = npoints - 2
  let steps = above[1,$&nlast] - above[0,$&nprev]
  let nup = floor(mean(steps gt 0)*length(steps) + 0.5)
  if nup gt 64
    let nup = 64
  end

  * Collect div_clk rises and the p loaded at each
  let rises = vector(64)*0
  let loads = vector(64)*0
  let nrise = 0
  let k = 1
  dowhile k le nup
    let tr = -1
    meas tran tr when v(div_clk)=$&vth rise=$&k > /dev/null
    let b2 = -1
    let b1 = -1
    let b0 = -1
    meas tran b2 find v(p2) at=$&tr > /dev/null
    meas tran b1 find v(p1) at=$&tr > /dev/null
    meas tran b0 find v(p0) at=$&tr > /dev/null
    let rises[nrise] = tr
    let loads[nrise] = 4*(b2 gt vth) + 2*(b1 gt vth) + (b0 gt vth)
    if tr lt 0 or b2 lt 0 or b1 lt 0 or b0 lt 0
      let loads[nrise] = -1
    end
    let nrise = nrise + 1
    let k = k + 1
  end
  echo "mmd: $&nrise div_clk rises"

  * Check every cycle against its ratio
  * Skip start-up cycles before the first load of p
  let nerr = 0
  let nbroken = 0
  let nchecked = 0
  let started = 0
  let seen = vector(16)*0
  let j = 1
  dowhile j lt nrise - 1
    let len = (rises[j+1] - rises[j])/tper
    let want = 8 + loads[j]
    let before = 8 + loads[j-1]
    let bad = abs(len - want) gt 0.25
    if loads[j] lt 0
      let bad = 1
    end
    if loads[j] ne loads[j-1]
      let started = 1
      let nbroken = nbroken + (bad and (abs(len - before) gt 0.25))
    else
      if started gt 0
        let nchecked = nchecked + 1
        let nerr = nerr + bad
        let seen[want] = 1
      end
    end
    let j = j + 1
  end

  * Fail a run that found too few cycles
  let nneeded = 10
  if fastv gt 0
    let nneeded = 4
  end
  if nchecked lt nneeded
    let nerr = nerr + 100
  end

  * Check every qnc_clk pulse from the first change of p against four clk periods
  * Count the edges first, as for div_clk, then collect them.
  let qpoints = length(v(qnc_clk))
  let qlast = qpoints - 1
  let qprev = qpoints - 2
  let qabove = v(qnc_clk) gt vth
  let qsteps = qabove[1,$&qlast] - qabove[0,$&qprev]
  let nqup = floor(mean(qsteps gt 0)*length(qsteps) + 0.5)
  let nqdown = floor(mean(qsteps lt 0)*length(qsteps) + 0.5)
  if nqup gt 64
    let nqup = 64
  end
  if nqdown gt 64
    let nqdown = 64
  end
  let qrises = vector(64)*0 - 1
  let qfalls = vector(64)*0 - 1
  let k = 1
  dowhile k le nqup
    let qr = -1
    meas tran qr when v(qnc_clk)=$&vth rise=$&k > /dev/null
    let qrises[k-1] = qr
    let k = k + 1
  end
  let k = 1
  dowhile k le nqdown
    let qf = -1
    meas tran qf when v(qnc_clk)=$&vth fall=$&k > /dev/null
    let qfalls[k-1] = qf
    let k = k + 1
  end

  * Start at the first change of p, where the count check starts
  let jfirst = nrise
  let j = nrise - 1
  dowhile j gt 0
    if loads[j] ne loads[j-1]
      let jfirst = j
    end
    let j = j - 1
  end

  * Pair each div_clk rise with the qnc_clk rise within half a period and the next fall
  * A pulse that is missing near its div_clk rise counts as zero high time, and one with no fall before
  * the run ends as high until the end.
  let qworst = 0
  let qworst_by_ratio = vector(16)*0
  let qseen = vector(16)*0
  let qdelay_sum = 0
  let nqnc = 0
  let nfound = 0
  let j = jfirst
  dowhile j lt nrise - 1
    let want = 8 + loads[j]
    let qstart = -1
    let m = 0
    dowhile m lt nqup
      if qstart lt 0 and abs(qrises[m] - rises[j]) lt tper/2
        let qstart = qrises[m]
      end
      let m = m + 1
    end
    let qhigh = 0
    if qstart ge 0
      let qend = tstop
      let m = nqdown - 1
      dowhile m ge 0
        if qfalls[m] gt qstart
          let qend = qfalls[m]
        end
        let m = m - 1
      end
      let qhigh = qend - qstart
      let qdelay_sum = qdelay_sum + qstart - rises[j]
      let nfound = nfound + 1
    end
    let qerr = 1e12*abs(qhigh - 4*tper)
    if qerr gt qworst
      let qworst = qerr
    end
    if qerr gt qworst_by_ratio[want]
      let qworst_by_ratio[want] = qerr
    end
    let qseen[want] = 1
    let nqnc = nqnc + 1
    let j = j + 1
  end
  let qmissed = floor(mean(seen gt qseen)*length(seen) + 0.5)

  * Print the figures at 2 GHz and a summary at 2.4 GHz
  let ratio = 8
  dowhile ratio lt 16
    if qseen[ratio] gt 0
      let qratio = qworst_by_ratio[ratio]
      echo "mmd: qnc_clk at $fc Hz and N = $&ratio, worst width error $&qratio ps"
    end
    let ratio = ratio + 1
  end
  if f lt 2.2e9
    echo "qnc_width_error_ps = $&qworst"
    if nfound gt 0
      let qdelay = 1e12*qdelay_sum/nfound
      echo "qnc_delay_ps = $&qdelay"
    else
      echo "mmd: no qnc_clk pulse found"
    end
    if qmissed eq 0
      echo "qnc_pulses_checked = $&nqnc"
    else
      echo "mmd: qnc_clk check misses $&qmissed ratios that the count check visits"
    end
  else
    echo "mmd: $&nqnc qnc_clk pulses at 2.4 GHz, worst width error $&qworst ps"
  end

  if fastv eq 0
    * Average the delay from clk rise to div_clk rise
    let dsum = 0
    let j = 1
    dowhile j lt nrise
      let ph = (rises[j] - tfirst)/tper
      let dsum = dsum + (ph - floor(ph))*tper
      let j = j + 1
    end
    let delay = 1e12*dsum/(nrise - 1)

    * Measure supply power and clk pin charge over whole cycles
    let t0 = tfirst
    let t1 = tfirst + 200*tper
    meas tran iblock avg i(vblock) from=$&t0 to=$&t1 > /dev/null
    let iclk = abs(i(vclk_meter))
    meas tran qclk integ iclk from=$&t0 to=$&t1 > /dev/null
    let power = -1e3*iblock*vdd_level
    let cin = 1e15*qclk/(2*200*vdd_level)
    let nratio = floor(mean(seen)*length(seen) + 0.5)

    echo "count_errors = $&nerr"
    echo "broken_cycles = $&nbroken"
    echo "cycles_checked = $&nchecked"
    echo "ratios_checked = $&nratio"
    echo "delay_ps = $&delay"
    echo "power_mw = $&power"
    echo "cin_clk_ff = $&cin"
  else
    let ok = nerr eq 0
    echo "mmd: $&nchecked cycles checked at 2.4 GHz, $&nerr wrong"
    echo "fmax_ok = $&ok"
  end
end

* Read the run's CPU time from the process's own accounting (USER_HZ ticks in /proc)
set cpu_ticks = ( `cut -d ' ' -f 14-15 /proc/\$\$/stat` )
let cpu_seconds = ($cpu_ticks[1] + $cpu_ticks[2]) / 100
echo cpu_s = $&cpu_seconds
.endc
.end
