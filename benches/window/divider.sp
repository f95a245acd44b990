* Window divider load bench
.include "${header}"
.include "${cells}"
${instances}
.options method=trap
.control
tran ${step} ${stop} 0 ${step}
linearize ${tran_vectors}
wrdata ${out}/divider.txt ${tran_vectors}
.endc
.end
