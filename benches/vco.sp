* LC oscillator bands, fine tuning and local tuning gain

* Power the oscillator
Vdd vdd 0 {vdd}

* Drive the tune input through the filter's last stage
Vtune tune_src 0 dc 0.30
Rtune tune_src vtune 1k
Ctune vtune 0 2p

* Drive the band code as logic would
Vband2 band2_src 0 dc 0
Vband1 band1_src 0 dc 0
Vband0 band0_src 0 dc 0
Rband2 band2_src band2 1k
Rband1 band1_src band1 1k
Rband0 band0_src band0 1k

* Sink 50 uA from ib as the bias block does
Vref ref_supply 0 {vdd}
Iref ref_supply ref 50u
Xref ref ref 0 0 sg13_lv_nmos w=4u l=0.5u
Vib ib ib_sink 0
Xsink ib_sink ref 0 0 sg13_lv_nmos w=4u l=0.5u

Xdut vdd 0 tank_p tank_n vtune band2 band1 band0 ib vco

* Load the tank with the divider on its own supply and bias
Vdiv vdd_div 0 {vdd}
Idiv vdd_div ib_div 50u
Xdiv vdd_div 0 tank_p tank_n i_p i_n q_p q_n ib_div div2_cml

* Load each divider output with the buffer's input
* A cmim stands for the buffer on i_p and i_n too, because the divider's input
* measures within 0.1 fF of the buffered one at every corner, and the buffer holds
* more than twice the divider's transistors.
Xload_i_p i_p 0 cap_cmim w=2.9u l=2.9u
Xload_i_n i_n 0 cap_cmim w=2.9u l=2.9u
Xload_q_p q_p 0 cap_cmim w=2.9u l=2.9u
Xload_q_n q_n 0 cap_cmim w=2.9u l=2.9u

* Pass the sweep's tune point count to the control section
.param tune_points=7
Vpoints points 0 {tune_points}
Rpoints points 0 1k

* Kick the tank from its zero crossing to its peak
* Every run starts with the tank differential at zero, because .ic cannot set the
* coil current and a start at the peak would leave the coil with the DC current of
* the forced voltage across it. The 20 ps kick charges the tank to the peak, and the
* capacitively coupled nodes follow it as they do in the running cycle.
.param kick=50m
Ikick tank_n tank_p pwl(0 0 5p {kick} 15p {kick} 20p 0)

* Start every run from the state that the run before left
* The nodes are those that hold their charge for more than a cycle, taken at the
* last rising zero crossing of the run before. Each coupled node's mean is moved to
* its own DC level, because a new point shifts it and its bias network takes
* 12 to 19 ns to restore it.
.param st0=0.5 st1=0.5 st2=1.0 st3=0 st4=0 st5=0.1 st6=0.1 st7=0.1 st8=0.3
.param st9=0 st10=0 st11=0 st12=0 st13=0 st14=0 st15=0.8
.param st16=1.1 st17=0.8 st18=1.1 st19=0.8 st20=0.5 st21=0.5
.ic v(tank_p)={st0} v(tank_n)={st1} v(xdut.tail)={st2}
.ic v(xdut.gate_low_p)={st3} v(xdut.gate_low_n)={st4} v(xdut.gate_high_p)={st5}
.ic v(xdut.gate_high_n)={st6} v(xdut.gate_tap)={st7} v(vtune)={st8}
.ic v(xdut.bank0_p)={st9} v(xdut.bank0_n)={st10} v(xdut.bank1_p)={st11}
.ic v(xdut.bank1_n)={st12} v(xdut.bank2_p)={st13} v(xdut.bank2_n)={st14}
.ic v(xdut.tail_gate)={st15}
.ic v(i_p)={st16} v(i_n)={st17} v(q_p)={st18} v(q_n)={st19}
.ic v(xdiv.ck_p)={st20} v(xdiv.ck_n)={st21}

.options method=trap
.control
set num_threads=1

* Read the tune point count
let tune_count = 7
op
let const.tune_count = v(points)
destroy all
setplot const

