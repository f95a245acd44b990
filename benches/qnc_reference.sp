* Cancelling DAC bench, reference and pump current
.include "@header@"
.include "@netlist@"
.include "@nodesets@"
.param code=@code@
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.csparam supply={vdd}
.csparam code={code}

* DAC first, at rest with its output at 0.57 V and the pulse deck's first word, q = -15
* It comes first so that its devices draw the same mismatch as in the pulse deck, where it is the
* first instance too, and the bias and pump draw theirs after it.
vdac vdac 0 {vdd}
xdac vdac 0 word4 word3 word2 word1 word0 high 0 icp3 icp2 icp1 icp0 dac_in dac_out qnc_dac
vdac_out dac_out 0 0.57

* Bias block on its own supply, its reference to the DAC metered
vbias vbias 0 {vdd}
xbias vbias 0 en ready vsel1 vsel0 vset ib_vco ib_div ib_buf ib_cp ib_mon ib_qnc bias
vreference ib_qnc dac_in 0
xload_vco ib_vco ib_vco vbias vbias sg13_lv_pmos w=8u l=1u ng=4
xload_div ib_div ib_div 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload_mon ib_mon ib_mon 0 0 sg13_lv_nmos w=2u l=1u m=5

* Pump idle on the same code, its output held at the level
* Idle, its sink units sink through the replica switch at the replica node, which its amplifier
* holds at the output, so their current is the pulse current at that output voltage.
vdd vdd 0 {vdd}
xcp vdd 0 up upb dn dnb icp3 icp2 icp1 icp0 pump_out hold vset ib_cp cp
vpump pump_out 0 0.57

* Static controls through the logic's output resistance
vhigh high 0 {vdd}
ren high en 1k
rvsel1 high vsel1 1k
rvsel0 high vsel0 1k
rhold 0 hold 1k
rup 0 up 1k
rupb high upb 1k
rdn 0 dn 1k
rdnb high dnb 1k
rword4 high word4 1k
rword3 0 word3 1k
rword2 0 word2 1k
rword1 0 word1 1k
rword0 high word0 1k
vcode3 code3 0 {b3*vdd}
vcode2 code2 0 {b2*vdd}
vcode1 code1 0 {b1*vdd}
vcode0 code0 0 {b0*vdd}
rcode3 code3 icp3 1k
rcode2 code2 icp2 1k
rcode1 code1 icp1 1k
rcode0 code0 icp0 1k

.control
set num_threads=1
echo "qnc_reference: code $&code, pump output at 0.30, 0.57 and 0.85 V"
op
wrnodev qnc_reference.ic
let reference = i(vreference)
echo "reference_a = $&reference"

* Sum the four sink branches, the disabled ones carrying their leakage
* Each sweep starts from the operating point at 0.57 V, where the nodesets hold, and steps from
* there, because an operating point at another level starts again from gmin stepping.
setplot const
compose pump values 0 0 0
let failed = 0
save @n.xcp.xsink0.nsg13_lv_nmos[ids] @n.xcp.xsink1.nsg13_lv_nmos[ids] @n.xcp.xsink2.nsg13_lv_nmos[ids] @n.xcp.xsink3.nsg13_lv_nmos[ids] pump_out
dc vpump 0.57 0.30 -0.09
let sunk = @n.xcp.xsink0.nsg13_lv_nmos[ids] + @n.xcp.xsink1.nsg13_lv_nmos[ids] + @n.xcp.xsink2.nsg13_lv_nmos[ids] + @n.xcp.xsink3.nsg13_lv_nmos[ids]
let last = length(sunk) - 1
if abs(v(pump_out)[last] - 0.30) > 1m
  let failed = failed + 1
end
let pump[0] = sunk[last]
let pump[1] = sunk[0]
dc vpump 0.57 0.85 0.07
let sunk = @n.xcp.xsink0.nsg13_lv_nmos[ids] + @n.xcp.xsink1.nsg13_lv_nmos[ids] + @n.xcp.xsink2.nsg13_lv_nmos[ids] + @n.xcp.xsink3.nsg13_lv_nmos[ids]
let last = length(sunk) - 1
if abs(v(pump_out)[last] - 0.85) > 1m
  let failed = failed + 1
end
let pump[2] = sunk[last]
if failed > 0
  echo "qnc_reference: error: a sweep missed its end level"
else
  let pump_030 = pump[0]
  let pump_057 = pump[1]
  let pump_085 = pump[2]
  echo "pump_030_a = $&pump_030"
  echo "pump_057_a = $&pump_057"
  echo "pump_085_a = $&pump_085"
end
.endc
.end
