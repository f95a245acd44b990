* CML divide-by-two bench

* supplies and bias
vdiv vdd_div 0 {vdd}
vbuf vdd_buf 0 {vdd}
iibd vdd_div ib_div 50u
iibb vdd_buf ib_buf 50u

* tank-like drive, low-end common mode and swing
vtp sp 0 sin(0.5 0.25 4e9 0 0 0)
vtn sn 0 sin(0.5 0.25 4e9 0 0 180)
vmp sp sp_m 0
rtp sp_m in_p 150
rtn sn in_n 150

* divider under test
xdiv vdd_div 0 in_p in_n i_p i_n q_p q_n ib_div div2_cml

* i side drives the core-clock buffer with its own loads
xbuf vdd_buf 0 i_p i_n clk_p clk_n fb mon_p mon_n ib_buf clkbuf
xclp clk_p 0 cap_cmim w=8.1u l=8.1u
xcln clk_n 0 cap_cmim w=8.1u l=8.1u
xcfb fb 0 cap_cmim w=2.6u l=2.6u
xcmp mon_p 0 cap_cmim w=2.6u l=2.6u
xcmn mon_n 0 cap_cmim w=2.6u l=2.6u

* q side carries the dummy that the loop top places, equal to the buffer input
xdqp q_p 0 cap_cmim w=2.9u l=2.9u
xdqn q_n 0 cap_cmim w=2.9u l=2.9u

* start the latches off their balance point, as noise would
.ic v(i_p)=1.1 v(i_n)=0.8 v(q_p)=1.1 v(q_n)=0.8
.options method=trap

.control
set num_threads=1
foreach f100m 35 40 46
  let fin = $f100m*1e8
  let tstep = 1/(50*fin)
  let fmhz = fin/1e6
  echo running the divider at $&fmhz MHz
  alter @vtp[sin] = [ 0.5 0.25 $&fin 0 0 0 ]
  alter @vtn[sin] = [ 0.5 0.25 $&fin 0 0 180 ]
  tran $&tstep 10n 0 $&tstep

  * Set fin again, because tran opens a new plot and the old vectors stay behind.
  let fin = $f100m*1e8

  * check seven output periods against two input periods
  let vi = v(i_p) - v(i_n)
  let vq = v(q_p) - v(q_n)
  let ok = 1
  let tprev = -1
  meas tran tprev when vi=0 rise=1 from=4n > /dev/null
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

  * insist on full CML swing on both phases
  let ipp = 0
  let qpp = 0
  meas tran ipp pp vi from=4n to=10n > /dev/null
  meas tran qpp pp vq from=4n to=10n > /dev/null
  if ipp < 0.4
    let ok = 0
  end
  if qpp < 0.4
    let ok = 0
  end
  echo i swing $&ipp V, q swing $&qpp V, divides by two $&ok
  if $f100m = 35
    echo div_ok_3g5 = $&ok
  end
  if $f100m = 46
    echo div_ok_4g6 = $&ok
  end

  if $f100m = 40
    echo div_ok_4g0 = $&ok

    * fundamental of the in_p current against its voltage over eight cycles
    let wt = 2*pi*fin*time
    let vc = v(in_p)*cos(wt)
    let vs = v(in_p)*sin(wt)
    let ic = i(vmp)*cos(wt)
    let is = i(vmp)*sin(wt)
    let t2 = 6n + 8/fin
    let vci = 0
    let vsi = 0
    let ici = 0
    let isi = 0
    meas tran vci integ vc from=6n to=$&t2 > /dev/null
    meas tran vsi integ vs from=6n to=$&t2 > /dev/null
    meas tran ici integ ic from=6n to=$&t2 > /dev/null
    meas tran isi integ is from=6n to=$&t2 > /dev/null
    let cin = 1e15*(ici*vsi - isi*vci)/(vci*vci + vsi*vsi)/(2*pi*fin)
    echo input_cap_ff = $&cin

    * divider supply, its ib included
    let idiv = 0
    meas tran idiv avg i(vdiv) from=4n to=10n > /dev/null
    let pdiv = -1e3*idiv*v(vdd_div)[0]
    echo power_mw = $&pdiv
  end
end

* Read the run's CPU time from the process's own accounting (USER_HZ ticks in /proc)
set cpu_ticks = ( `cut -d ' ' -f 14-15 /proc/\$\$/stat` )
let cpu_seconds = ($cpu_ticks[1] + $cpu_ticks[2]) / 100
echo cpu_s = $&cpu_seconds
.endc
.end
