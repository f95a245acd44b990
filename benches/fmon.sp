* Monitor prescaler bench

.param fclk=2.4e9
.param tclk={1/fclk}
.param tedge=40p
.param start=0
.param bit3={floor(start/8)}
.param bit2={floor(start/4)-2*floor(start/8)}
.param bit1={floor(start/2)-2*floor(start/4)}
.param bit0={start-2*floor(start/2)}

* Supplies
vsup vdd 0 {vdd}
vblock vdd_fmon 0 {vdd}

* Drive clk through a copy of the buffer's monitor tap (xnmp, xpmp)
* The tap inverts, so the source starts high and clk starts low. The first clk rise comes half a period in.
vclk_src clk_src 0 pulse({vdd} 0 {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
xtap_p clk_tap clk_src vdd vdd sg13_lv_pmos w=2u l=0.13u
xtap_n clk_tap clk_src 0 0 sg13_lv_nmos w=1u l=0.13u
* wire-load estimate of the mon_p route
cwire_clk clk_tap 0 5f
vclk_meter clk_tap clk 0

xdut vdd_fmon 0 clk fm3 fm2 fm1 fm0 fmon_div

* Load each output with a synchroniser input and its route
* Each load copies the D input of the kit's sg13g2_dfrbp_1 (XP1, XN0), which gives 1.7 fF where the kit's Liberty
* file gives 2.5 fF, so each route estimate carries 1 fF more for the wiring inside the cell.
xsync3_p sync3 fm3 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xsync3_n sync3 fm3 0 0 sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xsync2_p sync2 fm2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xsync2_n sync2 fm2 0 0 sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xsync1_p sync1 fm1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xsync1_n sync1 fm1 0 0 sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xsync0_p sync0 fm0 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xsync0_n sync0 fm0 0 0 sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
* wire-load estimate of the routes to the logic
cwire3 fm3 0 6f
cwire2 fm2 0 6f
cwire1 fm1 0 6f
cwire0 fm0 0 6f

* Start from the state in start
* With clk low, qb of each flop is the only node that the operating point leaves undefined.
.ic v(xdut.fm3_b)={vdd*(1-bit3)} v(xdut.fm2_b)={vdd*(1-bit2)} v(xdut.fm1_b)={vdd*(1-bit1)} v(xdut.fm0_b)={vdd*(1-bit0)}

.options method=trap

.control
set num_threads=1

* Set the clock and the run lengths
* A Johnson start runs 10 clocks and any other start 15, so that at least eight steps follow the first
* Johnson code. The time step is capped at 25 a cycle, which moved an output edge by under 2 ps against
* 50 a cycle at tt.
let fc = 2.4e9
alterparam fclk = $&fc
let tc = 1/fc
let ts = tc/50
let tmax = tc/25
let nafter = 8

* Map every code to the one that the feedback makes next
let logic = vector(16)*0
let logic[0] = 1
let logic[1] = 3
let logic[2] = 5
let logic[3] = 7
let logic[4] = 8
let logic[5] = 10
let logic[6] = 13
let logic[7] = 15
let logic[8] = 0
let logic[9] = 2
let logic[10] = 4
let logic[11] = 6
let logic[12] = 8
let logic[13] = 10
let logic[14] = 12
let logic[15] = 14

* Map each Johnson code to the next one, and every other code to -1
let next = vector(16)*0 - 1
let next[0] = 1
let next[1] = 3
let next[3] = 7
let next[7] = 15
let next[15] = 14
let next[14] = 12
let next[12] = 8
let next[8] = 0

let nstarted = 0
let nreached = 0
let stepsmax = 0
let nerrors = 0
let npath = 0
let nchecked = 0
let glitch = 0
let power = -1
let cin = -1
let fmeas = -1
let crosstime = vector(128)*0
let ncross = vector(4)*0
let head = vector(4)*0
let clusterstart = vector(64)*0
let clustermask = vector(64)*0
let clustercode = vector(64)*0

let s = 0
dowhile s lt 16
  let ncycles = 15
  if next[s] ge 0
    let ncycles = 10
  end
  let tstop = (ncycles + 0.3)*tc
  alterparam start = $&s
  reset
  tran $&ts $&tstop 0 $&tmax
  let errors = 0

  * Find the supply level and the half-supply threshold
  let vdd_level = -1
  meas tran vdd_level avg v(vdd_fmon) from=0 to=$&tstop > /dev/null
  let vth = vdd_level/2

  * Time the clk rises at the pin
  let tfirst = -1
  let tlast = -1
  meas tran tfirst when v(clk)=$&vth rise=1 > /dev/null
  meas tran tlast when v(clk)=$&vth rise=$&ncycles > /dev/null
  let tper = (tlast - tfirst)/(ncycles - 1)
  if tfirst lt 0 or tlast lt 0
    echo "fmon: clk edges not found"
    let tper = tc
    let errors = errors + 1000
  end
  let fmeas = 1e-9/tper

  * Read the start state ahead of the first clk rise
  let tread = tfirst - 0.1*tper
  let v3 = -100
  let v2 = -100
  let v1 = -100
  let v0 = -100
  meas tran v3 find v(fm3) at=$&tread > /dev/null
  meas tran v2 find v(fm2) at=$&tread > /dev/null
  meas tran v1 find v(fm1) at=$&tread > /dev/null
  meas tran v0 find v(fm0) at=$&tread > /dev/null
  let code = 8*(v3 gt vth) + 4*(v2 gt vth) + 2*(v1 gt vth) + (v0 gt vth)
  if v3 lt -10 or v2 lt -10 or v1 lt -10 or v0 lt -10
    let errors = errors + 1000
  end
  if code eq s
    let nstarted = nstarted + 1
  end

  * Count the half-supply crossings of each output from the first clk rise on
  let npoints = length(time)
  let nlast = npoints - 1
  let nprev = npoints - 2
  let late = time gt tfirst
  let after = late[1,$&nlast]
  let bit = 0
  dowhile bit lt 4
    if bit eq 3
      let above = v(fm3) gt vth
    end
    if bit eq 2
      let above = v(fm2) gt vth
    end
    if bit eq 1
      let above = v(fm1) gt vth
    end
    if bit eq 0
      let above = v(fm0) gt vth
    end
    let changes = abs(above[1,$&nlast] - above[0,$&nprev])*after
    let count = floor(mean(changes)*length(changes) + 0.5)
    if count gt 32
      let count = 32
      let errors = errors + 1
    end
    let ncross[bit] = count
    let head[bit] = 0

    * Time each crossing
    let k = 1
    dowhile k le count
      let tx = -1
      if bit eq 3
        meas tran tx when v(fm3)=$&vth cross=$&k td=$&tfirst > /dev/null
      end
      if bit eq 2
        meas tran tx when v(fm2)=$&vth cross=$&k td=$&tfirst > /dev/null
      end
      if bit eq 1
        meas tran tx when v(fm1)=$&vth cross=$&k td=$&tfirst > /dev/null
      end
      if bit eq 0
        meas tran tx when v(fm0)=$&vth cross=$&k td=$&tfirst > /dev/null
      end
      if tx lt 0
        let errors = errors + 1
      end
      let crosstime[32*bit + k - 1] = tx
      let k = k + 1
    end
    let bit = bit + 1
  end

  * Group the crossings in time order into the responses to single clk rises
  * A gap of more than half a period starts the next response. Every response must follow the one before by
  * one period. Up to the first Johnson code it must give the code that the feedback makes, and after it
  * it must move exactly one bit to the next Johnson code.
  let nevents = ncross[0] + ncross[1] + ncross[2] + ncross[3]
  let reach = -1
  if next[code] ge 0
    let reach = 0
  end
  let checked = 0
  let ncluster = 0
  let inside = 0
  let mask = 0
  let before = code
  let lasttime = -1
  let e = 0
  dowhile e le nevents
    let best = -1
    let tbest = 1
    if e lt nevents
      let bit = 0
      dowhile bit lt 4
        if head[bit] lt ncross[bit]
          let tx = crosstime[32*bit + head[bit]]
          if tx lt tbest
            let tbest = tx
            let best = bit
          end
        end
        let bit = bit + 1
      end
      let head[best] = head[best] + 1
    end

    * Close the response before a gap
    let gap = tbest - lasttime
    if ncluster gt 0 and gap gt tper/2
      let clustermask[ncluster] = mask
      let clustercode[ncluster] = code
      if reach lt 0
        if code ne logic[before]
          let npath = npath + 1
        end
        if next[code] ge 0
          let reach = ncluster
        end
      else
        let want = -1
        if before ge 0
          let want = next[before]
        end
        if inside ne 1 or code ne want
          let errors = errors + 1
        end
        let checked = checked + 1
      end
    end

    * Open a response, then apply the crossing
    if e lt nevents
      if ncluster eq 0 or gap gt tper/2
        if ncluster gt 0
          let spacing = tbest - clusterstart[ncluster]
          if spacing lt 0.75*tper or spacing gt 1.25*tper
            let errors = errors + 1
          end
        end
        let ncluster = ncluster + 1
        let clusterstart[ncluster] = tbest
        let inside = 0
        let mask = 0
        let before = code
      end
      let weight = 2^best
      let level = floor(code/weight) - 2*floor(code/(2*weight))
      let code = code + (1 - 2*level)*weight
      let mask = mask + weight
      let inside = inside + 1
      let lasttime = tbest
    end
    let e = e + 1
  end

  * Fail a start that never reached the sequence or stepped too few times after it
  if reach ge 0 and checked ge nafter
    let nreached = nreached + 1
    if reach gt stepsmax
      let stepsmax = reach
    end
  else
    let errors = errors + 1
  end

  * Measure how far each steady output strays from its rail between responses
  let j = reach
  if j lt 1
    let j = 1
  end
  dowhile j lt ncluster
    let tfrom = clusterstart[j]
    let tto = clusterstart[j+1]
    let bit = 0
    dowhile bit lt 4
      let weight = 2^bit
      let level = floor(clustercode[j]/weight) - 2*floor(clustercode[j]/(2*weight))
      let touched = floor(clustermask[j]/weight) - 2*floor(clustermask[j]/(2*weight))
      let touched = touched + floor(clustermask[j+1]/weight) - 2*floor(clustermask[j+1]/(2*weight))
      if touched eq 0
        let low = -100
        let high = -100
        if bit eq 3
          meas tran low min v(fm3) from=$&tfrom to=$&tto > /dev/null
          meas tran high max v(fm3) from=$&tfrom to=$&tto > /dev/null
        end
        if bit eq 2
          meas tran low min v(fm2) from=$&tfrom to=$&tto > /dev/null
          meas tran high max v(fm2) from=$&tfrom to=$&tto > /dev/null
        end
        if bit eq 1
          meas tran low min v(fm1) from=$&tfrom to=$&tto > /dev/null
          meas tran high max v(fm1) from=$&tfrom to=$&tto > /dev/null
        end
        if bit eq 0
          meas tran low min v(fm0) from=$&tfrom to=$&tto > /dev/null
          meas tran high max v(fm0) from=$&tfrom to=$&tto > /dev/null
        end
        let stray = high
        if level gt 0
          let stray = vdd_level - low
        end
        if low lt -10 or high lt -10
          let errors = errors + 1
        end
        if stray gt glitch
          let glitch = stray
        end
      end
      let bit = bit + 1
    end
    let j = j + 1
  end

  * Measure supply power and clk pin charge over one Johnson period
  if s eq 0
    let t0 = tfirst + tper
    let t1 = tfirst + 9*tper
    let iblock = 0
    meas tran iblock avg i(vblock) from=$&t0 to=$&t1 > /dev/null
    let iclk = abs(i(vclk_meter))
    let qclk = 0
    meas tran qclk integ iclk from=$&t0 to=$&t1 > /dev/null
    let power = -1e6*iblock*vdd_level
    let cin = 1e15*qclk/(2*8*vdd_level)
  end

  echo "fmon: start $&s, $&ncluster responses, Johnson code after $&reach, $&checked steps checked, $&errors errors"
  let nerrors = nerrors + errors
  let nchecked = nchecked + checked
  let s = s + 1
end

let glitch_mv = 1e3*glitch
echo "states_started = $&nstarted"
echo "states_reached = $&nreached"
echo "steps_max = $&stepsmax"
echo "sequence_errors = $&nerrors"
echo "path_errors = $&npath"
echo "steps_checked = $&nchecked"
echo "glitch_mv = $&glitch_mv"
echo "f_clk_ghz = $&fmeas"
echo "power_uw = $&power"
echo "cin_clk_ff = $&cin"

* Read the run's CPU time from the process's own accounting (USER_HZ ticks in /proc)
set cpu_ticks = ( `cut -d ' ' -f 14-15 /proc/\$\$/stat` )
let cpu_seconds = ($cpu_ticks[1] + $cpu_ticks[2]) / 100
echo cpu_s = $&cpu_seconds
.endc
.end
