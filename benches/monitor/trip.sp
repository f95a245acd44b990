* Comparator trip in both search directions

* One comparison a slot of four reference cycles, cmp_clk high in the second
.param tref=6.6667n
.param tslot={4*tref}
.param tq=100p
.param tedge=80p

* Slots of the four configurations: code 16 straight and swapped, then code 47 swapped and straight
* Each one settles, searches the trip by halving, and then ramps across it up and down. The swapped
* searches start from the negated trip before them, so they need a short reach. After a swap change the
* average drifts back over a few slots, so those configurations settle three slots: with one, the search in
* one sample ended 0.07 mV from the trip and the ramp found no turn.
.param nramp=8
.param ramp_step=0.02m
.param settle0=1
.param settle1=3
.param settle2=4
.param settle3=3
.param sar0=11
.param sar1=5
.param sar2=8
.param sar3=5
.param reach0=32m
.param reach1=0.5m
.param reach2=4m
.param reach3=0.5m
.param start0=0
.param start1={start0+settle0+sar0+2*nramp}
.param start2={start1+settle1+sar1+2*nramp}
.param start3={start2+settle2+sar2+2*nramp}
.param slots={start3+settle3+sar3+2*nramp}
.param tstop={slots*tslot+tref}

* Supply and comparator bias
vsup vdd 0 {vdd}
iib vdd ib 50u

* Codes and the tree in their place
* Code 16 is 010000 and code 47 is 101111, so every bit changes once, where the third configuration starts.
* The real string runs only in the operating points and AC runs that read its tap and output impedance at
* both codes, because its selection tree costs several times the comparator in every time step. The
* transient then puts each tap behind that resistance and capacitance. The string keeps its place between
* the filter and the comparator in the netlist, so that both keep the mismatch they have with it.
.param code_low=16
.param code_high=47
.param tcode={start2*tslot+tq}
.param use_string=1
.param tree_r_low=30k
.param tree_r_high=30k
.param tree_c_low=30f
.param tree_c_high=30f
.param tswap1={start1*tslot+tq}
.param tswap3={start3*tslot+tq}
vswap swap_src 0 pwl(0 0 {tswap1} 0 {tswap1+tedge} {vdd} {tswap3} {vdd} {tswap3+tedge} 0)
rswap swap_src swap 1k

* Comparator clock
vclk clk_src 0 pulse(0 {vdd} {tref+tq} {tedge} {tedge} {tref-tedge} {tslot})
rclk clk_src clk 1k

* Detector filter, a copy of its three sections with the drive node on the tap
.param tap_low={vdd*(0.40+0.20*code_low/63)}
.param tap_high={vdd*(0.40+0.20*code_high/63)}
vdrive drive 0 pwl(0 {tap_low} {tcode} {tap_low} {tcode+1n} {tap_high})
xfilter1_r drive f1 0 rppd w=0.5u l=96u b=0
xfilter1_c f1 0 cap_cmim w=3.2u l=3.2u
xfilter2_r f1 f2 0 rppd w=0.5u l=96u b=0
xfilter2_c f2 0 cap_cmim w=3.2u l=3.2u
xfilter3_r f2 avg 0 rppd w=0.5u l=96u b=0
xfilter3_c avg 0 cap_cmim w=3.2u l=3.2u

* Halving search, raising inn while out is high
* Each move falls 1.5 cycles after cmp_clk rises, when out has settled. The shift on inn is an ideal
* source in series with the string's output, so the string's impedance stays on inn.
.param move={2.5*tref}
vsar0 window0 0 pulse(0 1 {(start0+settle0)*tslot+move} 100p 100p {0.5*tref-100p} {tslot} {sar0})
vsar1 window1 0 pulse(0 1 {(start1+settle1)*tslot+move} 100p 100p {0.5*tref-100p} {tslot} {sar1})
vsar2 window2 0 pulse(0 1 {(start2+settle2)*tslot+move} 100p 100p {0.5*tref-100p} {tslot} {sar2})
vsar3 window3 0 pulse(0 1 {(start3+settle3)*tslot+move} 100p 100p {0.5*tref-100p} {tslot} {sar3})
bstep 0 search i={2p/tref}*(2*v(out)/{vdd}-1)*(1-2*v(swap_src)/{vdd})*(
+ v(window0)*{reach0}*pow(2, -1-floor((time-{(start0+settle0)*tslot+move})/{tslot}))
+ + v(window1)*{reach1}*pow(2, -1-floor((time-{(start1+settle1)*tslot+move})/{tslot}))
+ + v(window2)*{reach2}*pow(2, -1-floor((time-{(start2+settle2)*tslot+move})/{tslot}))
+ + v(window3)*{reach3}*pow(2, -1-floor((time-{(start3+settle3)*tslot+move})/{tslot})))
csearch search 0 1p
rsearch search 0 1e12

