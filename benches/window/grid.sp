* Window grid point transient
.include "${header}"
.include "${cells}"
.include "${fixtures}"
.include "${load}"
vbias vbias 0 dc {vdd}
vhigh high 0 dc {vdd}
${instances}
.control
tran ${step} ${stop} 0 ${step}
wrdata ${out}/${name}.txt ${tran_vectors}
.endc
.end
