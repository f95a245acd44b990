Oscillator with band, tune voltage and charge kicks set in time
.include "@header@"
.include "@netlist@"
@temperature@

* supply
Vdd vdd 0 {vdd}

* Hold the tail mirror's input at the bias block's operating point. The tail gate sits behind
* the 8 kHz filter, so the block's own impedance plays no part within a run.
Vib ib 0 @vib@

* band code through the logic's output resistance
Vband2 band2_src 0 PWL(@band2@)
Vband1 band1_src 0 PWL(@band1@)
Vband0 band0_src 0 PWL(@band0@)
Rband2 band2_src band2 1k
Rband1 band1_src band1 1k
Rband0 band0_src band0 1k

* Drive vtune through 200 ohm and 1 pF, which stand for the filter's output at the tank's
* frequency and still let each step settle within 0.3 ns.
Vtune tune_src 0 PWL(@vtune@)
Rtune tune_src vtune 200
Ctune vtune 0 1p

* oscillator and the divider's input on each tank node
Xvco vdd 0 tank_p tank_n vtune band2 band1 band0 ib vco
Xload_p 0 tank_p 0 0 sg13_lv_nmos w=30u l=0.13u ng=6
Xload_n 0 tank_n 0 0 sg13_lv_nmos w=30u l=0.13u ng=6

* charge kicks into tank_p
Ikick 0 tank_p PWL(@kicks@)

* Start the varactor gates 50 mV above their rest (ground and the 0.084 vdd tap), because the
* tank's common mode falls as the oscillation grows and would otherwise pull them below it for
* tens of nanoseconds.
.ic v(tank_p)={0.37*vdd+0.1} v(tank_n)={0.37*vdd-0.1}
.ic v(xvco.gate_low_p)=0.05 v(xvco.gate_low_n)=0.05
.ic v(xvco.gate_high_p)={0.084*vdd+0.05} v(xvco.gate_high_n)={0.084*vdd+0.05}
* Solve with KLU, which runs this transient 8 to 23 % faster than the default solver and moves
* no edge by more than a few femtoseconds. The noise decks keep the default, because KLU breaks .noise.
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @step@ @stop@ 0 @step@
wrdata @waveform@ v(tank_p) v(tank_n) v(vtune)
.endc
.end
