* CML divide-by-two frequency limit

* supplies and bias
vdiv vdd_div 0 {vdd}
vbuf vdd_buf 0 {vdd}
iibd vdd_div ib_div 50u
iibb vdd_buf ib_buf 50u

* Drive 0.25 V peak on each side, half the least tank swing that the oscillator testbench reads
* (0.50 V at tt). The couplers block the tank's 0.5 to 0.7 V common mode, so its low end serves.
vtp sp 0 sin(0.5 0.25 4e9 0 0 0)
vtn sn 0 sin(0.5 0.25 4e9 0 0 180)
vmp sp sp_m 0
rtp sp_m in_p 150
rtn sn in_n 150

* divider under test
xdiv vdd_div 0 in_p in_n i_p i_n q_p q_n ib_div div2_cml

* in-phase outputs into the core-clock buffer and its loads
xbuf vdd_buf 0 i_p i_n clk_p clk_n fb mon_p mon_n ib_buf clkbuf
xclp clk_p 0 cap_cmim w=8.1u l=8.1u
xcln clk_n 0 cap_cmim w=8.1u l=8.1u
xcfb fb 0 cap_cmim w=2.6u l=2.6u
xcmp mon_p 0 cap_cmim w=2.6u l=2.6u
xcmn mon_n 0 cap_cmim w=2.6u l=2.6u

* quadrature outputs into the loop top's dummy, equal to the buffer input
xdqp q_p 0 cap_cmim w=2.9u l=2.9u
xdqn q_n 0 cap_cmim w=2.9u l=2.9u

* The same divider and loads on the extraction's own pre_layout=0, from the same drive
* Its figures are printed beside the judged ones and judge nothing.
vdiv_tool vdd_div_tool 0 {vdd}
vbuf_tool vdd_buf_tool 0 {vdd}
iibd_tool vdd_div_tool ib_div_tool 50u
iibb_tool vdd_buf_tool ib_buf_tool 50u
rtp_tool sp in_p_tool 150
rtn_tool sn in_n_tool 150
xdiv_tool vdd_div_tool 0 in_p_tool in_n_tool i_p_tool i_n_tool q_p_tool q_n_tool ib_div_tool div2_cml_tool
xbuf_tool vdd_buf_tool 0 i_p_tool i_n_tool clk_p_tool clk_n_tool fb_tool mon_p_tool mon_n_tool ib_buf_tool
+ clkbuf_tool
xclp_tool clk_p_tool 0 cap_cmim w=8.1u l=8.1u
xcln_tool clk_n_tool 0 cap_cmim w=8.1u l=8.1u
xcfb_tool fb_tool 0 cap_cmim w=2.6u l=2.6u
xcmp_tool mon_p_tool 0 cap_cmim w=2.6u l=2.6u
xcmn_tool mon_n_tool 0 cap_cmim w=2.6u l=2.6u
xdqp_tool q_p_tool 0 cap_cmim w=2.9u l=2.9u
xdqn_tool q_n_tool 0 cap_cmim w=2.9u l=2.9u

* start the latches off their balance point, as noise would
.ic v(i_p)=1.1 v(i_n)=0.8 v(q_p)=1.1 v(q_n)=0.8
.ic v(i_p_tool)=1.1 v(i_n_tool)=0.8 v(q_p_tool)=1.1 v(q_n_tool)=0.8
.options method=trap

.control
set num_threads=1

* Keep the highest level up to which every level divided, for each reading. It reads 0 if 4.0 GHz
* fails and 6 if the whole sweep passes.
let f_max = 0
let passing = 1
let f_max_tool = 0
let passing_tool = 1

