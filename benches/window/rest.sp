* Window bank and wiring bench
.include "${header}"
.include "${cells}"
vdd vdd 0 dc {vdd}
vhigh high 0 dc {vdd}
vtune tune 0 dc ${vtune}
xloadp lp 0 cap_cmim w=${load_side}u l=${load_side}u
xloadn ln 0 cap_cmim w=${load_side}u l=${load_side}u
vlp lp 0 dc ${vcm} ac 1
vln ln 0 dc ${vcm} ac 1 180
${instances}
.control
ac lin 1 ${frequency} ${frequency}
wrdata ${out}/rest.txt i(vlp) ${ac_vectors}
.endc
.end
