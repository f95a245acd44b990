* Window cross-coupled pair under a driven swing
.include "${header}"
.include "${cells}"
.include "${fixtures}"
vdd vdd 0 dc {vdd}
vbias vbias 0 dc {vdd}
${instances}
* KLU takes a fifteenth off each run, and the currents agree with Sparse to 1e-5
.options method=trap klu
.control
tran ${step} ${stop} 0 ${step}
linearize ${tran_vectors}
wrdata ${out}/${name}.txt ${tran_vectors}
.endc
.end
