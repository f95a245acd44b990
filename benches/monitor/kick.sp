* Code step kick

* Search timing and waits, in reference cycles
.param tref=6.6667n
.param tq=100p
.param tedge=80p
.param settle_swap=6
.param settle_step=2
.param step_bits=0
.param kick_level=0.55

* Trial lengths and starts, from the code's return to 32
* Bit 5 waits settle_swap and no settle_step, as the search does after a swap change.
.param wait5={settle_swap}
.param wait4={(4 >= step_bits)*settle_step}
.param wait3={(3 >= step_bits)*settle_step}
.param wait2={(2 >= step_bits)*settle_step}
.param wait1={(1 >= step_bits)*settle_step}
.param wait0={(0 >= step_bits)*settle_step}
.param start5=0
.param start4={start5+wait5+4}
.param start3={start4+wait4+4}
.param start2={start3+wait3+4}
.param start1={start2+wait2+4}
.param start0={start1+wait1+4}
.param cycles={start0+wait0+4}
.param tsearch={cycles*tref}
.param tlead={12*tref}
.param searches=32
.param tstop={tlead+searches*tsearch+tref}

* Supply and comparator bias
vsup vdd 0 {vdd}
iib vdd ib 50u

* Detector filter, a copy of its three sections with the drive node held
vdrive drive 0 {kick_level*vdd}
xfilter1_r drive f1 0 rppd w=0.5u l=96u b=0
xfilter1_c f1 0 cap_cmim w=3.2u l=3.2u
xfilter2_r f1 f2 0 rppd w=0.5u l=96u b=0
xfilter2_c f2 0 cap_cmim w=3.2u l=3.2u
xfilter3_r f2 avg 0 rppd w=0.5u l=96u b=0
xfilter3_c avg 0 cap_cmim w=3.2u l=3.2u

* Search windows, one unit pulse each
* Search s ends on code 2s + 1, so the 32 searches take every step of the tree. The lead-in holds code 63,
* whose return to 32 starts the first search.
vlead lead 0 pwl(0 1 {tlead+tq} 1 {tlead+tq+tedge} 0)
vhead head 0 pulse(0 1 {tlead+tq} {tedge} {tedge} {start4*tref-tedge} {tsearch})
vtrial4 trial4 0 pulse(0 1 {tlead+start4*tref+tq} {tedge} {tedge} {(wait4+4)*tref-tedge} {tsearch})
vtrial3 trial3 0 pulse(0 1 {tlead+start3*tref+tq} {tedge} {tedge} {(wait3+4)*tref-tedge} {tsearch})
vtrial2 trial2 0 pulse(0 1 {tlead+start2*tref+tq} {tedge} {tedge} {(wait2+4)*tref-tedge} {tsearch})
vtrial1 trial1 0 pulse(0 1 {tlead+start1*tref+tq} {tedge} {tedge} {(wait1+4)*tref-tedge} {tsearch})
vtrial0 trial0 0 pulse(0 1 {tlead+start0*tref+tq} {tedge} {tedge} {(wait0+4)*tref-tedge} {tsearch})
vrest4 rest4 0 pulse(0 1 {tlead+start3*tref+tq} {tedge} {tedge} {(cycles-start3)*tref-tedge} {tsearch})
vrest3 rest3 0 pulse(0 1 {tlead+start2*tref+tq} {tedge} {tedge} {(cycles-start2)*tref-tedge} {tsearch})
vrest2 rest2 0 pulse(0 1 {tlead+start1*tref+tq} {tedge} {tedge} {(cycles-start1)*tref-tedge} {tsearch})
vrest1 rest1 0 pulse(0 1 {tlead+start0*tref+tq} {tedge} {tedge} {(cycles-start0)*tref-tedge} {tsearch})

* Bits of the search index, switched while the lower code bits are low
vindex0 index0 0 pulse(0 1 {tlead+tsearch+tq} {tedge} {tedge} {tsearch-tedge} {2*tsearch})
vindex1 index1 0 pulse(0 1 {tlead+2*tsearch+tq} {tedge} {tedge} {2*tsearch-tedge} {4*tsearch})
vindex2 index2 0 pulse(0 1 {tlead+4*tsearch+tq} {tedge} {tedge} {4*tsearch-tedge} {8*tsearch})
vindex3 index3 0 pulse(0 1 {tlead+8*tsearch+tq} {tedge} {tedge} {8*tsearch-tedge} {16*tsearch})
vindex4 index4 0 pulse(0 1 {tlead+16*tsearch+tq} {tedge} {tedge} {16*tsearch-tedge} {32*tsearch})

* Code, through the logic's 1 kohm
* A bit is high in its own trial, and after it when the search's final code keeps it.
bcode5 code5_src 0 v={vdd}*max(v(lead), max(v(head), v(index4)))
bcode4 code4_src 0 v={vdd}*max(v(lead), max(v(trial4), v(rest4)*v(index3)))
bcode3 code3_src 0 v={vdd}*max(v(lead), max(v(trial3), v(rest3)*v(index2)))
bcode2 code2_src 0 v={vdd}*max(v(lead), max(v(trial2), v(rest2)*v(index1)))
bcode1 code1_src 0 v={vdd}*max(v(lead), max(v(trial1), v(rest1)*v(index0)))
bcode0 code0_src 0 v={vdd}*max(v(lead), v(trial0))
rcode5 code5_src code5 1k
rcode4 code4_src code4 1k
rcode3 code3_src code3 1k
rcode2 code2_src code2 1k
rcode1 code1_src code1 1k
rcode0 code0_src code0 1k