foreach f100m 40 42 44 46 48 50 52 54 56 58 60
  * skip the levels above both readings' first failure
  if passing + passing_tool = 0
    continue
  end

  * Step at 30 points an input cycle, which reads each crossing well inside the 2 % period check.
  let fin = $f100m*1e8
  let tstep = 1/(30*fin)
  let tstop = 2.5e-9 + 18/fin
  alter @vtp[sin] = [ 0.5 0.25 $&fin 0 0 0 ]
  alter @vtn[sin] = [ 0.5 0.25 $&fin 0 0 180 ]
  tran $&tstep $&tstop 0 $&tstep

  * Set fin again, because tran opens a new plot and the old vectors stay behind.
  let fin = $f100m*1e8
  let tstop = 2.5e-9 + 18/fin
  let fghz = fin/1e9

  * judge the pre_layout=1 divider first, then the tool's reading
  let reading = 0
  while reading < 2
    if reading = 0
      let vi = v(i_p) - v(i_n)
      let vq = v(q_p) - v(q_n)
    else
      let vi = v(i_p_tool) - v(i_n_tool)
      let vq = v(q_p_tool) - v(q_n_tool)
    end
    let ok = 1

    * check seven periods of each output against two input periods
    let tprev = -1
    meas tran tprev when vi=0 rise=1 from=2.5n > /dev/null
    if tprev < 0
      let ok = 0
    end
    let j = 1
    while j <= 7
      let tfrom = tprev + 0.3/fin
      let tnext = -1
      meas tran tnext when vi=0 rise=1 from=$&tfrom > /dev/null
      if abs((tnext - tprev)*fin/2 - 1) > 0.02
        let ok = 0
      end
      let tprev = tnext
      let j = j + 1
    end
    let tprev = -1
    meas tran tprev when vq=0 rise=1 from=2.5n > /dev/null
    if tprev < 0
      let ok = 0
    end
    let j = 1
    while j <= 7
      let tfrom = tprev + 0.3/fin
      let tnext = -1
      meas tran tnext when vq=0 rise=1 from=$&tfrom > /dev/null
      if abs((tnext - tprev)*fin/2 - 1) > 0.02
        let ok = 0
      end
      let tprev = tnext
      let j = j + 1
    end

    * insist on the block testbench's 0.4 V differential swing on both phases
    let ipp = 0
    let qpp = 0
    meas tran ipp pp vi from=2.5n to=$&tstop > /dev/null
    meas tran qpp pp vq from=2.5n to=$&tstop > /dev/null
    if ipp < 0.4
      let ok = 0
    end
    if qpp < 0.4
      let ok = 0
    end

    * raise each reading's limit while every level so far has divided
    if reading = 0
      echo divider at $&fghz GHz: i swing $&ipp V, q swing $&qpp V, divides by two $&ok
      if ok = 0
        let const.passing = 0
      end
      if passing = 1
        let const.f_max = fghz
      end
    else
      echo tool reading at $&fghz GHz: i swing $&ipp V, q swing $&qpp V, divides by two $&ok
      if ok = 0
        let const.passing_tool = 0
      end
      if passing_tool = 1
        let const.f_max_tool = fghz
      end
    end
    let reading = reading + 1
  end

  if $f100m = 40
    * fundamental of the in_p current against its voltage over eight cycles
    let wt = 2*pi*fin*time
    let vc = v(in_p)*cos(wt)
    let vs = v(in_p)*sin(wt)
    let ic = i(vmp)*cos(wt)
    let is = i(vmp)*sin(wt)
    let t2 = 3.5n + 8/fin
    let vci = 0
    let vsi = 0
    let ici = 0
    let isi = 0
    meas tran vci integ vc from=3.5n to=$&t2 > /dev/null
    meas tran vsi integ vs from=3.5n to=$&t2 > /dev/null
    meas tran ici integ ic from=3.5n to=$&t2 > /dev/null
    meas tran isi integ is from=3.5n to=$&t2 > /dev/null
    let cin = 1e15*(ici*vsi - isi*vci)/(vci*vci + vsi*vsi)/(2*pi*fin)
    echo input_cap_ff = $&cin

    * divider supply, its ib included
    let idiv = 0
    meas tran idiv avg i(vdiv) from=2.5n to=$&tstop > /dev/null
    let pdiv = -1e3*idiv*v(vdd_div)[0]
    echo power_mw = $&pdiv
  end
end

echo f_max_ghz = $&f_max
echo f_max_tool_ghz = $&f_max_tool

* Read the run's CPU time from the process's own accounting (USER_HZ ticks in /proc)
set cpu_ticks = ( `cut -d ' ' -f 14-15 /proc/\$\$/stat` )
let cpu_seconds = ($cpu_ticks[1] + $cpu_ticks[2]) / 100
echo cpu_s = $&cpu_seconds
.endc
.end