* Ramps of inp - inn from below the search's last level up across it and back down, a step a slot
.param low={-(nramp-1)*ramp_step/2}
.param high={(nramp-1)*ramp_step/2}
.param ramp0={(start0+settle0+sar0-1)*tslot+move+0.5*tref}
.param ramp1={(start1+settle1+sar1-1)*tslot+move+0.5*tref}
.param ramp2={(start2+settle2+sar2-1)*tslot+move+0.5*tref}
.param ramp3={(start3+settle3+sar3-1)*tslot+move+0.5*tref}
.param tramp={(nramp-1)*tslot}
vramp ramp 0 pwl(0 0
+ {ramp0} 0 {ramp0+100p} {low} {ramp0+tramp} {high} {ramp0+tramp+tslot} {high} {ramp0+2*tramp+tslot} {low}
+ {ramp0+2*tramp+2*tslot} {low} {ramp0+2*tramp+2*tslot+100p} 0
+ {ramp1} 0 {ramp1+100p} {low} {ramp1+tramp} {high} {ramp1+tramp+tslot} {high} {ramp1+2*tramp+tslot} {low}
+ {ramp1+2*tramp+2*tslot} {low} {ramp1+2*tramp+2*tslot+100p} 0
+ {ramp2} 0 {ramp2+100p} {low} {ramp2+tramp} {high} {ramp2+tramp+tslot} {high} {ramp2+2*tramp+tslot} {low}
+ {ramp2+2*tramp+2*tslot} {low} {ramp2+2*tramp+2*tslot+100p} 0
+ {ramp3} 0 {ramp3+100p} {low} {ramp3+tramp} {high} {ramp3+tramp+tslot} {high} {ramp3+2*tramp+tslot} {low}
+ {ramp3+2*tramp+2*tslot} {low} {ramp3+2*tramp+2*tslot+100p} 0)

* String at the configuration's code, or its tap behind the tree, shifted onto inn
.if (use_string == 1)
vcode5 code5 0 {vdd*(floor(code_high/32)-2*floor(code_high/64))}
vcode4 code4 0 {vdd*(floor(code_high/16)-2*floor(code_high/32))}
vcode3 code3 0 {vdd*(floor(code_high/8)-2*floor(code_high/16))}
vcode2 code2 0 {vdd*(floor(code_high/4)-2*floor(code_high/8))}
vcode1 code1 0 {vdd*(floor(code_high/2)-2*floor(code_high/4))}
vcode0 code0 0 {vdd*(code_high-2*floor(code_high/2))}
xstring vdd 0 code5 code4 code3 code2 code1 code0 vtree rstring
iprobe 0 vtree dc 0 ac 1
vstring vstring 0 {tap_high}
.else
vtap tap 0 pwl(0 {tap_low} {tcode} {tap_low} {tcode+tedge} {tap_high})
vselect high_code 0 pwl(0 0 {tcode} 0 {tcode+tedge} 1)
btree tap vstring i=(v(tap)-v(vstring))/({tree_r_low}+{tree_r_high-tree_r_low}*v(high_code))
ctree_low vstring low_plate {tree_c_low}
ctree_high vstring high_plate {tree_c_high}
bplate_low low_plate 0 v=v(high_code)*v(vstring)
bplate_high high_plate 0 v=(1-v(high_code))*v(vstring)
.endif
bshift inn vstring v=(1-2*v(swap_src)/{vdd})*v(search)-v(ramp)

* Comparator, its output loaded by a synchroniser and route
xcomp vdd 0 avg inn swap clk out ib comp
cout out 0 10f

* Tighter than the comp bench, because at reltol=3e-4 the trips at ss_hot read up to 0.06 mV away from
* those at 3e-5, against 0.02 mV at 1e-4.
.options method=gear reltol=1e-4
.csparam tref_v={tref}
.csparam tslot_v={tslot}
.csparam tq_v={tq}
.csparam tedge_v={tedge}
.csparam nramp_v={nramp}
.csparam first0={start0+settle0+sar0}
.csparam first1={start1+settle1+sar1}
.csparam first2={start2+settle2+sar2}
.csparam first3={start3+settle3+sar3}
.csparam tstop_v={tstop}
.csparam code_low_v={code_low}
.csparam code_high_v={code_high}

