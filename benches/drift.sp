* LC oscillator drift from -40 to 125 C at held band and tune

* Power the oscillator
Vdd vdd 0 {vdd}

* Step the tune input through the filter's last stage
* Each band holds 0.30 V for start_time, then 0.57 V and 0.85 V for 30 ns each.
.param start_time=100n
Vtune tune_src 0 pwl(0 0.30 {start_time} 0.30 {start_time+0.1n} 0.57 {start_time+30n} 0.57 {start_time+30.1n} 0.85)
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
Xsink ib ref 0 0 sg13_lv_nmos w=4u l=0.5u

Xdut vdd 0 tank_p tank_n vtune band2 band1 band0 ib vco

* Load each tank node with the divider's 40 fF budget
Xloadp 0 tank_p 0 0 sg13_lv_nmos w=30u l=0.13u ng=6
Xloadn 0 tank_n 0 0 sg13_lv_nmos w=30u l=0.13u ng=6

* Kick the tank for start-up
Ikick tank_p tank_n pulse(0 1m 0 10p 10p 50p 1)

* Start every band from the running bias of the band before
* The first band at each temperature starts from the operating point and
* holds 100 ns, the others start from the running values and hold 40 ns.
.param ib_start=0.8 tail_start=1.0 common_start=0.5
.ic v(ib)={ib_start} v(xdut.tail)={tail_start} v(tank_p)={common_start} v(tank_n)={common_start}

.options method=trap
.control
set num_threads=1
let tunes = vector(3)
let tunes[0] = 0.30
let tunes[1] = 0.57
let tunes[2] = 0.85
let temps = vector(2)
let temps[0] = -40
let temps[1] = 125
let freq = vector(48) * 0
let settle = vector(48) * 0
let fails = 0
let supply = 0
let dwell = 30e-9
let start = 100e-9
let hot = 0
let band = 0
let temp_now = 0

* Read the corner's supply
op
let const.supply = v(vdd)
destroy all

* Run both temperatures at the corner's own process and supply
while const.hot < 2
  let temp_now = const.temps[const.hot]
  let temp_set = temp_now
  reset
  option temp=$&temp_set
  op
  let ib_rest = v(ib)
  let tail_rest = v(xdut.tail)
  let common_rest = v(tank_p)
  alterparam ib_start=$&ib_rest
  alterparam tail_start=$&tail_rest
  alterparam common_start=$&common_rest
  alterparam start_time=100n
  let const.start = 100e-9
  destroy all

  * Hold each band at the three tune points
  let const.band = 0
  while const.band < 8
    let temp_set = const.temp_now
    reset
    option temp=$&temp_set
    let bit2 = floor(const.band / 4)
    let bit1 = floor((const.band - 4 * bit2) / 2)
    let bit0 = const.band - 4 * bit2 - 2 * bit1
    alter Vband2 dc = bit2 * const.supply
    alter Vband1 dc = bit1 * const.supply
    alter Vband0 dc = bit0 * const.supply
    let stop = const.start + 2 * const.dwell
    tran 5p $&stop 0 5p
    linearize v(tank_p) v(tank_n) v(ib) v(xdut.tail)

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
    while point < 3
      let index = 24 * const.hot + 3 * const.band + point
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
      let f_now = const.freq[index] / 1e9
      let v_now = const.tunes[point]
      let s_now = const.settle[index] / 1e6
      let band_now = const.band
      let t_now = const.temp_now
      echo band $&band_now at $&v_now V and $&t_now C runs at $&f_now GHz, settled to $&s_now MHz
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
  let const.hot = const.hot + 1
end
setplot const
let fails = fails + mean(freq eq 0) * length(freq)

* Compare the two temperatures band by band
let cold = freq[0, 23]
let warm = freq[24, 47]
let shift = (warm / cold - 1) * 100
let gain_cold = vector(16)
let gain_warm = vector(16)
let b = 0
while b < 8
  let gain_cold[2 * b] = (cold[3 * b] - cold[3 * b + 1]) / 0.27
  let gain_cold[2 * b + 1] = (cold[3 * b + 1] - cold[3 * b + 2]) / 0.28
  let gain_warm[2 * b] = (warm[3 * b] - warm[3 * b + 1]) / 0.27
  let gain_warm[2 * b + 1] = (warm[3 * b + 1] - warm[3 * b + 2]) / 0.28
  let b = b + 1
end
let gain_shift = (gain_warm / gain_cold - 1) * 100

* Calibrate at one temperature and run at the other over every ratio
* The search picks the band whose 0.57 V frequency is nearest the spread's
* centre, and the margin is how far that band reaches past either end of
* the spread within the tune window, in % of the centre.
let room_min = 100
let room_ratio = 0
let room_way = 0
let room_side = 0
let way = 0
while way < 2
  let ratio_step = 0
  while ratio_step < 74
    let ratio = 12.94 + 0.01 * ratio_step
    let centre = 2 * 150e6 * ratio * (1 - 0.0025)
    let best = 0
    let best_error = 1e12
    let b = 0
    while b < 8
      let miss = abs(freq[24 * way + 3 * b + 1] - centre)
      if miss < best_error
        let best_error = miss
        let best = b
      end
      let b = b + 1
    end
    let run = 24 * (1 - way) + 3 * best
    let high_room = (freq[run] - centre * (1 + 0.0025)) / centre * 100
    let low_room = (centre * (1 - 0.0025) - freq[run + 2]) / centre * 100
    if high_room < room_min
      let room_min = high_room
      let room_ratio = ratio
      let room_way = way
      let room_side = 1
    end
    if low_room < room_min
      let room_min = low_room
      let room_ratio = ratio
      let room_way = way
      let room_side = -1
    end
    let ratio_step = ratio_step + 1
  end
  let way = way + 1
end

* Print figures unless a run failed to oscillate or to settle
if fails > 0
  echo $&fails points did not oscillate, no figures
else
  let settle_max_mhz = vecmax(settle) / 1e6
  if settle_max_mhz > 1
    echo a point was still moving by $&settle_max_mhz MHz, no figures
  else
    let b = 0
    while b < 8
      let low_shift = shift[3 * b + 2]
      let mid_shift = shift[3 * b + 1]
      let high_shift = shift[3 * b]
      let lower_gain = gain_shift[2 * b]
      let upper_gain = gain_shift[2 * b + 1]
      echo band $&b shifts $&high_shift, $&mid_shift, $&low_shift % at 0.30, 0.57, 0.85 V and its gain $&lower_gain, $&upper_gain % below and above 0.57 V
      let b = b + 1
    end
    if room_way = 0
      echo least room when calibrated at -40 C and run at 125 C
    else
      echo least room when calibrated at 125 C and run at -40 C
    end
    if room_side > 0
      echo least room above the spread, toward 0.30 V, at ratio $&room_ratio
    else
      echo least room below the spread, toward 0.85 V, at ratio $&room_ratio
    end
    let shift_max_pct = vecmax(abs(shift))
    let kvco_shift_max_pct = vecmax(abs(gain_shift))
    let room_min_pct = room_min
    let room_ratio_at = room_ratio
    echo "shift_max_pct = $&shift_max_pct"
    echo "kvco_shift_max_pct = $&kvco_shift_max_pct"
    echo "room_min_pct = $&room_min_pct"
    echo "room_ratio = $&room_ratio_at"
    echo "settle_max_mhz = $&settle_max_mhz"
  end
end
.endc
.end
