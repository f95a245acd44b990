* Loop filter bench

* pump output into the filter
ipa 0 cpa dc 0 ac 1
lhold_a cpa vbias 1k $ holds the lock level at DC, where the varactors' leakage would pull a resistor's hold, and is open against the filter from 10 kHz up
vbias vbias 0 0.57
xa 0 cpa vta lpf3

* copy of the oscillator's varactors on vtune, gates held at ground through their bias rppd
vdd vdd 0 {vdd}
xvar_p vta gate_p vta vdd sg13_lv_pmos w=2u l=0.26u ng=1 m=130 rfmode=1
xvar_n vta gate_n vta vdd sg13_lv_pmos w=2u l=0.26u ng=1 m=130 rfmode=1
xbias_p gate_p 0 0 rppd w=1u l=10u
xbias_n gate_n 0 0 rppd w=1u l=10u

* second copy with vtune held, so that R3 can be taken out of the input admittance
ipb 0 cpb dc 0 ac 1
xb 0 cpb vtb lpf3
vm3 vtb vbias 0

* third copy with the loop top's own loads on cp_out at the lock level: the pump idle with hold low at
* code 8 and the cancelling DAC between pulses at word 0, both on the bias cell, and the varactors' copy
ipc 0 cpc dc 0 ac 1
lhold_c cpc vbias 1k $ as lhold_a
xc 0 cpc vtc lpf3
xvarc_p vtc gatec_p vtc vdd sg13_lv_pmos w=2u l=0.26u ng=1 m=130 rfmode=1
xvarc_n vtc gatec_n vtc vdd sg13_lv_pmos w=2u l=0.26u ng=1 m=130 rfmode=1
xbiasc_p gatec_p 0 0 rppd w=1u l=10u
xbiasc_n gatec_n 0 0 rppd w=1u l=10u
ven en 0 {vdd}
vsel1 vsel1 0 0
vsel0 vsel0 0 {vdd}
xbias vdd 0 en ready vsel1 vsel0 vset ib_vco ib_div ib_buf ib_cp ib_mon ib_qnc bias
xvco_load ib_vco ib_vco vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4
xdiv_load ib_div ib_div 0 0 sg13_lv_nmos w=4u l=0.5u
xbuf_load ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=0.5u
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vicp3 icp3 0 {vdd}
vicp2 icp2 0 0
vicp1 icp1 0 0
vicp0 icp0 0 0
vhold hold 0 0
xcp vdd 0 up upb dn dnb icp3 icp2 icp1 icp0 cpc hold vset ib_cp cp
vqnc_en qnc_en 0 {vdd}
vqnc_clk qnc_clk 0 0
vqnc4 qnc4 0 0
vqnc3 qnc3 0 0
vqnc2 qnc2 0 0
vqnc1 qnc1 0 0
vqnc0 qnc0 0 0
xqnc vdd 0 qnc4 qnc3 qnc2 qnc1 qnc0 qnc_en qnc_clk icp3 icp2 icp1 icp0 ib_qnc cpc qnc_dac

.options method=trap

.control
set num_threads=1
echo "lpf3: input admittance at 1 kHz, 100 MHz and 1 MHz"

* total capacitance at low frequency
ac lin 1 1k 1k
let w = 2*pi*frequency
let r3 = real(v(cpb)/i(vm3))
let y12 = (1 - i(vm3))/v(cpb)
let c12 = imag(y12)/w
set c12 = $&c12
set r3 = $&r3

* C2 from the high-frequency susceptance
ac lin 1 100meg 100meg
let w = 2*pi*frequency
let y12 = (1 - i(vm3))/v(cpb)
let c2 = imag(y12)/w
set c2 = $&c2

* R1 and C1 from the series branch at 1 MHz
ac lin 1 1meg 1meg
let w = 2*pi*frequency
let y12 = (1 - i(vm3))/v(cpb)
let z1 = 1/(y12 - j(w*$c2))
let r1 = real(z1)
let c1s = -1/(w*imag(z1))
set r1 = $&r1
set c1s = $&c1s
echo "lpf3: C1 from the series branch (F)" $c1s

* open loop from the measured transimpedance
echo "lpf3: open loop from 10 kHz to 1 GHz"
ac dec 200 10k 1g
let icp = 100e-6
let kvco = 500e6
let ndiv = 4e9/150e6
let tdelay = 0.5e-9
let s = j(2*pi*frequency)
let g = icp*kvco*v(vta)/(s*ndiv)*exp(-s*tdelay)
let gm = mag(g)

* crossover, interpolated on a log scale
let k = mean(gm gt 1)*length(frequency) - 1
let f0 = real(frequency[k])
let f1 = real(frequency[k + 1])
let a0 = ln(gm[k])
let a1 = ln(gm[k + 1])
let x = a0/(a0 - a1)
let fc_mhz = f0*exp(x*ln(f1/f0))/1e6

* phase margin is the phase of -G at the crossover
let pneg = cph(-1*g)*180/pi
let pm_deg = pneg[k] + x*(pneg[k + 1] - pneg[k])

* closed-loop peaking
let h = g/(1 + g)
let peaking_db = vecmax(db(h))

* the same with the pump's and the DAC's loads on cp_out
let gl = icp*kvco*v(vtc)/(s*ndiv)*exp(-s*tdelay)
let gml = mag(gl)
let k = mean(gml gt 1)*length(frequency) - 1
let a0 = ln(gml[k])
let a1 = ln(gml[k + 1])
let x = a0/(a0 - a1)
let f0 = real(frequency[k])
let f1 = real(frequency[k + 1])
let fc_loaded_mhz = f0*exp(x*ln(f1/f0))/1e6
let pnegl = cph(-1*gl)*180/pi
let pm_loaded_deg = pnegl[k] + x*(pnegl[k + 1] - pnegl[k])
let hl = gl/(1 + gl)
let peaking_loaded_db = vecmax(db(hl))

* figures
let r1_kohm = $r1/1e3
let c1_pf = ($c12 - $c2)*1e12
let c2_pf = $c2*1e12
let r3_kohm = $r3/1e3
print r1_kohm c1_pf c2_pf r3_kohm fc_mhz pm_deg peaking_db fc_loaded_mhz pm_loaded_deg peaking_loaded_db

* Read the run's CPU time from the process's own accounting (USER_HZ ticks in /proc)
set cpu_ticks = ( `cut -d ' ' -f 14-15 /proc/\$\$/stat` )
let cpu_seconds = ($cpu_ticks[1] + $cpu_ticks[2]) / 100
echo cpu_s = $&cpu_seconds
.endc
.end
