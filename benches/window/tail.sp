* Window tail bench
.include "${header}"
.include "${cells}"
.include "${fixtures}"
vdd vdd 0 dc {vdd}
vbias vbias 0 dc {vdd}
xsink ib vbias 0 window_sink
xtail vdd 0 drain ib vco_tail
vdrain drain 0 dc 0
.control
dc vdrain 0 ${vdd} ${step}
wrdata ${out}/tail.txt i(vdrain)
.endc
.end