.control
set num_threads=1

* Read the tap and the tree's impedance at 1 MHz at both codes
op
let supply = v(vdd)
let tap = v(vtree)
set tap_high_v = "$&tap"
ac lin 1 1meg 1meg
let admittance = 1/v(vtree)
let r_tree = 1/real(admittance)
let c_tree = imag(admittance)/(2*pi*1e6)
set r_high_v = "$&r_tree"
set c_high_v = "$&c_tree"
let k = 0
while k < 6
  let level = op1.supply*(floor(code_low_v/2^k) - 2*floor(code_low_v/2^(k+1)))
  alter vcode$&k dc = $&level
  let k = k + 1
end
op
let tap = v(vtree)
set tap_low_v = "$&tap"
ac lin 1 1meg 1meg
let admittance = 1/v(vtree)
let r_tree = 1/real(admittance)
let c_tree = imag(admittance)/(2*pi*1e6)
set r_low_v = "$&r_tree"
set c_low_v = "$&c_tree"
let r_low_kohm = 1e-3*$r_low_v
let c_low_ff = 1e15*$c_low_v
let r_high_kohm = 1e-3*$r_high_v
let c_high_ff = 1e15*$c_high_v
set p3 = _kohm
set p4 = _ff
set code = "$&code_low_v"
set p1 = tree_r_$code
set p2 = tree_c_$code
echo "$p1$p3 = $&r_low_kohm"
echo "$p2$p4 = $&c_low_ff"
set code = "$&code_high_v"
set p1 = tree_r_$code
set p2 = tree_c_$code
echo "$p1$p3 = $&r_high_kohm"
echo "$p2$p4 = $&c_high_ff"

* Drive the filter onto the taps, and run the searches without the string
alterparam use_string = 0
alterparam tap_low = $tap_low_v
alterparam tap_high = $tap_high_v
alterparam tree_r_low = $r_low_v
alterparam tree_r_high = $r_high_v
alterparam tree_c_low = $c_low_v
alterparam tree_c_high = $c_high_v
reset
tran 1n $&tstop_v
let half = v(vdd)[0]/2

* Read each ramp's first turn
* The trip is the middle of inp - inn at the clock edges of the last decision before the turn and the
* first one after it. A ramp that does not start on the far side and turn reads 999.
let firsts = vector(4)
let firsts[0] = first0
let firsts[1] = first1
let firsts[2] = first2
let firsts[3] = first3
let codes = vector(4)
let codes[0] = code_low_v
let codes[1] = code_low_v
let codes[2] = code_high_v
let codes[3] = code_high_v
let swaps = vector(4)
let swaps[0] = 0
let swaps[1] = 1
let swaps[2] = 1
let swaps[3] = 0
let m = 0
while m < 4
  let direction = 0
  while direction < 2
    let trip = 999
    let seen = 0
    let last_diff = 0
    let j = 0
    while j < nramp_v
      let slot = firsts[m] + direction*nramp_v + j
      let t_edge = slot*tslot_v + tref_v + tq_v + tedge_v/2
      let t_out = slot*tslot_v + 3*tref_v
      meas tran p_at find v(avg) at=$&t_edge > /dev/null
      meas tran n_at find v(inn) at=$&t_edge > /dev/null
      meas tran out_at find v(out) at=$&t_out > /dev/null
      let diff = p_at - n_at
      let before = 0
      if out_at < half
        let before = 1 - direction
      else
        let before = direction
      end
      if before
        let seen = 1
        let last_diff = diff
      else
        if seen
          if trip = 999
            let trip = 500*(last_diff + diff)
          end
        end
      end
      let j = j + 1
    end
    let code_now = codes[m]
    let swap_now = swaps[m]
    set code = "$&code_now"
    set swap = "$&swap_now"
    set p1 = trip_up_$code
    if direction = 1
      set p1 = trip_down_$code
    end
    set p2 = _$swap
    set p3 = _mv
    echo "$p1$p2$p3 = $&trip"
    let direction = direction + 1
  end
  let m = m + 1
end
.endc
.end
