Pump's trim under spans of one-sided phase errors

.include "@header@"
.include "@netlist@"
.options method=trap reltol=1e-3

* set supply and bias, every reference loaded as in the loop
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

* Drive both clocks through 50 ohm with 50 ps edges, as the detector's fit does, in spans of a large and a
* small divider lag of each sign with spans of none between, into the detector cell and the pump
vref ref_src 0 PWL(@ref@)
rref ref_src ref 50
vdiv div_src 0 PWL(@div@)
rdiv div_src div 50
xpfd vdd 0 ref div up upb dn dnb pfd
.ic v(xpfd.xref.qb)={vdd} v(xpfd.xdiv.qb)={vdd}

* Set code 8 and load the pump with the filter cell and 2 pF of tune input, held at the level at DC only, so
* that the output carries each pulse's ripple into the replica amplifier as in the loop
vicp3 icp3 0 {vdd}
vicp2 icp2 0 0
vicp1 icp1 0 0
vicp0 icp0 0 0
vhold hold 0 0
xcp vdd 0 up upb dn dnb icp3 icp2 icp1 icp0 out hold vset ib_cp cp
xlpf 0 out vtune lpf3
ctune vtune 0 2p
vlevel held 0 @vout@
rheld held vtune 1meg
.ic v(out)=@vout@ v(vtune)=@vout@ v(xlpf.nz)=@vout@

.control
option temp=@temp@
save v(out) @n.xcp.xrep_source.nsg13_lv_pmos[ids]
tran 0.1n @tstop@ 0 0.1n
let trimmed = @n.xcp.xrep_source.nsg13_lv_pmos[ids]
wrdata @waveform@ trimmed v(out)
quit
.endc
.end
