* LC oscillator start-up loop gain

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
Xsink ib ref 0 0 sg13_lv_nmos w=4u l=0.5u

* Bias the oscillator under test
Xdut vdd 0 tank_p tank_n vtune band2 band1 band0 ib vco

* Hold a second copy's tail off to read the tank's own loss
Ridle vdd ib_idle 10k
Xidle vdd 0 idle_p idle_n vtune band2 band1 band0 ib_idle vco

* Load both tanks with the divider on its own supply, outputs on the buffer's input
Vdiv vdd_div 0 {vdd}
Idiv vdd_div ib_div 50u
Xdiv vdd_div 0 tank_p tank_n i_p i_n q_p q_n ib_div div2_cml
Xload_i_p i_p 0 cap_cmim w=2.9u l=2.9u
Xload_i_n i_n 0 cap_cmim w=2.9u l=2.9u
Xload_q_p q_p 0 cap_cmim w=2.9u l=2.9u
Xload_q_n q_n 0 cap_cmim w=2.9u l=2.9u
Idiv_idle vdd_div ib_div_idle 50u
Xdiv_idle vdd_div 0 idle_p idle_n idle_i_p idle_i_n idle_q_p idle_q_n ib_div_idle div2_cml
Xload_idle_i_p idle_i_p 0 cap_cmim w=2.9u l=2.9u
Xload_idle_i_n idle_i_n 0 cap_cmim w=2.9u l=2.9u
Xload_idle_q_p idle_q_p 0 cap_cmim w=2.9u l=2.9u
Xload_idle_q_n idle_q_n 0 cap_cmim w=2.9u l=2.9u

* Probe both tanks differentially
Iprobep 0 tank_p dc 0 ac 0.5
Iproben 0 tank_n dc 0 ac 0.5 180
Iidlep 0 idle_p dc 0 ac 0.5
Iidlen 0 idle_n dc 0 ac 0.5 180

.control
set num_threads=1
let tunes = vector(3)
let tunes[0] = 0.30
let tunes[1] = 0.57
let tunes[2] = 0.85
let gains = vector(24) * 0
let freqs = vector(24) * 0
let fails = 0
let run = 0
let supply = 0

* Read the corner's supply
op
let const.supply = v(vdd)
destroy all

* Visit every band at both tune ends and the lock point
* The middle point is kept because the varactor sections lose most in their
* transitions, which lie inside the window.
while const.run < 24
  let band = floor(const.run / 3)
  let bit2 = floor(band / 4)
  let bit1 = floor((band - 4 * bit2) / 2)
  let bit0 = band - 4 * bit2 - 2 * bit1
  let tune = const.tunes[const.run - 3 * band]
  alter Vband2 dc = bit2 * const.supply
  alter Vband1 dc = bit1 * const.supply
  alter Vband0 dc = bit0 * const.supply
  alter Vtune dc = tune
  ac lin 701 3e9 6.5e9

  * Form the differential admittances
  let y_dut = 0.5 / (v(tank_p) - v(tank_n))
  let y_idle = 0.5 / (v(idle_p) - v(idle_n))
  let b_dut = imag(y_dut)
  let g_dut = real(y_dut)
  let g_idle = real(y_idle)

  * Find where the biased tank's susceptance crosses zero
  let n = length(b_dut)
  let below = b_dut[0, n - 2]
  let above = b_dut[1, n - 1]
  let cross = (below lt 0) * (above ge 0)
  let count = mean(cross) * (n - 1)
  let share = -below / (above - below + (1 - cross))
  let f_lo = real(frequency[0, n - 2])
  let f_hi = real(frequency[1, n - 1])
  let gd_lo = g_dut[0, n - 2]
  let gd_hi = g_dut[1, n - 1]
  let gi_lo = g_idle[0, n - 2]
  let gi_hi = g_idle[1, n - 1]
  let f_res = mean(cross * (f_lo + share * (f_hi - f_lo))) * (n - 1)
  let g_active = mean(cross * (gd_lo + share * (gd_hi - gd_lo))) * (n - 1)
  let g_tank = mean(cross * (gi_lo + share * (gi_hi - gi_lo))) * (n - 1)

  * Divide the pair's net negative conductance by the tank loss
  if count = 1
    let const.gains[const.run] = (g_tank - g_active) / g_tank
    let const.freqs[const.run] = f_res
  else
    let const.fails = const.fails + 1
  end
  let f_now = f_res / 1e9
  let gain_now = (g_tank - g_active) / g_tank
  let gt_ms = g_tank * 1e3
  echo band $&band at $&tune V resonates at $&f_now GHz, tank loss $&gt_ms mS, loop gain $&gain_now
  destroy all
  let const.run = const.run + 1
end
setplot const

* Print figures unless a resonance was missed
if fails > 0
  echo $&fails codes without a single resonance, no figures
else
  let loop_gain_min = vecmin(gains)
  let loop_gain_max = vecmax(gains)
  echo "loop_gain_min = $&loop_gain_min"
  echo "loop_gain_max = $&loop_gain_max"
end

* Read the run's CPU time from the process's own accounting (USER_HZ ticks in /proc)
set cpu_ticks = ( `cut -d ' ' -f 14-15 /proc/\$\$/stat` )
let cpu_seconds = ($cpu_ticks[1] + $cpu_ticks[2]) / 100
echo cpu_s = $&cpu_seconds
.endc
.end
