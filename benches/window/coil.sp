* Window coil bench
.include "${header}"
${coil_include}
v1 a 0 dc 0 ac 1
v2 b 0 dc 0
xcoil a b ${coil_model}
.control
ac lin 1 ${frequency} ${frequency}
wrdata ${out}/coil.txt i(v1) i(v2)
.endc
.end