* Tune points and the band order
* Adjacent bands in Gray order differ in one bank bit, so a band starts from the
* state of the band before at the same tune point. Odd tune points run the order
* backwards, so each tune point starts in the band where the one before ended.
* The rows read seven points about 95 mV apart. Twelve points 50 mV apart
* (tune_points=12) serve the tuning plot alone, and the post script gives no
* figures for them.
let tunes = vector(7)
let tunes[0] = 0.30
let tunes[1] = 0.39
let tunes[2] = 0.48
let tunes[3] = 0.57
let tunes[4] = 0.665
let tunes[5] = 0.76
let tunes[6] = 0.85
if tune_count = 12
  let tunes = 0.30 + 0.05 * vector(12)
end
let point_count = 8 * length(tunes)
let tune_count = length(tunes)
let gray = vector(8)
let gray[0] = 0
let gray[1] = 1
let gray[2] = 3
let gray[3] = 2
let gray[4] = 6
let gray[5] = 7
let gray[6] = 5
let gray[7] = 4

* Results, one row a point, in band and tune order
let point_band = vector(point_count) * 0
let point_tune = vector(point_count) * 0
let f_early = vector(point_count) * 0
let f_late = vector(point_count) * 0
let amplitude = vector(point_count) * 0
let common = vector(point_count) * 0
let tail_current = vector(point_count) * 0
let tail_margin = vector(point_count) * 0
let tail_margin_least = vector(point_count) * 0
let tries = vector(point_count) * 0

* Running state at the zero crossing and at the peak, the nodes' means and their DC levels
let crossing_state = vector(22) * 0
let rest = vector(22) * 0
let level = vector(22) * 0
let target = vector(22) * 0
let early_level = vector(22) * 0
let handoff = vector(22) * 0
let open_crossing = vector(6) * 0
let closed_crossing = vector(6) * 0
let have_open = vector(3) * 0
let have_closed = vector(3) * 0
let bits = vector(3) * 0
let new_bits = vector(3) * 0
let supply = 0
let idle = 0
let gate_rest = 0
let rest_margin = 0
let margin_now = 0
let margin_least_now = 0
let vd_peak = 1
let first_peak = 1
let period = 250p
let failures = 0

* Timing of the runs
let skip = 1n
let window = 1.2n
let measure_stop = 3.4n
let probe_stop = 0.95n
let settle_stop = 3n
let settle_tolerance = 0.28e6
let retries = 3
let first_runs = 3

* Read the supply, the rest state and the tail gate's own DC level
op
let const.supply = v(vdd)
let const.gate_rest = v(xdut.tail_gate)
let const.rest_margin = @n.xdut.xtail.nsg13_lv_pmos[vsat]
let k = 0
foreach node tank_p tank_n xdut.tail xdut.gate_low_p xdut.gate_low_n xdut.gate_high_p xdut.gate_high_n xdut.gate_tap vtune xdut.bank0_p xdut.bank0_n xdut.bank1_p xdut.bank1_n xdut.bank2_p xdut.bank2_n xdut.tail_gate i_p i_n q_p q_n xdiv.ck_p xdiv.ck_n
  let const.rest[k] = v($node)
  let k = k + 1
end
destroy all

* Start the divider's latches off balance
* At rest both latches sit at their balance point, which a symmetric tank never
* leaves, so the first run and every restart give them a state of their own.
let const.rest[16] = const.rest[16] + 0.15
let const.rest[17] = const.rest[17] - 0.15
let const.rest[18] = const.rest[18] + 0.15
let const.rest[19] = const.rest[19] - 0.15

* Read the supply current with the tail off
* The high section's gate divider draws about 0.18 mA, which is not tail current.
alter Iref dc = 0
op
let const.idle = -i(Vdd)
destroy all
alter Iref dc = 50u

