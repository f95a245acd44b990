* Code step kick

* Search timing and waits, in reference cycles
.param tref=6.6667n
.param tq=100p
.param tedge=80p
.param settle_swap=6
.param settle_step=2
.param step_bits=0
.param kick_level=0.55

* Trial lengths
* Every trial of bits 4 to 0 is clocked w + 1 cycles after its code and lasts w + 4 cycles, with the same w
* for all of them, so the deck runs step_bits = 0 only. The return to 32 changes swap, so its trial waits
* settle_swap.
.param wait_step={settle_step*(step_bits <= 0)}
.param trial={wait_step+4}
.param clock_delay={wait_step+1}
.param return_delay={settle_swap+1}

* Chain timing
* A chain starts from a settled code a, clock_delay - 1 cycles after a's own code edge, so a's trial is
* clocked one cycle in. Step j moves the code at j trials minus that lead, and the return to 32 follows the
* last step by one trial.
.param lead={clock_delay-1}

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

* Codes of one chain, altered before each run
* Step j's code is held on node c_j. Codes past the chain's end read 32, which the return moves to.
vchain0 c0 0 dc 32
vchain1 c1 0 dc 32
vchain2 c2 0 dc 32
vchain3 c3 0 dc 32
vchain4 c4 0 dc 32
vchain5 c5 0 dc 32
vchain6 c6 0 dc 32

* Code edges, one unit step for each step of a chain
vedge1 u1 0 pwl(0 0 {(1*trial-lead)*tref+tq} 0 {(1*trial-lead)*tref+tq+tedge} 1)
vedge2 u2 0 pwl(0 0 {(2*trial-lead)*tref+tq} 0 {(2*trial-lead)*tref+tq+tedge} 1)
vedge3 u3 0 pwl(0 0 {(3*trial-lead)*tref+tq} 0 {(3*trial-lead)*tref+tq+tedge} 1)
vedge4 u4 0 pwl(0 0 {(4*trial-lead)*tref+tq} 0 {(4*trial-lead)*tref+tq+tedge} 1)
vedge5 u5 0 pwl(0 0 {(5*trial-lead)*tref+tq} 0 {(5*trial-lead)*tref+tq+tedge} 1)
vedge6 u6 0 pwl(0 0 {(6*trial-lead)*tref+tq} 0 {(6*trial-lead)*tref+tq+tedge} 1)

* Code bits through the logic's 1 kohm
.func bit(c, k) {floor(c/pow(2, k) + 0.001) - 2*floor(c/pow(2, k + 1) + 0.001)}
.func code_bit(k) {bit(v(c0), k) + (bit(v(c1), k) - bit(v(c0), k))*v(u1) + (bit(v(c2), k) - bit(v(c1), k))*v(u2)
+ + (bit(v(c3), k) - bit(v(c2), k))*v(u3) + (bit(v(c4), k) - bit(v(c3), k))*v(u4)
+ + (bit(v(c5), k) - bit(v(c4), k))*v(u5) + (bit(v(c6), k) - bit(v(c5), k))*v(u6)}
bcode5 code5_src 0 v={vdd}*code_bit(5)
bcode4 code4_src 0 v={vdd}*code_bit(4)
bcode3 code3_src 0 v={vdd}*code_bit(3)
bcode2 code2_src 0 v={vdd}*code_bit(2)
bcode1 code1_src 0 v={vdd}*code_bit(1)
bcode0 code0_src 0 v={vdd}*code_bit(0)
rcode5 code5_src code5 1k
rcode4 code4_src code4 1k
rcode3 code3_src code3 1k
rcode2 code2_src code2 1k
rcode1 code1_src code1 1k
rcode0 code0_src code0 1k

* Comparator clock, once a trial up to the return and once after its wait
* The return's edge is held on node t_return, and the return's single clock pulse is moved to each chain's
* return, so that no pulse train adds time steps. The trials' train is gated while it is low.
vreturn t_return 0 dc 1
vtrain_step train_step 0 pulse(0 1 {(clock_delay-lead)*tref+tq} {tedge} {tedge} {tref-tedge} {trial*tref})
vclock_return clock_return 0 pulse(0 1 1 {tedge} {tedge} {tref-tedge} 1)
bclock clk_src 0 v={vdd}*(((time < v(t_return)) ? v(train_step) : 0) + v(clock_return))
rclk clk_src clk 1k

