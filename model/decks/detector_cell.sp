* drive the reference through 50 ohm and the divided clock through the divider's output stage
aref_drive [ref_d] [ref_src] ref_drive
.model ref_drive dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=@tedge@ t_fall=@tedge@
rref ref_src ref 50
adiv_drive [div] [div_src] div_drive
.model div_drive dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=@div_edge@ t_fall=@div_edge@
rdiv div_src div_clk @div_rout@
cdiv_wire div_clk 0 5f

* Compare the clocks in the detector cell with its inputs swapped, as the loop top does,
* because the oscillator's gain is negative and a late divider must pull vtune down.
xpfd vdd vss div_clk ref up upb dn dnb pfd
