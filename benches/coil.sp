* Coil model, differential L and Q

* Drive the coil balanced through 50 ohm
Vdp srcp 0 dc 0 ac 0.5
Vdn srcn 0 dc 0 ac -0.5
Rsp srcp p 50
Rsn srcn n 50
Xcoil p n coil_1n5_q10

.options method=trap
.control
set num_threads=1
ac lin 1 4e9 4e9

* Take the differential impedance at 4 GHz
let zdiff = (v(p) - v(n)) / ((v(srcp) - v(p)) / 50)
let l_nh = imag(zdiff) / (2 * pi * frequency) * 1e9
let q = imag(zdiff) / real(zdiff)

* Print figures
echo "l_nh = $&l_nh"
echo "q = $&q"

* Read the run's CPU time from the process's own accounting (USER_HZ ticks in /proc)
set cpu_ticks = ( `cut -d ' ' -f 14-15 /proc/\$\$/stat` )
let cpu_seconds = ($cpu_ticks[1] + $cpu_ticks[2]) / 100
echo cpu_s = $&cpu_seconds
.endc
.end
