Oscillator bands and tuning in chains

.include "@header@"
.include "@netlist@"

* set supply
vdd vdd 0 {vdd}

* Hold the tail mirror's gate at the voltage the bias block sets, because that node settles
* with a 20 ns time constant after every step and its steady state is its operating point.
vib_vco ib_vco 0 @vib@

@chains@
* Solve with KLU, which runs this transient 8 to 23 % faster than the default solver and moves
* no edge by more than a few femtoseconds. The noise decks keep the default, because KLU breaks .noise.
.options method=trap klu

.control
option temp=@temp@
tran 5p @tstop@ 0 5p
wrdata @waveform@ @probes@
quit
.endc
.end
