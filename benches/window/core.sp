* Window cross-coupled pair bench
.include "${header}"
.include "${cells}"
.include "${fixtures}"
vdd vdd 0 dc {vdd}
vbias vbias 0 dc {vdd}
${instances}
.control
op
wrdata ${out}/core_op.txt ${op_vectors}
ac lin 1 ${frequency} ${frequency}
wrdata ${out}/core_ac.txt ${ac_vectors}
.endc
.end
