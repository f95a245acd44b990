* Core-clock buffer duty-cycle bench

* supplies and bias
vbuf vdd 0 {vdd}
iib vdd ib 50u

* divider-like drive, 2 GHz, 0.45 V swing below the supply, exactly 250 ps high at the midpoint
* Each side is a trapezoid with 60 ps edges behind the divider's own load resistor. Both start at
* their mean, so the coupling capacitors in the buffer begin charged and the run settles at once.
vsp sp 0 pwl(0 {vdd-0.225} 30p {vdd-0.45} 220p {vdd-0.45} 280p {vdd} 470p {vdd} 530p {vdd-0.45}) r=30p
vsn sn 0 pwl(0 {vdd-0.225} 30p {vdd} 220p {vdd} 280p {vdd-0.45} 470p {vdd-0.45} 530p {vdd}) r=30p
xrsp sp i_p 0 rppd w=1u l=3.4u b=0
xrsn sn i_n 0 rppd w=1u l=3.4u b=0

* buffer under test
xbuf vdd 0 i_p i_n clk_p clk_n fb mon_p mon_n ib clkbuf

* core-clock load
xclp clk_p 0 cap_cmim w=8.1u l=8.1u
xcln clk_n 0 cap_cmim w=8.1u l=8.1u

* tap loads, inverter copies of the divider and monitor inputs
xfbn fb_o fb 0 0 sg13_lv_nmos w=2u l=0.13u
xfbp fb_o fb vdd vdd sg13_lv_pmos w=4u l=0.13u
xmpn mp_o mon_p 0 0 sg13_lv_nmos w=2u l=0.13u
xmpp mp_o mon_p vdd vdd sg13_lv_pmos w=4u l=0.13u
xmnn mn_o mon_n 0 0 sg13_lv_nmos w=2u l=0.13u
xmnp mn_o mon_n vdd vdd sg13_lv_pmos w=4u l=0.13u

* The same buffer and loads on the extraction's own pre_layout=0, from the same drive
* Its figures are printed beside the judged ones and judge nothing.
vbuf_tool vdd_tool 0 {vdd}
iib_tool vdd_tool ib_tool 50u
xrsp_tool sp i_p_tool 0 rppd w=1u l=3.4u b=0
xrsn_tool sn i_n_tool 0 rppd w=1u l=3.4u b=0
xbuf_tool vdd_tool 0 i_p_tool i_n_tool clk_p_tool clk_n_tool fb_tool mon_p_tool mon_n_tool ib_tool clkbuf_tool
xclp_tool clk_p_tool 0 cap_cmim w=8.1u l=8.1u
xcln_tool clk_n_tool 0 cap_cmim w=8.1u l=8.1u
xfbn_tool fb_o_tool fb_tool 0 0 sg13_lv_nmos w=2u l=0.13u
xfbp_tool fb_o_tool fb_tool vdd_tool vdd_tool sg13_lv_pmos w=4u l=0.13u
xmpn_tool mp_o_tool mon_p_tool 0 0 sg13_lv_nmos w=2u l=0.13u
xmpp_tool mp_o_tool mon_p_tool vdd_tool vdd_tool sg13_lv_pmos w=4u l=0.13u
xmnn_tool mn_o_tool mon_n_tool 0 0 sg13_lv_nmos w=2u l=0.13u
xmnp_tool mn_o_tool mon_n_tool vdd_tool vdd_tool sg13_lv_pmos w=4u l=0.13u

.options method=trap

.control
set num_threads=1
echo running the buffer for 5.6 ns
* The 3 ps step limit moves no tt sample's figure further than a 1.5 ps limit moves it from 2 ps
* (0.014 points judged, 0.035 on the tool's reading), and it saves a quarter of the run.
tran 2p 5.6n 0 3p

* measure two cycles of each phase at half supply, judged reading first
let vh = v(vdd)[0]/2
let reading = 0
while reading < 2
  if reading = 0
    set label = judged
    let vp = v(clk_p)
    let vn = v(clk_n)
  else
    set label = tool
    let vp = v(clk_p_tool)
    let vn = v(clk_n_tool)
  end
  let worst = 0
  let k = 1
  while k <= 2
    let tr = 0
    let tf = 0
    let tr2 = 0
    let nf = 0
    let nr = 0
    let nf2 = 0
    meas tran tr when vp=$&vh rise=$&k from=3n > /dev/null
    meas tran tf when vp=$&vh fall=1 from=$&tr > /dev/null
    meas tran tr2 when vp=$&vh rise=1 from=$&tf > /dev/null
    meas tran nf when vn=$&vh fall=1 from=$&tr > /dev/null
    meas tran nr when vn=$&vh rise=1 from=$&nf > /dev/null
    meas tran nf2 when vn=$&vh fall=1 from=$&nr > /dev/null
    let dp = 100*(tf - tr)/(tr2 - tr)
    let dn = 100*(nf2 - nr)/(nf2 - nf)
    echo $label cycle $&k duty of clk_p $&dp % and clk_n $&dn %
    if abs(dp - 50) > worst
      let worst = abs(dp - 50)
    end
    if abs(dn - 50) > worst
      let worst = abs(dn - 50)
    end
    let k = k + 1
  end
  if reading = 0
    echo duty_error_pt = $&worst
  else
    echo duty_error_tool_pt = $&worst
  end
  let reading = reading + 1
end

* buffer supply, ib included
let ibuf = 0
meas tran ibuf avg i(vbuf) from=3.6n to=5.6n > /dev/null
let pbuf = -1e3*ibuf*v(vdd)[0]
echo power_mw = $&pbuf

* Read the run's CPU time from the process's own accounting (USER_HZ ticks in /proc)
set cpu_ticks = ( `cut -d ' ' -f 14-15 /proc/\$\$/stat` )
let cpu_seconds = ($cpu_ticks[1] + $cpu_ticks[2]) / 100
echo cpu_s = $&cpu_seconds
.endc
.end
