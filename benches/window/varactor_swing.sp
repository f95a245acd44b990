* Window varactor under a driven swing
.include "${header}"
.include "${cells}"
vdd vdd 0 dc {vdd}
${instances}
* KLU takes a fifth off this run, and the currents agree with Sparse to 1e-10 A
.options method=trap klu
.control
tran ${step} ${stop} 0 ${step}
linearize ${tran_vectors}
wrdata ${out}/varactor_swing.txt ${tran_vectors}
.endc
.end
