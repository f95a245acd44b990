Detector, pump and cancelling DAC in the filter's load under a train of phase errors and words

.include "@header@"
.include "@netlist@"
.options method=trap reltol=1e-3

* set supply and bias, every reference loaded as in the loop
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsel1 vsel1 0 0
vsel0 vsel0 0 {vdd}
xbias vdd 0 en ready vsel1 vsel0 vset ib_vco ib_div ib_buf ib_cp ib_mon ib_qnc bias
xvco_load ib_vco ib_vco vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4
xdiv_load ib_div ib_div 0 0 sg13_lv_nmos w=4u l=0.5u
xbuf_load ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=0.5u

* Drive both clocks through 50 ohm with 50 ps edges, as the detector's fit does, with a divider lag drawn
* afresh every cycle from a fixed seed, into the detector cell and the pump
vref ref_src 0 PWL(@ref@)
rref ref_src ref 50
vdiv div_src 0 PWL(@div@)
rdiv div_src div 50
xpfd vdd 0 ref div up upb dn dnb pfd
.ic v(xpfd.xref.qb)={vdd} v(xpfd.xdiv.qb)={vdd}

* Set code 8 and load the pump and the DAC with the filter cell and the oscillator's tune input, held at
* the level at DC only, as the loop loads them, because the output's movement during a pulse takes part of
* each pulse's charge. Integrate their charge through one terminal on 1 pF, started at zero.
vicp3 icp3 0 {vdd}
vicp2 icp2 0 0
vicp1 icp1 0 0
vicp0 icp0 0 0
vhold hold 0 0
xcp vdd 0 up upb dn dnb icp3 icp2 icp1 icp0 out hold vset ib_cp cp
vsense out cp_out 0
xlpf 0 cp_out vtune lpf3
cvaractor vtune 0 @cin@
vlevel held 0 @vout@
rheld held vtune 1meg
.ic v(cp_out)=@vout@ v(vtune)=@vout@ v(xlpf.nz)=@vout@ v(charge)=0
fcharge 0 charge vsense 1
ccharge charge 0 1p
rcharge charge 0 1g

* Take the cancelling DAC's cell, or only its input stack on the bias
@dac@

* Enable the DAC through the logic's output resistance, and drive its pulse from a small inverter, high
* from each divider edge plus the divider's fitted lag for four core periods
ven_source en_source 0 {vdd}
rqnc_en en_source qnc_en 1k
vclk_source clk_source 0 PWL(@clock@)
xclk_p qnc_clk clk_source vdd vdd sg13_lv_pmos w=1u l=0.13u
xclk_n qnc_clk clk_source 0 0 sg13_lv_nmos w=0.5u l=0.13u

* Change the word, two's complement, at each falling reference edge through the logic's output resistance
vword4 word4 0 PWL(@word4@)
vword3 word3 0 PWL(@word3@)
vword2 word2 0 PWL(@word2@)
vword1 word1 0 PWL(@word1@)
vword0 word0 0 PWL(@word0@)
rword4 word4 qnc4 1k
rword3 word3 qnc3 1k
rword2 word2 qnc2 1k
rword1 word1 qnc1 1k
rword0 word0 qnc0 1k

.control
option temp=@temp@
tran 0.1n @tstop@ 0 0.1n
wrdata @waveform@ v(charge) v(qnc_clk) @probes@
quit
.endc
.end
