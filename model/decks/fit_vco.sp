Oscillator bands and tuning in chains

.include "@header@"
.include "@netlist@"

* set supply
vdd vdd 0 {vdd}

* Hold the tail mirror's gate at the voltage the bias block sets, because that node settles
* with a 20 ns time constant after every step and its steady state is its operating point.
vib_vco ib_vco 0 @vib@

@chains@
.options method=trap

.control
option temp=@temp@
tran 5p @tstop@ 0 5p
wrdata @waveform@ @probes@
quit
.endc
.end
