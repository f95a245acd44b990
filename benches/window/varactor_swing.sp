* Window varactor under a driven swing
.include "${header}"
.include "${cells}"
vdd vdd 0 dc {vdd}
${instances}
.options method=trap
.control
tran ${step} ${stop} 0 ${step}
linearize ${tran_vectors}
wrdata ${out}/varactor_swing.txt ${tran_vectors}
.endc
.end