* Comparator clock, high one cycle from A + 1 + w in every trial
vclock5 clock5 0 pulse(0 1 {tlead+(start5+wait5+1)*tref+tq} {tedge} {tedge} {tref-tedge} {tsearch})
vclock4 clock4 0 pulse(0 1 {tlead+(start4+wait4+1)*tref+tq} {tedge} {tedge} {tref-tedge} {tsearch})
vclock3 clock3 0 pulse(0 1 {tlead+(start3+wait3+1)*tref+tq} {tedge} {tedge} {tref-tedge} {tsearch})
vclock2 clock2 0 pulse(0 1 {tlead+(start2+wait2+1)*tref+tq} {tedge} {tedge} {tref-tedge} {tsearch})
vclock1 clock1 0 pulse(0 1 {tlead+(start1+wait1+1)*tref+tq} {tedge} {tedge} {tref-tedge} {tsearch})
vclock0 clock0 0 pulse(0 1 {tlead+(start0+wait0+1)*tref+tq} {tedge} {tedge} {tref-tedge} {tsearch})
bclock clk_src 0 v={vdd}*max(max(v(clock5), v(clock4)), max(max(v(clock3), v(clock2)), max(v(clock1), v(clock0))))
rclk clk_src clk 1k

* Swap, changed with every return to 32
vswap swap_src 0 pulse({vdd} 0 {tlead+tq} {tedge} {tedge} {tsearch-tedge} {2*tsearch})
rswap swap_src swap 1k

* String and comparator, the output loaded by a synchroniser and route
xstring vdd 0 code5 code4 code3 code2 code1 code0 vref rstring
xcomp vdd 0 avg vref swap clk out ib comp
cout out 0 10f

.options method=gear reltol=3e-4
.csparam tref_v={tref}
.csparam tq_v={tq}
.csparam tedge_v={tedge}
.csparam tlead_v={tlead}
.csparam tsearch_v={tsearch}
.csparam tstop_v={tstop}
.csparam level_v={kick_level}
.csparam start_v5={start5+wait5+1}
.csparam start_v4={start4+wait4+1}
.csparam start_v3={start3+wait3+1}
.csparam start_v2={start2+wait2+1}
.csparam start_v1={start1+wait1+1}
.csparam start_v0={start0+wait0+1}

.control
set num_threads=1

* Store the settled taps where the transient can read them
op
let supply = v(vdd)
let settled = vector(64)
let k = 0
while k < 64
  let settled[k] = v(xstring.t$&k)
  let k = k + 1
end
let settled_avg = v(avg)
setplot const
let taps = op1.settled
let avg_dc = op1.settled_avg
let lsb = 0.2*op1.supply/63
let clocks = vector(6)
let clocks[5] = start_v5
let clocks[4] = start_v4
let clocks[3] = start_v3
let clocks[2] = start_v2
let clocks[1] = start_v1
let clocks[0] = start_v0
setplot op1

* Run every search
* Hold the time step to 0.5 ns, because 1 ns moved a kick of 1.9 codes by 0.1 code and 0.5 ns by 0.02.
tran 0.5n $&tstop_v

* Read each trial at its clock edge, keeping the largest kick of every step
* Steps into code b keep their kick in tree[b], and returns to 32 from code a in back[a].
let tree = vector(64)*0
let back = vector(64)*0
let bit_max = vector(6)*0
let s = 0
while s < 32
  let final = 2*s + 1
  let i = 5
  while i >= 0
    let span = 2^(i+1)
    let b = floor(final/span)*span + span/2
    if i = 5
      let a = 2*s - 1
      if s = 0
        let a = 63
      end
    else
      let a = floor(final/(2*span))*2*span + span
    end
    let t_edge = tlead_v + s*tsearch_v + clocks[i]*tref_v + tq_v + tedge_v/2
    meas tran avg_at find v(avg) at=$&t_edge > /dev/null
    meas tran vref_at find v(vref) at=$&t_edge > /dev/null
    let kick = ((avg_at - vref_at) - (avg_dc - taps[b]))/lsb
    if i = 5
      if abs(kick) > abs(back[a])
        let back[a] = kick
      end
    else
      if abs(kick) > abs(tree[b])
        let tree[b] = kick
      end
    end
    if abs(kick) > abs(bit_max[i])
      let bit_max[i] = kick
    end
    let i = i - 1
  end
  let s = s + 1
end

* Print every step, then the worst of each bit and of all
let worst = 0
let worst_from = -1
let worst_to = -1
let b = 1
while b < 64
  let span = 2
  while floor(b/span)*span = b
    let span = 2*span
  end
  if b = 32
    let a = 1
    while a < 64
      let kick = back[a]
      set from = "$&a"
      set p1 = kick_$from
      set p2 = _32_code
      echo "$p1$p2 = $&kick"
      if abs(kick) > abs(worst)
        let worst = kick
        let worst_from = a
        let worst_to = 32
      end
      let a = a + 2
    end
  else
    let a = floor(b/(2*span))*2*span + span
    let kick = tree[b]
    set from = "$&a"
    set to = "$&b"
    set p1 = kick_$from
    set p2 = _$to
    set p3 = _code
    echo "$p1$p2$p3 = $&kick"
    if abs(kick) > abs(worst)
      let worst = kick
      let worst_from = a
      let worst_to = b
    end
  end
  let b = b + 1
end
let i = 5
while i >= 0
  let kick = bit_max[i]
  set bit = "$&i"
  set p1 = kick_bit$bit
  set p2 = _code
  echo "$p1$p2 = $&kick"
  let i = i - 1
end
let level_pct = 100*level_v
echo "kick_level_pct = $&level_pct"
echo "kick_worst_code = $&worst"
echo "kick_worst_from = $&worst_from"
echo "kick_worst_to = $&worst_to"
.endc
.end
