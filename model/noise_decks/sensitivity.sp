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

* Solve with KLU, which runs this transient 8 to 23 % faster than the default solver and moves
* no edge by more than a few femtoseconds. The noise decks keep the default, because KLU breaks .noise.
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @step@ @stop@ 0 @step@
wrdata @waveform@ @probes@
.endc
.end
