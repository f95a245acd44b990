* Window varactor bench
.include "${header}"
.include "${cells}"
vdd vdd 0 dc {vdd}
${instances}
.control
ac lin 1 ${frequency} ${frequency}
wrdata ${out}/varactor.txt ${ac_vectors}
.endc
.end