* Visit every point
* A run settles (mode 2), probes (mode 1) or measures (mode 0). The first point
* settles, every new point probes first, and a measuring run whose windows disagree
* is repeated from its own end.
let crossing_state = rest
let visit = 0
let mode = 2
let attempt = 0
let last_tune = const.tunes[0]
while visit < point_count
  let p = floor(visit / 8)
  let slot = visit - 8 * p
  if p - 2 * floor(p / 2) > 0
    let slot = 7 - slot
  end
  let band = const.gray[slot]
  let tune = const.tunes[p]
  let const.new_bits[2] = floor(band / 4)
  let const.new_bits[1] = floor((band - 4 * const.new_bits[2]) / 2)
  let const.new_bits[0] = band - 4 * const.new_bits[2] - 2 * const.new_bits[1]
  let same_point = (tune eq last_tune) * (const.new_bits[0] eq const.bits[0]) * (const.new_bits[1] eq const.bits[1]) * (const.new_bits[2] eq const.bits[2])

  * Step vtune with its ripple and probe the new point first
  if tune ne last_tune
    let const.crossing_state[8] = const.crossing_state[8] + tune - last_tune
    let mode = 1
  end

  * Give a toggled bank bit the nodes of a bit in the same state, and probe first
  let bit = 0
  while bit < 3
    if const.new_bits[bit] ne const.bits[bit]
      let found = 0
      let other = 0
      while other < 3
        if (other ne bit) * (const.bits[other] eq const.new_bits[bit]) * (found eq 0)
          let side = 0
          while side < 2
            let const.crossing_state[9 + 2 * bit + side] = const.crossing_state[9 + 2 * other + side]
            let side = side + 1
          end
          let found = 1
        end
        let other = other + 1
      end
      let side = 0
      while side < 2
        if (found eq 0) * (const.new_bits[bit] eq 1) * (const.have_open[bit] eq 1)
          let const.crossing_state[9 + 2 * bit + side] = const.open_crossing[2 * bit + side]
        end
        if (found eq 0) * (const.new_bits[bit] eq 0) * (const.have_closed[bit] eq 1)
          let const.crossing_state[9 + 2 * bit + side] = const.closed_crossing[2 * bit + side]
        end
        let side = side + 1
      end
      if mode eq 0
        let mode = 1
      end
    end
    let bit = bit + 1
  end

  * Hand the state over to this run
  let k = 0
  while k < 22
    let value = const.crossing_state[k] - const.handoff[k]
    alterparam st$&k=$&value
    let k = k + 1
  end
  let charge = const.vd_peak * const.period ^ 2 / (4 * pi ^ 2 * 1.5n)
  let kick_amps = charge / 15p
  alterparam kick=$&kick_amps
  reset

  * Keep the tail's distance from saturation, Vsd less Vsd,sat as the model gives it
  * A reset after alterparam loads the circuit again and forgets earlier saves.
  save all @n.xdut.xtail.nsg13_lv_pmos[vsat]
  let level2 = const.new_bits[2] * const.supply
  let level1 = const.new_bits[1] * const.supply
  let level0 = const.new_bits[0] * const.supply
  alter Vband2 dc = level2
  alter Vband1 dc = level1
  alter Vband0 dc = level0
  alter Vtune dc = tune
  let stop = const.measure_stop
  if mode = 1
    let stop = const.probe_stop
  end
  if mode = 2
    let stop = const.settle_stop
  end
  tran 5p $&stop 0 5p

  * Average the tail's margin over the late window before the time grid is evened out
  let n = length(time)
  let step = time[1, n - 1] - time[0, n - 2]
  let tail_sat = @n.xdut.xtail.nsg13_lv_pmos[vsat]
  let margin_mid = (tail_sat[1, n - 1] + tail_sat[0, n - 2]) / 2
  let in_window = (time[0, n - 2] ge const.skip + const.window) * (time[1, n - 1] le const.skip + 2 * const.window)
  let const.margin_now = -1
  let const.margin_least_now = -1
  if mean(in_window) > 0
    let const.margin_now = mean(in_window * step * margin_mid) / mean(in_window * step)
    let const.margin_least_now = vecmin(in_window * margin_mid + (1 - in_window) * 10)
  end
  linearize v(tank_p) v(tank_n) v(xdut.tail) v(xdut.gate_low_p) v(xdut.gate_low_n) v(xdut.gate_high_p) v(xdut.gate_high_n) v(xdut.gate_tap) v(vtune) v(xdut.bank0_p) v(xdut.bank0_n) v(xdut.bank1_p) v(xdut.bank1_n) v(xdut.bank2_p) v(xdut.bank2_n) v(xdut.tail_gate) v(i_p) v(i_n) v(q_p) v(q_n) v(xdiv.ck_p) v(xdiv.ck_n) i(Vdd) i(Vib)
  let last_tune = tune
  let bit = 0
  while bit < 3
    let const.bits[bit] = const.new_bits[bit]
    let bit = bit + 1
  end

  * Find rising zero crossings
  let vd = v(tank_p) - v(tank_n)
  let n = length(vd)
  let before = vd[0, n - 2]
  let after = vd[1, n - 1]
  let rise = (before lt 0) * (after ge 0)
  let share = -before / (after - before + (1 - rise))
  let crossing = time[0, n - 2] + 5p * share
  let count = mean(rise) * (n - 1)
  let settled = 0

  if count lt 3
    * Restart a point that did not oscillate from rest, and give it up after the retries
    echo point $&visit of $&point_count: band $&band at $&tune V did not oscillate
    if attempt ge const.retries
      let const.failures = const.failures + 1
      let row = tune_count * band + p
      let const.point_band[row] = band
      let const.point_tune[row] = tune
      let const.tries[row] = attempt + 1
      let visit = visit + 1
      let attempt = 0
    else
      let attempt = attempt + 1
    end
    let const.crossing_state = const.rest
    let mode = 2
  else
    * Take the state at the last crossing and at the peak before it, and the means
    let last = vecmax(rise * crossing)
    let earliest = vecmin(rise * crossing + (1 - rise))
    let const.period = (last - earliest) / (count - 1)
    let start_at = vecmax(rise * crossing * (crossing le last - 1.5 * const.period))
    let before_last = vecmax(rise * crossing * (crossing le last - 0.5 * const.period))
    let at_last = rise * (crossing ge last)
    let cycles = (time ge start_at) * (time lt last)
    let last_cycle = (time ge before_last) * (time lt last)
    let early_from = vecmin(rise * crossing + (1 - rise * (crossing gt earliest + 0.5 * const.period)))
    let early_to = vecmin(rise * crossing + (1 - rise * (crossing gt early_from + 2.5 * const.period)))
    let first_cycles = (time ge early_from) * (time lt early_to)
    let top = vecmax(last_cycle * vd)
    let at_top = last_cycle * (vd ge top)
    let k = 0
    foreach node tank_p tank_n xdut.tail xdut.gate_low_p xdut.gate_low_n xdut.gate_high_p xdut.gate_high_n xdut.gate_tap vtune xdut.bank0_p xdut.bank0_n xdut.bank1_p xdut.bank1_n xdut.bank2_p xdut.bank2_n xdut.tail_gate i_p i_n q_p q_n xdiv.ck_p xdiv.ck_n
      let x = v($node)
      let x_at = x[0, n - 2] + share * (x[1, n - 1] - x[0, n - 2])
      let const.crossing_state[k] = mean(at_last * x_at) * (n - 1)
      let const.level[k] = mean(cycles * x) / mean(cycles)
      let const.early_level[k] = mean(first_cycles * x) / mean(first_cycles)
      let k = k + 1
    end
    let natural_peak = top

    * Read the two windows of a measuring run
    if mode = 0
      let first_window = rise * (crossing ge const.skip) * (crossing lt const.skip + const.window)
      let second_window = rise * (crossing ge const.skip + const.window) * (crossing lt const.skip + 2 * const.window)
      let count_early = mean(first_window) * length(first_window)
      let count_late = mean(second_window) * length(second_window)
      let frequency_early = (count_early - 1) / (vecmax(first_window * crossing) - vecmin(first_window * crossing + (1 - first_window)))
      let frequency_late = (count_late - 1) / (vecmax(second_window * crossing) - vecmin(second_window * crossing + (1 - second_window)))
      * Measure the first point three times, because its first run has learned no handover offsets
      let needed = (visit eq 0) * (const.first_runs - 1)
      if (abs(frequency_late - frequency_early) le const.settle_tolerance) * (attempt ge needed) + (attempt ge const.retries + needed)
        let settled = 1
      end
    end

    * Record a settled point
    if settled = 1
      let row = tune_count * band + p
      let const.point_band[row] = band
      let const.point_tune[row] = tune
      let const.f_early[row] = frequency_early
      let const.f_late[row] = frequency_late
      let in_late = (time ge const.skip + const.window) * (time lt const.skip + 2 * const.window)
      let high = vecmax(in_late * v(tank_p))
      let low = -vecmax(-in_late * v(tank_p) - (1 - in_late) * 10)
      let const.amplitude[row] = (high - low) / 2
      let const.common[row] = (high + low) / 2
      let const.tail_current[row] = -mean(in_late * (i(Vdd) + i(Vib))) / mean(in_late) - const.idle
      let const.tail_margin[row] = const.margin_now
      let const.tail_margin_least[row] = const.margin_least_now
      let const.tries[row] = attempt + 1
      let f_now = frequency_late / 1e9
      let s_now = abs(frequency_late - frequency_early) / 1e6
      let tries_now = attempt + 1
      echo point $&visit of $&point_count: band $&band at $&tune V runs at $&f_now GHz, windows $&s_now MHz apart after $&tries_now runs
    end

    * Move the coupled nodes' means to their DC levels, and learn the handover's offset
    * A handover leaves the coupled nodes' first cycles a few millivolts off, because
    * the devices' inner nodes and the coil current are not handed over. A measuring
    * run at its own point shows the offset, and later runs start that much off.
    * Gates sit at their bias, bank nodes at their band input and vtune at its
    * source. The tail gate keeps its operating point, because its filter holds it
    * for microseconds and a start would leave it where the first swing pushed it.
    * The divider's clock gates sit at their own bias, and its outputs are handed
    * over as they are.
    let const.target[3] = 0
    let const.target[4] = 0
    let const.target[5] = const.level[7]
    let const.target[6] = const.level[7]
    let const.target[8] = tune
    let const.target[9] = const.new_bits[0] * const.supply
    let const.target[10] = const.new_bits[0] * const.supply
    let const.target[11] = const.new_bits[1] * const.supply
    let const.target[12] = const.new_bits[1] * const.supply
    let const.target[13] = const.new_bits[2] * const.supply
    let const.target[14] = const.new_bits[2] * const.supply
    let const.target[15] = const.gate_rest
    let const.target[20] = const.rest[20]
    let const.target[21] = const.rest[21]
    let k = 3
    while k < 22
      if (k ne 7) * ((k lt 16) + (k gt 19))
        let const.crossing_state[k] = const.crossing_state[k] + const.target[k] - const.level[k]
        if (same_point eq 1) * (mode eq 0)
          let const.handoff[k] = const.handoff[k] + const.early_level[k] - const.target[k]
          if abs(const.handoff[k]) > 0.02
            let const.handoff[k] = 0
          end
        end
      end
      let k = k + 1
    end

    * Keep each bank bit's nodes as a template for a later toggle
    let bit = 0
    while bit < 3
      let side = 0
      while side < 2
        if const.new_bits[bit] = 1
          let const.open_crossing[2 * bit + side] = const.crossing_state[9 + 2 * bit + side]
          let const.have_open[bit] = 1
        else
          let const.closed_crossing[2 * bit + side] = const.crossing_state[9 + 2 * bit + side]
          let const.have_closed[bit] = 1
        end
        let side = side + 1
      end
      let bit = bit + 1
    end

    let const.vd_peak = natural_peak

    * Choose the next run
    if mode = 0
      if settled = 1
        let visit = visit + 1
        let attempt = 0
      else
        let attempt = attempt + 1
      end
    else
      let mode = mode - 1
    end
  end
  destroy all
