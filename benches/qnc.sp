* Cancelling DAC bench, charge of each pulse
.include "@header@"
.include "@netlist@"
.include "@nodesets@"

* Tight step control
* The default trtol of 7 left up to 0.2 fC of truncation error on a 40 fC pulse at ss_hot, 0.7 % of
* the halves figure. With trtol 1 a pulse reads within 0.08 fC of reltol 1e-4 or 2e-5, where
* reltol alone needs twice the CPU time.
.options method=trap reltol=1e-3 trtol=1

.param per={1/150e6} t0=4n width=2n
.param code=@code@ reference=@reference@
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.csparam supply={vdd}
.csparam code={code}
.csparam reference={reference}

* DAC on its own supply, so its power is its own
* Its reference is the current that the bias block gives it in the reference deck, where the same
* DAC, drawn with the same mismatch, loads the block.
vdac vdac 0 {vdd}
xdac vdac 0 qnc4 qnc3 qnc2 qnc1 qnc0 qnc_en qnc_clk icp3 icp2 icp1 icp0 ib_qnc dac_out qnc_dac
vbias vbias 0 {vdd}
ireference vbias ib_qnc {reference}

* Filter on the output, held at the level through 3 ohm and 100 pF
* The hold's time constant of 0.3 ns keeps the trapezoidal rule from ringing on the node, and the
* DAC's charge is read from its own terminal current, so the hold's path does not enter it.
vsense dac_out cp_out 0
xlpf 0 cp_out vtune lpf3
xvaractor vtune 0 cap_cmim w=28u l=28u
vt vtheld 0 0.57
rt vtheld cp_out 3
chold cp_out 0 100p

* Charge into cp_out, integrated on 1 pF
* The resistor gives the node its DC level, the DAC's leakage across 1 GOhm, and at 1 ms it takes nothing
* measurable from a 20 ns run.
fcharge 0 charge vsense 1
ccharge charge 0 1p
rcharge charge 0 1g

* Static controls through the logic's output resistance
vhigh high 0 {vdd}
rqnc_en high qnc_en 1k
vcode3 code3 0 {b3*vdd}
vcode2 code2 0 {b2*vdd}
vcode1 code1 0 {b1*vdd}
vcode0 code0 0 {b0*vdd}
rcode3 code3 icp3 1k
rcode2 code2 icp2 1k
rcode1 code1 icp1 1k
rcode0 code0 icp0 1k

* Divider pulse from a small inverter, 2.0 ns high at t0 + k per
vdrive vdrive 0 {vdd}
vclk_source clk_source 0 PULSE({vdd} 0 {t0-25p} 50p 50p {width-50p} {per})
xclk_p qnc_clk clk_source vdrive vdrive sg13_lv_pmos w=1u l=0.13u
xclk_n qnc_clk clk_source 0 0 sg13_lv_nmos w=0.5u l=0.13u

* Word through the logic's output resistance, changing at the falling reference edges
* Each level runs q = -15, 0 and +15 after its operating point, so that the sign bit and then the
* lower bits change between measured pulses.
vword4 word4 0 PWL(0 {vdd} {t0+per-per/2-25p} {vdd} {t0+per-per/2+25p} 0)
vword3 word3 0 PWL(0 0 {t0+2*per-per/2-25p} 0 {t0+2*per-per/2+25p} {vdd})
vword2 word2 0 PWL(0 0 {t0+2*per-per/2-25p} 0 {t0+2*per-per/2+25p} {vdd})
vword1 word1 0 PWL(0 0 {t0+2*per-per/2-25p} 0 {t0+2*per-per/2+25p} {vdd})
vword0 word0 0 PWL(0 {vdd} {t0+per-per/2-25p} {vdd} {t0+per-per/2+25p} 0 {t0+2*per-per/2-25p} 0 {t0+2*per-per/2+25p} {vdd})
rword4 word4 qnc4 1k
rword3 word3 qnc3 1k
rword2 word2 qnc2 1k
rword1 word1 qnc1 1k
rword0 word0 qnc0 1k

.control
set num_threads=1
echo "qnc: code $&code, reference $&reference A, cp_out at 0.57, 0.30 and 0.85 V, q = -15, 0 and +15"

* Run 0.57 V first, the level of the nodesets, whose operating point then needs no gmin stepping

* Keep every result in the constants plot, which every later plot sees
setplot const
let per = 1/150e6
let t0 = 4n
let half = supply/2
let failed = 0
compose run_level values 0.57 0.30 0.85
compose pulse_q values (-15) 0 15
let runs = length(run_level)
let pulses = length(pulse_q)
let rows = runs*pulses
let row_level = vector(rows)
let row_q = vector(rows)
let row_charge = vector(rows)
let row_width = vector(rows)
let power = -1

let run = 0
while run < runs
  let level = run_level[run]
  alter vt dc = $&level
  let tstop = t0 + (pulses - 1)*per + per/2 - 0.2n
  tran 0.5n $&tstop 0 1n

  * Measure the pulse width at qnc_clk
  let width = -1
  meas tran width trig v(qnc_clk) val=$&half rise=1 targ v(qnc_clk) val=$&half fall=1 > /dev/null
  if width < 0
    let failed = failed + 1
  end

  * Take each pulse's charge from just before its word changes to just before the next change
  let k = 0
  while k < pulses
    let a = t0 + k*per - per/2 - 0.3n
    let b = a + per
    if a < 0
      let a = 0
    end
    let start = 1
    let stop = 1
    meas tran start find v(charge) at=$&a > /dev/null
    meas tran stop find v(charge) at=$&b > /dev/null
    if start = 1 or stop = 1
      let failed = failed + 1
    end
    let index = run*pulses + k
    let row_level[index] = level
    let row_q[index] = pulse_q[k]
    let row_charge[index] = (stop - start)*1p
    let row_width[index] = width
    let q_now = pulse_q[k]
    let charge_fc = (stop - start)*1e3
    echo "qnc: $&level V, q = $&q_now, $&charge_fc fC"
    let k = k + 1
  end

  * Average the DAC's supply over the cycle of q = 0 at 0.57 V
  if abs(level - 0.57) < 1m
    let a = t0 + per - per/2 - 0.3n
    let b = a + per
    let idac = 1
    meas tran idac avg i(vdac) from=$&a to=$&b > /dev/null
    if idac > 0
      let failed = failed + 1
    end
    let power = -idac*supply
  end
  let run = run + 1
end

* Write the table that qnc_post.py reads
if failed > 0
  echo "qnc: error: $&failed measurements failed"
else
  set wr_singlescale
  set wr_vecnames
  setplot new
  let index_row = vector(const.rows)
  let level_v = const.row_level
  let q = const.row_q
  let charge_c = const.row_charge
  let width_s = const.row_width
  setscale index_row
  wrdata qnc_charges.txt level_v q charge_c width_s
  let power_w = const.power
  echo "power_w = $&power_w"
end
.endc

.end
