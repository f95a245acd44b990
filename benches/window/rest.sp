* Window bank and wiring bench
.include "${header}"
.include "${cells}"
vdd vdd 0 dc {vdd}
vhigh high 0 dc {vdd}
vtune tune 0 dc ${vtune}
${instances}
.control
ac lin 1 ${frequency} ${frequency}
wrdata ${out}/rest.txt ${ac_vectors}
.endc
.end
