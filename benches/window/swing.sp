* Window cross-coupled pair under a driven swing
.include "${header}"
.include "${cells}"
.include "${fixtures}"
vdd vdd 0 dc {vdd}
vbias vbias 0 dc {vdd}
${instances}
.options method=trap
.control
tran ${step} ${stop} 0 ${step}
linearize ${tran_vectors}
wrdata ${out}/${name}.txt ${tran_vectors}
.endc
.end
