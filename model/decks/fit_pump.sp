Pump currents, compliance, hold and presets

.include "@header@"
.include "@netlist@"

* set supply and bias
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsel1 vsel1 0 0
vsel0 vsel0 0 {vdd}
xbias vdd 0 en ready vsel1 vsel0 vset ib_vco ib_div ib_buf ib_cp ib_mon ib_qnc bias
xqnc_load_top ib_qnc ib_qnc qnc_load 0 sg13_lv_nmos w=16u l=0.5u ng=4 $ the cancelling DAC's input stack
xqnc_load qnc_load qnc_load 0 0 sg13_lv_nmos w=32u l=8u ng=32
xvco_load ib_vco ib_vco vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4
xdiv_load ib_div ib_div 0 0 sg13_lv_nmos w=4u l=0.5u
xbuf_load ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=0.5u

* set detector levels and code as static logic
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vicp3 icp3 0 0
vicp2 icp2 0 0
vicp1 icp1 0 0
vicp0 icp0 0 0
vhold hold 0 0

* hold the pump output, current positive when sourced
vout out 0 0.57
xcp vdd 0 up upb dn dnb icp3 icp2 icp1 icp0 out hold vset ib_cp cp

.control
option temp=@temp@
let preset = 0
let target = 0

* Measure every bit's sink current at 0.57 V. The source's current at DC with up held high would load the
* dump's holder past its reach, so the up current is measured from pulses in the detector run instead.
foreach bit 0 1 2 3
  alter vicp$bit dc = @vdd@
  alter vdn dc = @vdd@
  alter vdnb dc = 0
  op
  let current = -i(vout)
  echo "dn$bit = $&current"
  alter vdn dc = 0
  alter vdnb dc = @vdd@
  alter vicp$bit dc = 0
end

* measure the rest current at code 8
alter vicp3 dc = @vdd@
op
let current = i(vout)
echo "rest = $&current"

* measure the sink's compliance 0.1 V above ground at code 8
alter vdn dc = @vdd@
alter vdnb dc = 0
alter vout dc = 0.1
op
let current = -i(vout)
echo "dn_bottom = $&current"
alter vdn dc = 0
alter vdnb dc = @vdd@

* measure the hold path 30 mV above the preset
alter vhold dc = @vdd@
alter vout dc = 0.57
op
let const.preset = v(vset)
let const.target = const.preset + 0.03
alter vout dc = $&const.target
op
let current = -i(vout)
let loaded = v(vset)
echo "hold_current = $&current"
echo "preset_unloaded = $&const.preset"
echo "preset_loaded = $&loaded"
alter vhold dc = 0

* measure every preset level unloaded
foreach code 0 1 2 3
  if $code eq 0
    alter vsel1 dc = 0
    alter vsel0 dc = 0
  end
  if $code eq 1
    alter vsel1 dc = 0
    alter vsel0 dc = @vdd@
  end
  if $code eq 2
    alter vsel1 dc = @vdd@
    alter vsel0 dc = 0
  end
  if $code eq 3
    alter vsel1 dc = @vdd@
    alter vsel0 dc = @vdd@
  end
  op
  let level = v(vset)
  echo "vset$code = $&level"
end
quit
.endc
.end
