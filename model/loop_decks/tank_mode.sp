Oscillator alone, tank common mode and varactor gates while oscillating
.include "@header@"
.include "@netlist@"

* supply, preset tune level, band and the bias block's nominal draw
vsupply vdd 0 {vdd}
vtune vtune 0 @vtune@
vband2 band2 0 {vdd*@band2@}
vband1 band1 0 {vdd*@band1@}
vband0 band0 0 {vdd*@band0@}
ibias ib 0 55u

* oscillator and its route to the divider, as in the transistor loop
xvco vdd 0 tank_p tank_n vtune band2 band1 band0 ib vco
croute_p tank_p 0 2.9f
croute_n tank_n 0 2.9f
croute_pn tank_p tank_n 2.4f

.ic v(tank_p)=@kick_p@ v(tank_n)=@kick_n@
.options method=trap reltol=1e-3
.control
set num_threads=1
tran @step@ @stop@ 0 @step@
wrdata @waveform@ v(tank_p) v(tank_n) v(xvco.gate_low_p) v(xvco.gate_low_n) v(xvco.gate_high_p) v(xvco.gate_high_n)
rusage all
.endc
.end
