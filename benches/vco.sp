* LC oscillator bands and fine tuning

* Power the oscillator
Vdd vdd 0 {vdd}

* Drive the tune input through the filter's last stage
Vtune tune_src 0 dc 0.575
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

.options method=trap
.control
set num_threads=1
let vtunes = vector(3)
let vtunes[0] = 0.30
let vtunes[1] = 0.575
let vtunes[2] = 0.85
let freq = vector(24) * 0
let amp = vector(24) * 0
let cm = vector(24) * 0
let tail = vector(24) * 0
let fails = 0
let run = 0
let supply = 0

* Read the corner's supply
op
let const.supply = v(vdd)
destroy all

* Sweep every band at three tune voltages
while const.run < 24
  let band = floor(const.run / 3)
  let point = const.run - 3 * band
  let bit2 = floor(band / 4)
  let bit1 = floor((band - 4 * bit2) / 2)
  let bit0 = band - 4 * bit2 - 2 * bit1
  alter Vband2 dc = bit2 * const.supply
  alter Vband1 dc = bit1 * const.supply
  alter Vband0 dc = bit0 * const.supply
  alter Vtune dc = const.vtunes[point]

  * Keep the last 5 ns
  * The tail gate settles with a time constant near 20 ns after start-up,
  * so the run lasts 30 ns. Frequencies still read about 0.3 % low.
  tran 5p 30n 25n 5p
  linearize v(tank_p) v(tank_n) i(Vdd) i(Vib)

  * Find rising zero crossings
  let vd = v(tank_p) - v(tank_n)
  let n = length(vd)
  let before = vd[0, n - 2]
  let after = vd[1, n - 1]
  let tb = time[0, n - 2]
  let rise = (before lt 0) * (after ge 0)
  let crossings = mean(rise) * (n - 1)
  let tc = tb + 5p * (-before) / (after - before + (1 - rise))
  let tlast = vecmax(rise * tc)
  let tfirst = vecmin(rise * tc + (1 - rise) * 1)
  if crossings > 10
    let const.freq[const.run] = (crossings - 1) / (tlast - tfirst)
  else
    let const.fails = const.fails + 1
  end

  * Measure swing and tail current
  let const.amp[const.run] = (vecmax(v(tank_p)) - vecmin(v(tank_p))) / 2
  let const.cm[const.run] = (vecmax(v(tank_p)) + vecmin(v(tank_p))) / 2
  let const.tail[const.run] = -mean(i(Vdd)) - mean(i(Vib))
  let f_now = const.freq[const.run] / 1e9
  let v_now = const.vtunes[point]
  let a_now = const.amp[const.run]
  echo band $&band at $&v_now V runs at $&f_now GHz with $&a_now V peak
  destroy all
  let const.run = const.run + 1
end
setplot const

* Find the band edges
let fmin = vector(8)
let fmax = vector(8)
let kvco = vector(8)
let b = 0
while b < 8
  let fmin[b] = vecmin(freq[3 * b, 3 * b + 2])
  let fmax[b] = vecmax(freq[3 * b, 3 * b + 2])
  let kvco[b] = abs(freq[3 * b] - freq[3 * b + 2]) / 0.55 / 1e6
  let b = b + 1
end
let fine = (fmax - fmin) / ((fmax + fmin) / 2) * 100
let overlap = (fmax[0, 6] - fmin[1, 7]) / 1e6
let steps = (freq[3, 23] / freq[0, 20] - 1) * 100

* Print figures unless a run failed to oscillate
if fails > 0
  echo $&fails runs did not oscillate, no figures
else
  let f_low_ghz = fmin[0] / 1e9
  let f_high_ghz = fmax[7] / 1e9
  let overlap_min_mhz = vecmin(overlap)
  let step_max_pct = vecmax(steps)
  let fine_min_pct = vecmin(fine)
  let kvco_min_mhz_v = vecmin(kvco)
  let kvco_max_mhz_v = vecmax(kvco)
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
  echo "margin_low_mhz = $&margin_low_mhz"
  echo "margin_high_mhz = $&margin_high_mhz"
  echo "tail_ma = $&tail_ma"
  echo "amp_min_v = $&amp_min_v"
  echo "amp_max_v = $&amp_max_v"
  echo "cm_min_v = $&cm_min_v"
  echo "cm_max_v = $&cm_max_v"
end
.endc
.end