* Swap, changed at the return
vswap_before swap_before 0 dc 0
bswap swap_src 0 v={vdd}*(v(swap_before) + (1 - 2*v(swap_before))*min(1, max(0, (time - v(t_return))/{tedge})))
rswap swap_src swap 1k

* String and comparator, the output loaded by a synchroniser and route
xstring vdd 0 code5 code4 code3 code2 code1 code0 vref rstring
xcomp vdd 0 avg vref swap clk out ib comp
cout out 0 10f

.options method=gear reltol=3e-4
.csparam tref_v={tref}
.csparam tq_v={tq}
.csparam tedge_v={tedge}
.csparam level_v={kick_level}
.csparam trial_v={trial}
.csparam lead_v={lead}
.csparam clock_delay_v={clock_delay}
.csparam return_delay_v={return_delay}
.csparam step_bits_v={step_bits}

.control
set num_threads=1

* Refuse waits that differ between bits, leaving every figure unprinted
if step_bits_v > 0
  echo "kick deck: step_bits = 0 is the only setting it runs"
  quit 1
end

* Store the settled taps and average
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
let tree = vector(64)*0
let back = vector(64)*0
let bit_max = vector(6)*0
let codes = vector(7)
let steps = 0
let first = 0

* Run one chain for every odd code
* The chain of leaf L starts at the code before the last upward step on L's search path (32 if none) and
* follows the path to L, so each step of the tree is taken once. Swap alternates with L, as it does over
* successive searches, and changes at the return.
let leaf = 1
while leaf < 64
  let path = vector(6)
  let i = 5
  while i >= 0
    let span = 2^(i+1)
    let path[5-i] = floor(leaf/span)*span + span/2
    let i = i - 1
  end
  let first = 0
  let i = 1
  while i < 6
    if path[i] > path[i-1]
      let first = i - 1
    end
    let i = i + 1
  end
  let steps = 5 - first
  let j = 0
  while j < 7
    let codes[j] = 32
    if j <= steps
      let codes[j] = path[first + j]
    end
    let code_now = codes[j]
    alter vchain$&j dc = $&code_now
    let j = j + 1
  end
  let swap_now = floor((leaf - 1)/2) - 2*floor((leaf - 1)/4)
  alter vswap_before dc = $&swap_now
  let t_return = ((steps + 1)*trial_v - lead_v)*tref_v + tq_v
  alter vreturn dc = $&t_return
  let t_clock = t_return + return_delay_v*tref_v
  let width = tref_v - tedge_v
  alter @vclock_return[pulse] = [ 0 1 $&t_clock $&tedge_v $&tedge_v $&width 1 ]
  let t_stop = t_return + (return_delay_v + 0.5)*tref_v

  * Hold the time step to 0.5 ns, because 1 ns moved a kick of 1.9 codes by 0.1 code and 0.5 ns by 0.02.
  tran 0.5n $&t_stop
  set run_plot = $curplot
  setplot const

  * Read each step at its clock edge, and the return after its wait
  let j = 1
  while j <= steps + 1
    if j > steps
      let b = 32
      let t_edge = t_return + return_delay_v*tref_v + tedge_v/2
    else
      let b = codes[j]
      let t_edge = (j*trial_v - lead_v + clock_delay_v)*tref_v + tq_v + tedge_v/2
    end
    setplot $run_plot
    meas tran avg_at find v(avg) at=$&t_edge > /dev/null
    meas tran vref_at find v(vref) at=$&t_edge > /dev/null
    let kick_now = ((avg_at - vref_at) - (avg_dc - taps[b]))/lsb
    set kick_text = "$&kick_now"
    setplot const
    let kick = $kick_text
    if j > steps
      let back[leaf] = kick
      let bit_index = 5
    else
      let tree[b] = kick
      let span = 2
      while floor(b/span)*span = b
        let span = 2*span
      end
      let bit_index = floor(log(span/2)/log(2) + 0.5)
    end
    if abs(kick) > abs(bit_max[bit_index])
      let bit_max[bit_index] = kick
    end
    let j = j + 1
  end
  destroy $run_plot
  let leaf = leaf + 2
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
