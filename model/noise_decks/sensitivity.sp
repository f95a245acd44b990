Oscillator copies with each varactor section's gates pulled off their rest
.include "@header@"
.include "@netlist@"

* supply and the tail mirror's input at the bias block's operating point
Vdd vdd 0 {vdd}
Vib ib 0 @vib@
Vband2 band2 0 @band2@
Vband1 band1 0 @band1@
Vband0 band0 0 @band0@
Vtune tune_src 0 @vtune@

@copies@

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @step@ @stop@ 0 @step@
wrdata @waveform@ @probes@
.endc
.end
