* Window start-up gain bench
.include "${header}"
.include "${cells}"
.include "${fixtures}"
.include "${load}"
vdd vdd 0 dc {vdd}
vbias vbias 0 dc {vdd}
vhigh high 0 dc {vdd}
${instances}
.control
ac lin ${points} ${f_start} ${f_stop}
wrdata ${out}/${name}.txt ${ac_vectors}
.endc
.end
