* PFD and charge pump bench

.options method=trap
.param per={1/150e6} t0=2n lo={vdd*(1-clkon)}
.param vtset=0.57 b3=1 b2=0 b1=0 b0=0 holdon=0 vs1=0.57 vs2=0.57 rload=10 clkon=1

* Blocks under test
Vdd vdd 0 {vdd}
Xpfd vdd 0 refin divin up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb icp3 icp2 icp1 icp0 vtune hold vset ib cp

* Edge sources on their own supply
Vdrv vdrv 0 {vdd}
Vrefs refs 0 PULSE({vdd} {lo} {t0-25p} 50p 50p {per/2-50p} {per})
XMPr refin refs vdrv vdrv sg13_lv_pmos w=2u l=0.13u
XMNr refin refs 0 0 sg13_lv_nmos w=1u l=0.13u

* Divider edges, ten cycles of phase error repeated
* The pattern averages to zero phase error, so the replica loop stays balanced as it would in lock.
Vdivs divs 0 PWL(0 {vdd}
+ {t0+0*per-25p} {vdd} {t0+0*per+25p} {lo} {t0+0*per+per/2-25p} {lo} {t0+0*per+per/2+25p} {vdd}
+ {t0+1*per-25p} {vdd} {t0+1*per+25p} {lo} {t0+1*per+per/2-25p} {lo} {t0+1*per+per/2+25p} {vdd}
+ {t0+2*per+20p-25p} {vdd} {t0+2*per+20p+25p} {lo} {t0+2*per+20p+per/2-25p} {lo} {t0+2*per+20p+per/2+25p} {vdd}
+ {t0+3*per-20p-25p} {vdd} {t0+3*per-20p+25p} {lo} {t0+3*per-20p+per/2-25p} {lo} {t0+3*per-20p+per/2+25p} {vdd}
+ {t0+4*per+100p-25p} {vdd} {t0+4*per+100p+25p} {lo} {t0+4*per+100p+per/2-25p} {lo} {t0+4*per+100p+per/2+25p} {vdd}
+ {t0+5*per-100p-25p} {vdd} {t0+5*per-100p+25p} {lo} {t0+5*per-100p+per/2-25p} {lo} {t0+5*per-100p+per/2+25p} {vdd}
+ {t0+6*per+500p-25p} {vdd} {t0+6*per+500p+25p} {lo} {t0+6*per+500p+per/2-25p} {lo} {t0+6*per+500p+per/2+25p} {vdd}
+ {t0+7*per-500p-25p} {vdd} {t0+7*per-500p+25p} {lo} {t0+7*per-500p+per/2-25p} {lo} {t0+7*per-500p+per/2+25p} {vdd}
+ {t0+8*per-25p} {vdd} {t0+8*per+25p} {lo} {t0+8*per+per/2-25p} {lo} {t0+8*per+per/2+25p} {vdd}
+ {t0+9*per-25p} {vdd} {t0+9*per+25p} {lo} {t0+9*per+per/2-25p} {lo} {t0+9*per+per/2+25p} {vdd}
+ {10*per} {vdd}) r=0
XMPd divin divs vdrv vdrv sg13_lv_pmos w=2u l=0.13u
XMNd divin divs 0 0 sg13_lv_nmos w=1u l=0.13u

* Hold and code inputs
Vholds holds 0 {vdd*(1-holdon)}
XMPh hold holds vdrv vdrv sg13_lv_pmos w=2u l=0.13u
XMNh hold holds 0 0 sg13_lv_nmos w=1u l=0.13u
V3 c3 0 {b3*vdd}
V2 c2 0 {b2*vdd}
V1 c1 0 {b1*vdd}
V0 c0 0 {b0*vdd}
XR3 c3 icp3 0 rppd w=0.5u l=2u
XR2 c2 icp2 0 rppd w=0.5u l=2u
XR1 c1 icp1 0 rppd w=0.5u l=2u
XR0 c0 icp0 0 rppd w=0.5u l=2u

* Reference current from a mirror
Iref pref 0 50u
XMPb1 pref pref vdrv vdrv sg13_lv_pmos w=8u l=1u
XMPb2 ib pref vdrv vdrv sg13_lv_pmos w=8u l=1u

* Preset voltage through about 100 ohm of buffer output
Vvset vsets 0 PULSE({vs1} {vs2} 1n 1n 1n 1 2)
XRvset vsets vset 0 rppd w=2u l=0.75u

* Tune node held for current, or loaded by the filter for hold
* Hold the node through 10 ohm into C2 of the filter. A source straight on the node rings from
* step to step under trap, which spoils its current.
Vt vtheld 0 {vtset}
Rt vtheld vtune {rload}
XCf2 vtune 0 cap_cmim w=63u l=63u
XRf1 vtune vfilt 0 rppd w=0.5u l=10.4u
XCf1 vfilt 0 cap_cmim w=216u l=216u
.csparam supply={vdd}

