* LC oscillator bands, fine tuning and local tuning gain

* Power the oscillator
Vdd vdd 0 {vdd}

* Step the tune input through the filter's last stage
* Each band holds 0.30 V for start_time and then steps through the other six
* tune points, one every 25 ns.
.param start_time=100n
Vtune tune_src 0 pwl(0 0.30 {start_time} 0.30 {start_time+0.1n} 0.39 {start_time+25n} 0.39 {start_time+25.1n} 0.48
+ {start_time+50n} 0.48 {start_time+50.1n} 0.57 {start_time+75n} 0.57 {start_time+75.1n} 0.665
+ {start_time+100n} 0.665 {start_time+100.1n} 0.76 {start_time+125n} 0.76 {start_time+125.1n} 0.85)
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

* Load each tank node with the divider's 40 fF budget
Xloadp 0 tank_p 0 0 sg13_lv_nmos w=30u l=0.13u ng=6
Xloadn 0 tank_n 0 0 sg13_lv_nmos w=30u l=0.13u ng=6

* Kick the tank for start-up
Ikick tank_p tank_n pulse(0 1m 0 10p 10p 50p 1)

* Start every band from the running bias of the band before
* The tail gate, the tail node and the tank common mode move by 10 to 70 mV
* once the tank swings, and the tail gate settles with a time constant near
* 20 ns. Starting from the last band's running values shortens the start to
* 40 ns. The first band starts from the operating point and holds 100 ns.
.param ib_start=0.8 tail_start=1.0 common_start=0.5
.ic v(ib)={ib_start} v(xdut.tail)={tail_start} v(tank_p)={common_start} v(tank_n)={common_start}

.options method=trap
.control
set num_threads=1
let tunes = vector(7)
let tunes[0] = 0.30
let tunes[1] = 0.39
let tunes[2] = 0.48
let tunes[3] = 0.57
let tunes[4] = 0.665
let tunes[5] = 0.76
let tunes[6] = 0.85
let freq = vector(56) * 0
let amp = vector(56) * 0
let cm = vector(56) * 0
let tail = vector(56) * 0
let settle = vector(56) * 0
let fails = 0
let band = 0
let supply = 0
let idle = 0
let start = 100e-9
let dwell = 25e-9

* Read the corner's supply and the bias at rest
op
let const.supply = v(vdd)
let ib_rest = v(ib)
let tail_rest = v(xdut.tail)
let common_rest = v(tank_p)
alterparam ib_start=$&ib_rest
alterparam tail_start=$&tail_rest
alterparam common_start=$&common_rest
destroy all

* Read the supply current with the tail off
* The high section's gate divider draws about 0.18 mA, which is not tail current.
alter Iref dc = 0
op
let const.idle = -i(Vdd)
destroy all

* Step every band through the seven tune points
while const.band < 8
  reset
  let bit2 = floor(const.band / 4)
  let bit1 = floor((const.band - 4 * bit2) / 2)
  let bit0 = const.band - 4 * bit2 - 2 * bit1
  alter Vband2 dc = bit2 * const.supply
  alter Vband1 dc = bit1 * const.supply
  alter Vband0 dc = bit0 * const.supply
  let stop = const.start + 6 * const.dwell
  tran 5p $&stop 0 5p
  linearize v(tank_p) v(tank_n) v(ib) v(xdut.tail) i(Vdd) i(Vib)

  * Find rising zero crossings
  let vd = v(tank_p) - v(tank_n)
  let n = length(vd)
  let before = vd[0, n - 2]
  let after = vd[1, n - 1]
  let tb = time[0, n - 2]
  let rise = (before lt 0) * (after ge 0)
  let tc = tb + 5p * (-before) / (after - before + (1 - rise))

  * Read each point from the last two 2 ns of its step
  let point = 0
  while point < 7
    let index = 7 * const.band + point
    let finish = const.start + point * const.dwell
    let early = rise * (tc ge finish - 4n) * (tc lt finish - 2n)
    let late = rise * (tc ge finish - 2n) * (tc lt finish)
    let count_early = mean(early) * length(early)
    let count_late = mean(late) * length(late)
    if (count_early gt 4) * (count_late gt 4)
      let f_early = (count_early - 1) / (vecmax(early * tc) - vecmin(early * tc + (1 - early)))
      let f_late = (count_late - 1) / (vecmax(late * tc) - vecmin(late * tc + (1 - late)))
      let const.freq[index] = f_late
      let const.settle[index] = abs(f_late - f_early)
    else
      let const.fails = const.fails + 1
    end
    let window = (time ge finish - 2n) * (time lt finish)
    let top = vecmax(window * v(tank_p))
    let bottom = -vecmax(-window * v(tank_p) - (1 - window) * 10)
    let const.amp[index] = (top - bottom) / 2
    let const.cm[index] = (top + bottom) / 2
    let const.tail[index] = -mean(window * (i(Vdd) + i(Vib))) / mean(window) - const.idle
    let f_now = const.freq[index] / 1e9
    let v_now = const.tunes[point]
    let a_now = const.amp[index]
    let s_now = const.settle[index] / 1e6
    let band_now = const.band
    echo band $&band_now at $&v_now V runs at $&f_now GHz with $&a_now V peak, settled to $&s_now MHz
    let point = point + 1
  end

  * Start the next band from this band's running bias at 0.30 V
  let window = (time ge const.start - 2n) * (time lt const.start)
  let ib_run = mean(window * v(ib)) / mean(window)
  let tail_run = mean(window * v(xdut.tail)) / mean(window)
  let common_run = mean(window * (v(tank_p) + v(tank_n))) / mean(window) / 2
  alterparam ib_start=$&ib_run
  alterparam tail_start=$&tail_run
  alterparam common_start=$&common_run
  alterparam start_time=40n
  let const.start = 40e-9
  destroy all
  let const.band = const.band + 1
