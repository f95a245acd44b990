Cancelling DAC charge per step

.include "@header@"
.include "@netlist@"
.options method=trap reltol=1e-3 trtol=1
.param per={1/150e6} t0=4n width=2n

* set supply and bias, every reference loaded as in the loop
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsel1 vsel1 0 0
vsel0 vsel0 0 {vdd}
xbias vdd 0 en ready vsel1 vsel0 vset ib_vco ib_div ib_buf ib_cp ib_mon ib_qnc bias
xvco_load ib_vco ib_vco vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4
xdiv_load ib_div ib_div 0 0 sg13_lv_nmos w=4u l=0.5u
xbuf_load ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=0.5u

* load the pump's reference with its diode, and set code 8
xib_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=6u l=1u ng=2 m=4
vicp3 icp3_src 0 {vdd}
ricp3 icp3_src icp3 1k
vicp2 icp2 0 0
vicp1 icp1 0 0
vicp0 icp0 0 0

* Load the DAC with the filter cell and the varactors, held at the level at DC only, as the loop loads it,
* because its charge a step is 10 % lower there than with cp_out held by a source. Integrate the charge
* through its own terminal on 1 pF, started at zero, because the operating point with the filter's levels
* set leaves about 1 uA in vsense at ss_hot, and an integrator that starts at 1 GOhm times that current
* then leaks it through the whole run.
xdac vdd 0 qnc4 qnc3 qnc2 qnc1 qnc0 qnc_en qnc_clk icp3 icp2 icp1 icp0 ib_qnc dac_out qnc_dac
vsense dac_out cp_out 0
xlpf 0 cp_out vtune lpf3
cvaractor vtune 0 1.8p
vlevel held 0 @vtune@
rheld held vtune 1meg
.ic v(cp_out)=@vtune@ v(vtune)=@vtune@ v(xlpf.nz)=@vtune@
fcharge 0 charge vsense 1
ccharge charge 0 1p
rcharge charge 0 1g
.ic v(charge)=0

* enable through the logic's output resistance
ven_source en_source 0 {vdd}
rqnc_en en_source qnc_en 1k

* drive the pulse from a small inverter, 2.0 ns high at t0 + k per
vclk_source clk_source 0 PULSE({vdd} 0 {t0-25p} 50p 50p {width-50p} {per})
xclk_p qnc_clk clk_source vdd vdd sg13_lv_pmos w=1u l=0.13u
xclk_n qnc_clk clk_source 0 0 sg13_lv_nmos w=0.5u l=0.13u

* Step the word through q = -15, 0 and +15 at the falling reference edges, through the logic's output
* resistance
vword4 word4 0 PWL(0 {vdd} {t0+per/2-25p} {vdd} {t0+per/2+25p} 0)
vword3 word3 0 PWL(0 0 {t0+3*per/2-25p} 0 {t0+3*per/2+25p} {vdd})
vword2 word2 0 PWL(0 0 {t0+3*per/2-25p} 0 {t0+3*per/2+25p} {vdd})
vword1 word1 0 PWL(0 0 {t0+3*per/2-25p} 0 {t0+3*per/2+25p} {vdd})
vword0 word0 0 PWL(0 {vdd} {t0+per/2-25p} {vdd} {t0+per/2+25p} 0 {t0+3*per/2-25p} 0 {t0+3*per/2+25p} {vdd})
rword4 word4 qnc4 1k
rword3 word3 qnc3 1k
rword2 word2 qnc2 1k
rword1 word1 qnc1 1k
rword0 word0 qnc0 1k

.control
set num_threads=1
option temp=@temp@
let per = 1/150e6
let t0 = 4n
let half = @vdd@/2
let tstop = t0 + 2*per + per/2 - 0.2n
tran 0.5n $&tstop 0 1n

* Measure the pulse and each pulse's charge, from just before its word changes to just before the next
meas tran width trig v(qnc_clk) val=$&half rise=1 targ v(qnc_clk) val=$&half fall=1
let edge0 = t0 - per/2 - 0.3n
let edge1 = edge0 + per
let edge2 = edge1 + per
let edge3 = edge2 + per
meas tran level0 find v(charge) at=$&edge0
meas tran level1 find v(charge) at=$&edge1
meas tran level2 find v(charge) at=$&edge2
meas tran level3 find v(charge) at=$&edge3
let charge = (level1 - level0)*1p
echo "charge0 = $&charge"
let charge = (level2 - level1)*1p
echo "charge1 = $&charge"
let charge = (level3 - level2)*1p
echo "charge2 = $&charge"
echo "width = $&width"
quit
.endc
.end