.control
set num_threads=1
let per = 1/150e6
let t0 = 2n
let half = supply/2
let failed = 0
set tstep = 20p

* Pulsed runs: code, tune voltage
foreach run 1 2 3 4 5
  if $run = 1
    alterparam vtset=0.57
    alterparam b3=1
    alterparam b0=0
    let base = 10*per
    set label = "code 8 at 0.57 V"
  end
  if $run = 2
    alterparam vtset=0.30
    let base = 0
    set label = "code 8 at 0.30 V"
  end
  if $run = 3
    alterparam vtset=0.85
    set label = "code 8 at 0.85 V"
  end
  if $run = 4
    alterparam vtset=0.57
    alterparam b3=0
    alterparam b0=1
    set label = "code 1 at 0.57 V"
  end
  if $run = 5
    alterparam b3=1
    alterparam b2=1
    alterparam b1=1
    set label = "code 15 at 0.57 V"
  end
  reset
  let tstop = base + t0 + 8*per
  tran $tstep $&tstop
  let edge = base + t0

  * Charge in every cycle of the pattern
  foreach k 0 1 2 3 4 5 6 7
    let a = edge + $k*per - per/2
    let b = edge + $k*per + per/2
    let q = 1
    meas tran q integ i(vt) from=$&a to=$&b > /dev/null
    if q = 1
      let failed = failed + 1
    end
    let q$k = q
  end

  * Currents from the extra 500 ps of each pulse
  let iup = (q6 - q1)/500p
  let idn = (q1 - q7)/500p
  set iup$run = "$&iup"
  set idn$run = "$&idn"
  let iupu = iup*1e6
  let idnu = idn*1e6
  echo "pfd_cp: $label: up $&iupu uA, down $&idnu uA"

  if $run = 1
    set q0 = "$&q0"
    set qp20 = "$&q2"
    set qm20 = "$&q3"
    set qp100 = "$&q4"
    set qm100 = "$&q5"

    * Reset pulse at zero phase error
    let a = edge - 100p
    let wrst = -1
    meas tran wrst trig v(xpfd.rst) val=$&half rise=1 td=$&a targ v(xpfd.rst) val=$&half fall=1 td=$&a > /dev/null
    if wrst < 0
      let failed = failed + 1
    end
    set wrst = "$&wrst"

    * Supply power over two quiet cycles
    let a = edge + 8*per - per/2
    let b = edge + 10*per - per/2
    let isup = 1
    meas tran isup avg i(vdd) from=$&a to=$&b > /dev/null
    if isup > 0
      let failed = failed + 1
    end
    let pwr = -isup*supply
    set pwr = "$&pwr"
  end
end

* Hold: preset steps from 0 to 0.85 V with the clocks stopped
alterparam clkon=0
alterparam holdon=1
alterparam vs1=0
alterparam vs2=0.85
alterparam rload=1e12
reset
tran 5n 3u
let tset = -1
meas tran tset when v(vtune)=0.845 rise=1 > /dev/null
if tset < 0
  let failed = failed + 1
end
let hold_ns = (tset - 1n)*1e9
echo "pfd_cp: hold settled after $&hold_ns ns"

* Figures
if failed > 0
  echo "pfd_cp: $&failed measurements failed"
else
  let iu1 = $iup1
  let id1 = $idn1
  let icp_ua = (iu1 + id1)/2*1e6
  let mm1 = abs($iup1 - $idn1)/(($iup1 + $idn1)/2)*100
  let mm2 = abs($iup2 - $idn2)/(($iup2 + $idn2)/2)*100
  let mm3 = abs($iup3 - $idn3)/(($iup3 + $idn3)/2)*100
  let worst = mm1
  if mm2 > worst
    let worst = mm2
  end
  if mm3 > worst
    let worst = mm3
  end
  let mismatch_pct = worst
  let icp_code1_ua = ($iup4 + $idn4)/2*1e6
  let icp_code15_ua = ($iup5 + $idn5)/2*1e6
  let reset_pulse_ps = $wrst*1e12
  let charge_m100_fc = $qm100*1e15
  let charge_m20_fc = $qm20*1e15
  let charge_0_fc = $q0*1e15
  let charge_p20_fc = $qp20*1e15
  let charge_p100_fc = $qp100*1e15
  let hold_settle_ns = hold_ns
  let power_mw = $pwr*1e3
  print icp_ua mismatch_pct icp_code1_ua icp_code15_ua reset_pulse_ps
  print charge_m100_fc charge_m20_fc charge_0_fc charge_p20_fc charge_p100_fc
  print hold_settle_ns power_mw
end
.endc

.end