end
setplot const
let fails = fails + mean(freq eq 0) * length(freq)

* Find the band edges and the local slopes
let fmin = vector(8)
let fmax = vector(8)
let mid = vector(8)
let mean = vector(8)
let slope = vector(48)
let spread = vector(8)
let b = 0
while b < 8
  let fmax[b] = freq[7 * b]
  let mid[b] = freq[7 * b + 3]
  let fmin[b] = freq[7 * b + 6]
  let mean[b] = (fmax[b] - fmin[b]) / 0.55
  let worst = 0
  let p = 0
  while p < 6
    let k = (freq[7 * b + p] - freq[7 * b + p + 1]) / (tunes[p + 1] - tunes[p])
    let slope[6 * b + p] = k
    if abs(k / mean[b] - 1) > worst
      let worst = abs(k / mean[b] - 1)
    end
    let p = p + 1
  end
  let spread[b] = worst
  let b = b + 1
end
let fine = (fmax - fmin) / ((fmax + fmin) / 2) * 100
let overlap = (fmax[0, 6] - fmin[1, 7]) / 1e6
let steps = (freq[7, 55] / freq[0, 48] - 1) * 100
let below = (fmax / mid - 1) * 100
let above = (1 - fmin / mid) * 100

* Print figures unless a run failed to oscillate or to settle
if fails > 0
  echo $&fails points did not oscillate, no figures
else
  let settle_max_mhz = vecmax(settle) / 1e6
  if settle_max_mhz > 1
    echo a point was still moving by $&settle_max_mhz MHz, no figures
  else
    let f_low_ghz = fmin[0] / 1e9
    let f_high_ghz = fmax[7] / 1e9
    let overlap_min_mhz = vecmin(overlap)
    let step_max_pct = vecmax(steps)
    let fine_min_pct = vecmin(fine)
    let kvco_min_mhz_v = vecmin(slope) / 1e6
    let kvco_max_mhz_v = vecmax(slope) / 1e6
    let kvco_spread_pct = vecmax(spread) * 100
    let room_below_pct = vecmin(below)
    let room_above_pct = vecmin(above)
    let margin_low_mhz = 3863 - fmin[0] / 1e6
    let margin_high_mhz = fmax[7] / 1e6 - 4101
    let tail_ma = vecmax(tail) * 1e3
    let amp_min_v = vecmin(amp)
    let amp_max_v = vecmax(amp)
    let cm_min_v = vecmin(cm)
    let cm_max_v = vecmax(cm)
    echo "f_low_ghz = $&f_low_ghz"
    echo "f_high_ghz = $&f_high_ghz"
    echo "overlap_min_mhz = $&overlap_min_mhz"
    echo "step_max_pct = $&step_max_pct"
    echo "fine_min_pct = $&fine_min_pct"
    echo "kvco_min_mhz_v = $&kvco_min_mhz_v"
    echo "kvco_max_mhz_v = $&kvco_max_mhz_v"
    echo "kvco_spread_pct = $&kvco_spread_pct"
    echo "room_below_pct = $&room_below_pct"
    echo "room_above_pct = $&room_above_pct"
    echo "margin_low_mhz = $&margin_low_mhz"
    echo "margin_high_mhz = $&margin_high_mhz"
    echo "tail_ma = $&tail_ma"
    echo "amp_min_v = $&amp_min_v"
    echo "amp_max_v = $&amp_max_v"
    echo "cm_min_v = $&cm_min_v"
    echo "cm_max_v = $&cm_max_v"
    echo "settle_max_mhz = $&settle_max_mhz"
  end
end
.endc
.end
