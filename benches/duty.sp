* Core-clock duty-cycle bench

* supplies and bias
vdiv vdd_div 0 {vdd}
vbuf vdd_buf 0 {vdd}
iibd vdd_div ib_div 50u
iibb vdd_buf ib_buf 50u

* tank-like drive at 4 GHz, low-end common mode and swing
vtp sp 0 sin(0.5 0.25 4e9 0 0 0)
vtn sn 0 sin(0.5 0.25 4e9 0 0 180)
rtp sp in_p 150
rtn sn in_n 150

* divider and buffer
xdiv vdd_div 0 in_p in_n i_p i_n q_p q_n ib_div div2_cml
xbuf vdd_buf 0 i_p i_n clk_p clk_n fb mon_p mon_n ib_buf clkbuf
xdqp q_p 0 cap_cmim w=2.9u l=2.9u
xdqn q_n 0 cap_cmim w=2.9u l=2.9u

* core-clock load
xclp clk_p 0 cap_cmim w=8.1u l=8.1u
xcln clk_n 0 cap_cmim w=8.1u l=8.1u

* tap loads, inverter copies of about 10 fF
xfbn fb_o fb 0 0 sg13_lv_nmos w=2u l=0.13u
xfbp fb_o fb vdd_buf vdd_buf sg13_lv_pmos w=4u l=0.13u
xmpn mp_o mon_p 0 0 sg13_lv_nmos w=2u l=0.13u
xmpp mp_o mon_p vdd_buf vdd_buf sg13_lv_pmos w=4u l=0.13u
xmnn mn_o mon_n 0 0 sg13_lv_nmos w=2u l=0.13u
xmnp mn_o mon_n vdd_buf vdd_buf sg13_lv_pmos w=4u l=0.13u

* start the latches off their balance point, as noise would
.ic v(i_p)=1.1 v(i_n)=0.8 v(q_p)=1.1 v(q_n)=0.8
.options method=trap

.control
set num_threads=1
echo settling the divider and buffer for 4.5 ns
tran 5p 7.2n 0 5p

* measure four cycles of each phase at half supply
let vh = v(vdd_buf)[0]/2
let dmin = 100
let dmax = 0
let skew = 0
let k = 1
while k <= 4
  let tr = 0
  let tf = 0
  let tr2 = 0
  let nr = 0
  let nf = 0
  let nr2 = 0
  meas tran tr when v(clk_p)=$&vh rise=$&k from=4.5n > /dev/null
  meas tran tf when v(clk_p)=$&vh fall=1 from=$&tr > /dev/null
  meas tran tr2 when v(clk_p)=$&vh rise=1 from=$&tf > /dev/null
  meas tran nr when v(clk_n)=$&vh rise=1 from=$&tr > /dev/null
  meas tran nf when v(clk_n)=$&vh fall=1 from=$&tf > /dev/null
  meas tran nr2 when v(clk_n)=$&vh rise=1 from=$&nf > /dev/null
  let period = tr2 - tr
  let dp = 100*(tf - tr)/period
  let dn = 100*(nf - nr)/(nr2 - nr)
  let skr = abs(nr - tr - period/2)
  let skf = abs(nf - tf - period/2)
  let skr_ps = skr*1e12
  let skf_ps = skf*1e12
  echo cycle $&k duty of clk_p $&dp % and clk_n $&dn % with edges off by $&skr_ps ps and $&skf_ps ps
  if dp < dmin
    let dmin = dp
  end
  if dn < dmin
    let dmin = dn
  end
  if dp > dmax
    let dmax = dp
  end
  if dn > dmax
    let dmax = dn
  end
  if skr > skew
    let skew = skr
  end
  if skf > skew
    let skew = skf
  end
  let k = k + 1
end
let skew_ps = skew*1e12
echo duty_min_pct = $&dmin
echo duty_max_pct = $&dmax
echo phase_skew_ps = $&skew_ps

* buffer supply, its ib included
let ibuf = 0
meas tran ibuf avg i(vbuf) from=4.5n to=6.5n > /dev/null
let pbuf = -1e3*ibuf*v(vdd_buf)[0]
echo power_mw = $&pbuf

* Read the run's CPU time from the process's own accounting (USER_HZ ticks in /proc)
set cpu_ticks = ( `cut -d ' ' -f 14-15 /proc/\$\$/stat` )
let cpu_seconds = ($cpu_ticks[1] + $cpu_ticks[2]) / 100
echo cpu_s = $&cpu_seconds
.endc
.end