end
setplot const

* Print the tail's margin at rest, which the start-up bench sees
let rest_margin_mv = rest_margin * 1e3
echo "tail_rest_margin_mv = $&rest_margin_mv"

* Print each band's tuning and write the points for the post script
let row = 0
while row < point_count
  let band_now = point_band[row]
  let v_now = point_tune[row]
  let f_now = f_late[row] / 1e9
  let a_now = amplitude[row]
  let s_now = abs(f_late[row] - f_early[row]) / 1e6
  echo band $&band_now at $&v_now V runs at $&f_now GHz with $&a_now V peak, settled to $&s_now MHz
  let row = row + 1
end
set wr_singlescale
set wr_vecnames
setplot new
let index_row = vector(const.point_count)
let band_code = const.point_band
let tune_v = const.point_tune
let early_hz = const.f_early
let late_hz = const.f_late
let amplitude_v = const.amplitude
let common_v = const.common
let tail_a = const.tail_current
let tail_margin_v = const.tail_margin
let tail_least_v = const.tail_margin_least
let runs = const.tries
setscale index_row
wrdata vco_points.txt band_code tune_v early_hz late_hz amplitude_v common_v tail_a tail_margin_v tail_least_v runs

* Read the run's CPU time from the process's own accounting (USER_HZ ticks in /proc)
set cpu_ticks = ( `cut -d ' ' -f 14-15 /proc/\$\$/stat` )
let cpu_seconds = ($cpu_ticks[1] + $cpu_ticks[2]) / 100
echo cpu_s = $&cpu_seconds
.endc
.end
